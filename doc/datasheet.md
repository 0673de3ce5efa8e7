# Luavel receiver slice: datasheet (release 1)

A 2 Gb/s NRZ receiver slice on SKY130 at 1.8 V, from the pad to 8-bit words at 250 MHz and, through
the RTL gearbox, 16-bit words at 125 MHz. Half-rate clocking from two bench phases at 1 GHz, a
loop-unrolled first DFE tap, a signed 9-bit threshold DAC per slicer carrying its offset trim and its
tap, and a CTLE with a 3-bit boost code and a calibration mode.

**Where the figures come from.** Every figure below is from the transistor schematics (kit devices,
junction areas, estimated wire loads); nothing is drawn or extracted yet. Unless a line says
otherwise, a figure comes from the whole sign-off run `signoff run signoff/luavel.toml` on a clean
clone of commit 4ac8995, at the locked corners tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and
capacitors high) and ff (1.89 V, -40 C, low); the per-bench logs of that run are
`build/signoff/luavel/spec/BENCH/CORNER/`. A short transistor run proves no low error rate: the lane
compares 277 bits a corner, and ngspice's devices are silent in transient (no noise, no jitter).

## Status against the specification's binding rows

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| PRBS7 errors through channel and pads (lane) | 0 | 0 of 277 | 0 of 277 | 0 of 277 | met on the schematic, release 1's hand-set codes; the row's final form (drawn quad extracted, codes from the logic on the model) is pending |
| bits compared (lane) | >= 254 | 277 | 277 | 277 | met |
| differential return loss, 50 MHz..1 GHz (rl) | >= 12 dB | 26.5 | 19.2 | 21.2 | met on the schematic |
| residual offset after trim, worst of 4 slicers, 10 mismatch samples (offset) | <= 15 mV | 2.66 | 2.66 | 2.66 | met on the schematic |
| offset before trim, worst of 4, 10 samples (offset, reported) | - | 18.6 | 18.9 | 18.0 | reported |
| decision time at 20 mV past threshold, worst sign (slicer) | <= 440 ps at ss | - | 351 | - | met on the schematic; extracted layout pending (release 3) |
| vertical opening at the selected slicer (lane) | >= 80 mVppd at ss | 478 | 520 | 374 | met on the schematic; extracted layout pending (release 3) |
| CTLE peaking span at 1 GHz over its rising codes (ctle) | >= 6 dB, >= 4 codes at ss | 8.77, 8 | 7.03, 8 | 9.11, 8 | met on the schematic |
| horizontal margin at an estimated 1e-12 (model) | >= 0.3 UI | | | | pending: the link model is release 2 |
| model against lane, eye height and width | <= 20 % | | | | pending: the link model is release 2 |
| energy per bit, block by block with clock buffers (lane, stretch) | <= 8 pJ/bit | 7.09 | 6.42 | 7.70 | met on the schematic |
| offset calibration and tap training time (model, stretch) | <= 100,000 UI | | | | pending: logic and model are release 2 |

## Operating conditions and interface

- Supply 1.8 V +-5 %, -40 to 125 C; one supply pin a block in the lane (vdd_pad, vdd_term, vdd_ctle,
  vdd_clk, vdd_div, vdd_dac, vdd_slicer, vdd_demux), so power is counted block by block.
- Input: differential, AC-coupled on the board (100 nF a side), 50 ohm a side to vcm = 0.62 vdd.
- Clocks: two 1 GHz CMOS phases, CK0 and CK180, from the bench (clock recovery lies outside this
  slice). Reference: 100 uA into each bias pin (ib_ctle, ib_dac0..3).
- Codes (CMOS): cal, c[2:0] (CTLE boost), four 9-bit two's-complement threshold codes (s0 = A0+,
  s1 = A0-, s2 = A1+, s3 = A1-), force controls f0en/f0val/f1en/f1val, rstb.
- Output: rxd[7:0] and ck250; rxd[0] is the earliest bit received; rxd[2i] comes from the phase-180
  demux and rxd[2i+1] from the phase-0 demux. The gearbox keeps the order: word[0] earliest.

### Power-up: wait before lock

The board's AC caps charge through the termination's vcm divider (about 4.3 kohm Thevenin) from
0 V: the pads' common mode has a time constant of 869 / 1014 / 742 us and comes within 1 mV of its
final value after 6.10 / 7.06 / 5.24 ms at tt / ss / ff (bench cmstart). The driver waits 8 ms
after power-up, or after a common-mode step at the far end, before it asks for lock (the row
cm_settle holds the design to that wait). The driver is release 4.

## The lane (bench lane)

Bench transmitter: PRBS7 (x^7 + x^6 + 1), 800 mVppd into 100 ohm, 50 ohm a side, 80 ps edges, at
0 mVd until its first bit (the AC caps start uncharged); the project's channel (below); 1 GHz clocks
through 50 ohm with 50 ps edges. Codes for release 1 were set by hand from pulse runs of the lane at
tt (`build/bin/lane --pulse --ctle N`, N = 0..7): CTLE code 7, where the cursor less the rest of the
pulse's tail is largest; there h1 is within one DAC step of zero, so the "+" slicers' thresholds are
code -1 and the "-" slicers' +1; trims 0. The same codes run at every corner.
The eye height is the CTLE output (the slicer input) at each clock edge at the quad, less the
selected slicer's threshold taken as its code times the DAC's design step of 2.5 mV; the DAC's
measured step (2.06 to 2.93 mV over the corners) puts the real thresholds within 0.44 mV of that
at codes of +-1.

| figure | tt | ss | ff |
|---|---|---|---|
| errors / bits compared | 0 / 277 | 0 / 277 | 0 / 277 |
| eye height at the selected slicer (mVppd) | 478 | 520 | 374 |
| mean pad differential over the compared bits (mVd) | 2.06 | 2.33 | 1.81 |
| power: CTLE / clock buffer / slicers / DACs (mW) | 5.19 / 4.71 / 2.30 / 1.16 | 4.46 / 4.39 / 2.14 / 1.10 | 5.65 / 5.12 / 2.48 / 1.22 |
| power: dividers and ld / demuxes and retiming / termination (mW) | 0.28 / 0.36 / 0.18 | 0.26 / 0.36 / 0.14 | 0.30 / 0.39 / 0.23 |
| total power (mW) / energy (pJ/bit) | 14.18 / 7.09 | 12.84 / 6.42 | 15.39 / 7.70 |

Eye at tt: doc/plots/eye_tt.png, drawn by `build/bin/lane --plot` (the plot line of `make lane-tt`)
from the run `signoff sim signoff/luavel.toml lane --corner tt` on the sources of commit 4ac8995
(0 errors in 277 bits, eye 478 mV: the same figures as the sign-off run).

## Channel (channel/, generated by tools/bin/chgen.cpp)

Coupled differential stripline as an RLGC ladder (skin and dielectric loss) behind lossless delay
sections, 0.33 m, then a 0.4 pF-a-side connector and 0.08 m to the pads, the board's 100 nF caps at
the transmitter: 14.0 dB differential loss at 1 GHz (model), 14.01 dB (ladder); the ladder's pulse
lies within 0.45 % of the peak of the RLGC(f) model's pulse at every UI from -2 to +14 (`make channel`,
which runs `build/bin/chgen check`, on commit 6cc16a7, unchanged since; the channel has no process
corner). Pulse at the pad as a share of
the launch: cursor 0.383, h1 0.153, h2 0.076, h3 0.047; the connector's re-reflection is about
0.05 % at 1.98 UI (model), well below the plan's 5 % estimate. Loss plot: doc/plots/channel_loss.png.

## Blocks

### rx_pad, rx_term (bench rl)

| figure | tt | ss | ff |
|---|---|---|---|
| return loss, worst 50 MHz..1 GHz, at 1 GHz (dB) | 26.51 | 19.22 | 21.23 |
| pad common mode (V) | 1.114 | 1.059 | 1.170 |

rx_pad: bond pad and the kit's ESD diodes to both rails, sized for the specification's 200 fF. No
bench in the tree measures the pad's capacitance yet; a scratch ac run at tt during design (not
kept) gave 201 fF at 0.9 V, and the measurement stands on the pending list. rx_term: 50 ohm a
side as four res_high_po legs, vcm = 13/21 vdd from a res_high_po divider, 4.3 pF MIM on vcm.

### rx_ctle (bench ctle)

Source-degenerated NMOS pair with split tails, res_high_po loads, binary MIM boost through NMOS
switches (c[2:0]), cross-coupled neutralisers; cal steers the tail currents into a dummy pair whose
drains split between the loads (design review R2).

| figure | tt | ss | ff |
|---|---|---|---|
| peaking at 1 GHz over DC, codes 0..7 (dB) | 1.51 4.82 6.80 8.06 8.91 9.51 9.95 10.29 | 1.23 4.05 5.62 6.58 7.22 7.67 8.00 8.26 | 1.01 3.89 5.98 7.41 8.42 9.15 9.70 10.11 |
| DC gain, every code (dB) | -1.74 | +0.06 | -2.52 |
| second pole (GHz) | 2.19 | 1.79 | 2.69 |
| output common mode (V) | 1.204 | 1.067 | 1.374 |
| supply current (mA) | 2.79 | 2.52 | 2.89 |
| cal: output with about 800 mVppd PRBS7 in (mVppd) / rejection (dB) | 0.52 / 63.7 | 0.23 / 71.7 | 0.41 / 65.1 |
| gain compression at 600 / 649 / 549 mVppd in (dB) | -0.05 | 0.16 | 0.02 |

### rx_thdac (bench dac)

Signed 9-bit current-steering DAC: unit sinks of IREF/1024 steered into a replica of the CTLE's load
(res_high_po, the same mirror), so its step follows the CTLE's swing over corners and temperature
(design review R1, R8); two MSBs as three 128-unit thermometer cells, seven binary cells; 78 FETs.

| figure | tt | ss | ff |
|---|---|---|---|
| step (mV; the slicer's threshold gain of 0.98 refers it to the input) | 2.462 | 2.932 | 2.064 |
| range, code +255 / -256 (mV) | +627.8 / -630.3 | +747.7 / -750.7 | +526.3 / -528.4 |
| DNL / INL (LSB) | 0.069 / 0.069 | 0.057 / 0.087 | 0.084 / 0.078 |
| monotonic | yes | yes | yes |
| output common mode (V) | 1.203 | 1.000 | 1.389 |
| power (uW, with its 100 uA reference) | 290 | 274 | 305 |
| settling after a full-scale step (ns) | 27.5 | 39.1 | 21.7 |

### rx_slicer_quad (benches slicer, offset)

Four StrongARM slicers with aux threshold pairs (equal to the main pairs) and kickback dummies, SR
latches, two select latches (transparent while their own clock is high) closing the unrolled loop,
force inputs.

| figure | tt | ss | ff |
|---|---|---|---|
| decision time, 20 mV past threshold, worst sign (ps) | 279.9 * | 351.1 | 210.9 * |
| select latch contamination delay (ps) | 143.5 * | 211.6 | 105.5 * |
| kickback at the input (mVd; budget 10, pending) | 16.1 * | 12.8 | 18.5 * |
| threshold gain of the aux pair | 0.980 * | 0.985 | 0.965 * |
| raw offset, worst of 4, 10 mismatch samples (mV) | 18.6 | 18.9 | 18.0 |
| residual after trim, worst of 4, 10 samples (mV) | 2.66 | 2.66 | 2.66 |

\* The row decision_time is judged at ss only, so the sign-off run makes no tt or ff slicer figure;
these come from `signoff sim signoff/luavel.toml slicer --corner tt` (and `--corner ff`) on commit
f25c25a, whose slicer, its bench and its post program are those of 4ac8995.

### rx_clkbuf, rx_div2, rx_ldgen, rx_retime, rx_demux4 (benches clkbuf, demux)

| figure | tt | ss | ff |
|---|---|---|---|
| clock edge, worst of four outputs (ps) | 48.1 | 59.1 | 37.4 |
| duty error / 0/180 skew (ps) | 0.98 / 0.05 | 3.08 / 0.09 | 3.08 / 0.10 |
| clock buffer power (mW) | 5.03 | 4.67 | 5.44 |
| dividers from reset at 1.4 GHz: ratios | 1.995, 4 | 1.994, 4 | 1.995, 4 |
| demux: least setup / hold of every capture, D = 440 and 200 ps (ps) | 493 / 108 | 337 / 150 | 552 / 78 |
| demux: errors / bits | 0 / 64 | 0 / 64 | 0 / 64 |

## What is not met or not built (signoff/pending)

The model (release 2), the logic beyond the gearbox (release 2), the drawn slicer quad (release 3),
the flow and the driver (release 4) are not built, and their rows stand open. The plan's budgets that
are missed, each with its best figure, are listed in signoff/pending: the CTLE's second pole, its
code-7 peaking at ss and its output common mode at ff; the clock buffer's power; the slicers'
kickback; the slicers' noise (not measured). The temperature step after which the driver retrains is
not stated yet: it comes from the model's run trained at one end of the range and run at the other
(design review R8, release 2).

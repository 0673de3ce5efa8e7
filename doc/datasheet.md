# Luavel receiver slice: datasheet (release 4)

Luavel is a 2 Gb/s NRZ receiver slice on SKY130 at 1.8 V. It takes the differential input at the
pads through a termination and a CTLE to four StrongARM slicers clocked at half rate, and leaves as
16-bit words at 125 MHz. It has a loop-unrolled first DFE tap, a signed 9-bit threshold DAC per
slicer that carries the slicer's offset trim and its tap, and logic that calibrates the offsets,
trains the thresholds and is configured by firmware through APB3 registers.

The slicer quad is drawn in Magic Tcl (section 6.5), and every bench that uses it simulates its
extracted netlist. The other analog blocks are transistor schematics with junction areas and
estimated wire loads. The logic is in rtl/ and the link model built around it in model/, and every
bench runs at the three locked corners. The C bring-up driver brings the logic up on the model and
chooses the codes that the transistor lane runs on (sections 4 and 9), and the logic is placed and
routed by the stock OpenROAD flow as the sign-off bench flow, closed at the slow and fast corners
(section 7.5).

Unless a line names another run, the figures come from the release run of 9d44c37: `.ci/run` on a
clean clone of commit 9d44c37 with an empty HOME, then `signoff run ... --release` on both
configurations in the same clone, whose figures are those of the sign-off run. Every bench that uses
the quad simulated its extracted netlist there. The corners are the locked tt (1.8 V, 27 C), ss
(1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, low). The per-bench logs of a
run are in `build/signoff/luavel/spec/BENCH/CORNER/`. The source of each figure is named as
extracted (the drawn quad's extracted netlist), schematic (transistor benches and lane) or model
(the link model with the Verilated logic, on block data that the block benches make at the same
corner). A short transistor run proves no low error rate. The lane compares 261 bits a corner and
ngspice's devices are silent in transient (no noise, no jitter), and an error rate from the model
is an estimate for the noise and jitter that it assumes.

The select latch's AOI22 was resized after the release (section 6.4, design review L20). Sections
3, 6.4 and 6.5 give the figures of the clean-clone CI run of f8f8371, which has that change: `.ci/run`
on a clean clone of commit f8f8371 with an empty HOME, SIGNOFF PASS on both configurations. The
other sections keep the release run's figures. On the specification's rows the two runs differ by
up to 10.1 mV of eye height (at tt, where the C driver now chooses CTLE code 7 in place of 6),
0.024 UI of margin and 0.7 mV of residual offset. The offsets before trim in section 3 are the
greatest of each corner's 10 samples.

## 1 The design

The receiver is built from ten leaf cells in analog/ (one block a file), two levels above them
(rx_slicer_bank, rx_lane) and the logic in rtl/. The data and clock paths are shown below.

```
 bench Tx: PRBS7, 800 mVppd, 50 ohm a side, 80 ps edges, 0 mVd before its first bit
   |
 luavel_channel: 100 nF AC caps, 0.33 m coupled stripline, 0.4 pF connector, 0.08 m (channel/)
   |
 rx_pad x2 (ESD diodes, bond pad)         bench CK0/CK180 1 GHz, 50 ohm     bench IREF 100 uA a block
   |                                          |
 rx_term (2 x 50 ohm res_high_po, vcm = 0.62 vdd, 4.3 pF)
   |                                        rx_clkbuf -> ck0 ck0b ck180 ck180b
 rx_ctle (degenerated pair, c[2:0] MIM boost, cal steering)   |
   |                                        rx_div2 -> rx_div2 -> ck500, ck250, rx_ldgen -> ld
 rx_slicer_bank
   rx_slicer_quad: A0+ A0- on ck0, A1+ A1- on ck180, SR latches, two select latches, force inputs
   4 x rx_thdac: signed 9-bit, scale from a replica of the CTLE load
   |
 d0 -> rx_demux4,  d180 -> rx_retime -> rx_demux4   (both on ck0, one ld)
   |
 rxd[7:0] @ 250 MHz + ck250
   |
 rx_logic (rtl/): rx_gearbox -> word[15:0] @ 125 MHz, rx_prbs7_chk, rx_offset_cal, rx_lms,
   |              rx_vote, rx_seq, rx_regs (APB3)
   +--> cal, c[2:0], four 9-bit codes, force pins back to rx_lane
```

The "+" slicer of a phase decides against +h1 and is selected when the previous bit was 1, and the
"-" slicer against -h1. The select latch of each phase passes one of its two slicers on the other
phase's selected decision, which closes the unrolled loop within 1 UI. Each DAC code is the sum of
the slicer's trim and its trained threshold, formed in the logic. The CTLE has a calibration mode
that steers its tail currents into a dummy pair, so that its output carries no signal while the
offsets are trimmed with the far end sending. Clock recovery lies outside this slice.

## 2 Operating conditions and interface

The conditions below hold for every figure in this datasheet.

| parameter | value |
|---|---|
| supply | 1.8 V +-5 %, one supply pin a block in the lane (vdd_pad, vdd_term, vdd_ctle, vdd_clk, vdd_div, vdd_dac, vdd_slicer, vdd_demux) |
| temperature | -40 to 125 C |
| input | differential, AC-coupled on the board (100 nF a side), 50 ohm a side to vcm = 0.62 vdd |
| clocks | CK0 and CK180, two 1 GHz CMOS phases |
| reference | 100 uA into each bias pin (ib_ctle, ib_dac0 to ib_dac3) |
| logic clock | clk125 at 125 MHz, ck250 passed on every other rising edge by rx_logic's clock gate (section 7) |

The pins of rx_lane are listed in the next table. Digital pins are CMOS 0/vdd. The ports of rx_logic
and their registers are in section 7, and doc/interfaces.md gives the order of every port.

| pin | dir | function |
|---|---|---|
| padp, padn | in | receiver input from the board |
| ck0_in, ck180_in | in | 1 GHz clock phases |
| rstb | in | reset of the dividers, the load generator and the demuxes, active low |
| cal | in | CTLE calibration mode (from rx_logic ctle_cal) |
| c2 c1 c0 | in | CTLE boost code |
| s0code8..s0code0 .. s3code8..s3code0 | in | threshold codes of A0+, A0-, A1+, A1-, two's complement |
| f0en f0val f1en f1val | in | force phase N's select latch to its "+" (fNval = 1) or "-" slicer |
| ib_ctle, ib_dac0..ib_dac3 | in | 100 uA references |
| rxd7..rxd0 | out | 8-bit word at 250 MHz, rxd0 the earliest bit |
| ck250 | out | 250 MHz, rising mid-way through the word's stable 4 ns |

In rxd, even bits come from the phase-180 demux and odd bits from the phase-0 demux. The gearbox
keeps the order, so word[0] is the earliest bit of a word.

### 2.1 Power-up wait

The board's AC caps charge from 0 V through the termination's vcm divider. The pads' common mode
settles with a time constant of 869 / 1014 / 742 us and comes within 1 mV of its final value after
6.10 / 7.06 / 5.24 ms at tt / ss / ff (bench cmstart, schematic). The driver (fw/luavel.c) waits
8 ms after power-up before its first register write (LUAVEL_CM_SETTLE_US), and the same wait is
needed after a common-mode step at the far end before the sequence is started again (row cm_settle
holds the design to that wait).

## 3 Results against the specification

The next table holds each row of the specification with its limit and its figure at each corner,
from the clean-clone CI run of f8f8371. A blank cell is a corner at which the row is not
judged and no bench of the run makes the figure. The source is extracted (the drawn quad's
extracted netlist, the other blocks as schematics), schematic or model.

| row (bench) | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits compared through channel and pads (lane) | 0 / >= 254 | 0 / 261 | 0 / 261 | 0 / 261 | extracted, codes from the C driver on the model | met |
| vertical opening at the selected slicer (lane) | >= 80 mVppd at ss | 473.7 | 540.9 | 377.6 | extracted | met |
| eye height, model against lane (lane) | <= 20 % | 1.7 | 6.2 | 2.5 | model and extracted | met |
| eye width, model against lane (lane) | <= 20 % | 1.4 | 0.1 | 2.0 | model and extracted | met |
| energy per bit, block by block with clock buffers (lane, stretch) | <= 8 pJ/bit | 7.23 | 6.49 | 7.89 | extracted | met (stretch) |
| differential return loss, 50 MHz to 1 GHz (rl) | >= 12 dB | 26.4 | 19.2 | 21.2 | schematic | met |
| residual offset after trim, worst of 4 slicers, 10 mismatch samples (offset) | <= 15 mV | 7.48 | 6.73 | 6.23 | extracted | met |
| offset before trim, worst of 4 slicers, greatest of 10 samples (offset) | reported | 27.2 | 23.4 | 31.6 | extracted | reported |
| decision time, 20 mV past threshold, worst sign (slicer) | <= 440 ps at ss | | 424.2 | | extracted | met |
| the same after a late decision of the other phase, both phases (slicer, project row decision_time_chained) | <= 440 ps at ss | | 400.7 | | extracted | met |
| CTLE peaking span at 1 GHz / codes in it (ctle) | >= 6 dB / >= 4 at ss | | 7.03 / 8 | | schematic | met |
| horizontal margin at an estimated 1e-12, Rj 0.01 UI rms, DCD 0.02 UI (model) | >= 0.3 UI | 0.706 | 0.734 | 0.752 | model | met (estimate) |
| offset calibration and tap training from reset to done (model, stretch) | <= 100,000 UI | 58,736 | 55,808 | 56,640 | model | met (stretch) |
| failed / run cases of the logic bench and its reset test (logic) | 0 / >= 3 | 0 / 15 | | | model (Verilated logic), Icarus | met, 6 listed misses (section 7.6) |
| setup slack, hold slack, route violations of the logic, worst of the slow and fast corners (flow) | >= 0 ns, >= 0 ns, 0 | +0.414, +0.146, 0 | | | stock OpenROAD flow, each corner timed alone | met (section 7.5) |
| setup / hold slack of rxd, worst of the slow and fast corners (flow) | >= 0 ns | +1.584 / +0.723 | | | stock OpenROAD flow, each corner timed alone | met (section 7.5) |
| setup / hold slack of word at the clk125 port, worst of the slow and fast corners (flow) | >= 0 ns | +2.250 / +2.262 | | | stock OpenROAD flow, each corner timed alone | met (section 7.5) |
| setup / hold slack of the APB port at the clk125 port, worst of the slow and fast corners (flow) | >= 0 ns | +0.540 / +0.288 | | | stock OpenROAD flow, each corner timed alone | met (section 7.5) |

The design review's cases up to L13 are held by the project's own rows, which are given with their
blocks in sections 4, 6 and 9, and every one of them is met. Cases L14 to L19 are held by the
flow's port rows (section 7.5), the logic bench and its reset test (section 7.6), the lane's
operating-point rows (section 4), a model test in `make check` and CI's time, and each of them held
in the release run. Case L20 is held by row decision_time_chained. The release run ended `SIGNOFF
PASS` on luavel.toml and on the quad's configuration, with the four planted faults caught, and CI
took 1738 s, inside its 30-minute aim (section 11). The CI run of f8f8371 ended the same way and
took 679 s (68.1 CPU minutes) on a machine about four times faster (the lane's ngspice analysis
took 260 / 223 / 288 s at tt / ss / ff, against 1061 / 927 / 1388 s in the release run).

## 4 The lane (bench lane)

The lane bench (build/bin/lane, from tools/bin/lane.cpp) runs the whole transistor receiver on the
codes that the C driver leaves in the logic on the model at the same corner. At each corner it does
the following:

1. It runs the block benches for the model at the corner (section 8.6), all decks side by side, and
   builds the model's symbol responses from the channel, the pad load and the CTLE's ac at that
   corner.
2. It runs the C driver (section 9) on the model through the Verilated logic's registers: the
   driver brings the logic up at each CTLE code, sweeps the checker margin and keeps the code with
   the largest smaller side of it, which it brings up again and leaves running.
3. It runs 1e6 UI of PRBS7 through the logic at that code and reads the four slicer codes from its
   lane pins in data mode.
4. It finds the lane's operating point on those codes in a deck of its own (`op` alone), from the
   block benches' operating point as initial guesses, and checks it before the transient (design
   review L6 and L17, note lane-operating-point). Every chip node of that solution becomes an
   initial guess of the transient, whose own operating point then converges by Newton alone.
5. It writes the corner's lane deck with the codes on the code pins, cal at 0 and no forcing, and
   runs it in ngspice. A log that shows a convergence aid started or failed without completing
   fails the run.
6. It compares the received bits with those sent and passes the words through the logic's PRBS7
   checker in Icarus (row lane_checker_agree).

The operating-point pass is held by the rows in the next table, and the lane stops before the
transient when one of them fails. The windows are the same for every node. At dc the lane adds to
the block benches only gate loads, wire capacitance and the pads' ESD leakage, and Newton stops
once no node moves by more than reltol (1e-3 in the lane deck), which is 1.1 to 1.4 mV at these
nodes.

| row | figure | limit |
|---|---|---|
| lane_op_aids | convergence aids with no completed aid after them | 0 |
| lane_op_pads | padp and padn less the CTLE bench's inputs, the worse | +-2 mV |
| lane_op_vcm | vcm less the CTLE bench's | +-2 mV |
| lane_op_ctle | CTLE outputs less the CTLE bench's, the worse | +-2 mV |
| lane_op_dac | the eight DAC outputs less the DAC bench's line through codes -16 and +16, at the lane's codes, the worst | +-2 mV |

A gmin stepping that fails and hands over to a source stepping that completes is not counted in
lane_op_aids. The transient's progress stops are followed by a loop that resumes the run while it
is short of its end, because ngspice can step past a stop, and a resume after the end would start
the transient again.

`build/bin/lane --ctle N` runs the same lane with the logic brought up at CTLE code N in place of
the driver's choice, and `build/bin/lane --op-only` runs the operating-point pass alone. They are
designer's tools, and no bench uses them.

The transmitter sends PRBS7 (x^7 + x^6 + 1, seed 0x7F) at 800 mVppd into 100 ohm with 80 ps edges
and sits at 0 mVd until its first bit, because the AC caps start uncharged (design review R3). The
clock phases arrive through 50 ohm with 50 ps edges. The bits are placed so that each clock edge at
the quad (the bench edge plus the clock delay that the block benches measure) falls at the model's
sampling instant after the start of its bit at the transmitter. The first 40 bits are left to
settle, and the compared bits, at least two PRBS7 periods, follow.

The eye height is taken at each clock edge at the quad as the CTLE output (the slicer input) less
the selected slicer's threshold, worst 1 less worst 0. The threshold is the slicer's code times the
block benches' lsb_mv, which is the DAC's step times the slicer's measured threshold gain. The eye
width is the span around the sampling instant in which every compared bit stays on its side of its
selected threshold, each crossing interpolated on a 1/32 UI grid. The model's eye is taken on the
same bits and sampling instant with neither noise nor jitter (design review R5). The lane's symbol
response at the sampling instant (cursor, precursor and the first two post-cursors) is fitted to
its samples by least squares against the bits sent (tools/lib/isi_fit.cpp) and printed beside the
model's, at the quad's pins (design review L7).

The lane's codes and its eye at each corner are given in the next table. The taps are those at the
sampling instant at the quad's pins, the lane's fitted to its 261 or more samples and the model's
from its symbol response with the kickback. The operating-point pass took one aid at each corner,
a source stepping that completed, in 29 to 35 CPU s (note lane-operating-point).

| figure | tt | ss | ff |
|---|---|---|---|
| CTLE code (the C driver's) | 6 | 7 | 7 |
| slicer codes A0+ A0- A1+ A1- | -3 4 0 3 | 11 -7 12 -11 | -4 6 -3 5 |
| sampling instant after a bit's start (ps) | 3250.0 | 3281.3 | 3234.4 |
| eye width at the selected slicer (UI) | 0.873 | 0.891 | 0.893 |
| model on the same bits, height (mV) / width (UI) | 474.2 / 0.887 | 574.3 / 0.891 | 389.4 / 0.910 |
| lane: cursor / precursor / h1 / h2 (mV) | 265.7 / 4.7 / -7.7 / -14.2 | 332.7 / 11.0 / 22.0 / -21.4 | 216.7 / 2.8 / -10.9 / -11.2 |
| model: cursor / precursor / h1 / h2 (mV) | 274.8 / 2.4 / -3.4 / -18.4 | 346.3 / 7.3 / 31.8 / -20.8 | 218.7 / 1.2 / -8.0 / -11.3 |
| lane's cursor over the model's | 0.967 | 0.961 | 0.991 |
| convergence aids: operating-point pass / transient | 1 / 0 | 1 / 0 | 1 / 0 |
| operating-point pass: aids with no completed aid after them (row lane_op_aids, 0) | 0 | 0 | 0 |
| operating-point pass less the block benches: pads / vcm / CTLE outputs / DAC outputs (mV, rows lane_op_pads, lane_op_vcm, lane_op_ctle, lane_op_dac, within +-2) | -0.0042721 / -0.0042722 / 0.0013443 / -0.0688674 | 0.0046561 / 0.0046368 / -0.0014149 / -0.0503502 | 1.23e-05 / 1.22e-05 / 0.0012191 / -0.0684761 |
| pad common mode at the start / end of the compared bits less 0.62 vdd (mV, rows pad_cm_start/end, within +-10) | -1.72 / -1.72 | -1.62 / -1.63 | -1.80 / -1.80 |
| CTLE output common mode, lane / ctle deck (V, row ctle_out_cm, within 30 mV) | 1.2052 / 1.2041 | 1.0699 / 1.0665 | 1.3739 / 1.3737 |
| mean pad differential over the compared bits (mVd, rows pad_baseline_low/high, within +-10) | 2.06 | 2.33 | 1.79 |
| logic's checker on the lane's words: errors / bits (row lane_checker_agree) | 0 / 240 | 0 / 240 | 0 / 240 |

The model ends the channel in the block benches' pad load and applies their kickback (design
review L7, section 8.1), and its eye height lies 2.3, 6.2 and 1.5 % above the lane's at tt, ss and
ff. What remains is mostly the cursor, 3.3 and 3.9 % lower in the lane at tt and ss and 0.9 % at ff. A scratch copy of the
front end read the CTLE output at the crossing about 3 % differently with a 2 ps step than with the
lane's 20 ps ceiling (note model-kickback, pending find:lane:sample_step).

The power of each block is read from its own supply over the compared bits. The next table gives it
block by block, with the clock buffers counted.

| block (mW) | tt | ss | ff |
|---|---|---|---|
| rx_ctle | 5.19 | 4.46 | 5.65 |
| rx_clkbuf | 4.88 | 4.49 | 5.35 |
| rx_slicer_quad | 2.39 | 2.20 | 2.62 |
| 4 x rx_thdac | 1.16 | 1.10 | 1.22 |
| rx_div2 x2 and rx_ldgen | 0.28 | 0.26 | 0.30 |
| rx_demux4 x2 and rx_retime | 0.36 | 0.36 | 0.39 |
| rx_term | 0.18 | 0.14 | 0.23 |
| total | 14.45 | 13.00 | 15.77 |

The pads draw no measurable power, and the total is 7.22, 6.50 and 7.89 pJ/bit at tt, ss and ff.
The lane is costly to simulate: ngspice spent 1061, 927 and 1388 s of analysis at tt, ss and ff on
7,602 equations and 11,424 to 13,550 time points (pending budget:lane:cost), and the
operating-point pass 29 to 35 CPU s more.

Figure 4.1 (doc/plots/eye_tt.png) is the eye at the selected slicer at tt, drawn by
`make eye-plot` from the lane at tt of the clean-clone CI run of f8f8371, on CTLE code 7.

![eye at the selected slicer, tt](plots/eye_tt.png)

## 5 Channel (channel/, generated by tools/bin/chgen.cpp)

The channel is the project's own model, and no compliance with a standard is claimed. It is a
coupled differential stripline as an RLGC ladder (skin and dielectric loss) behind lossless delay
sections, 0.33 m long, then a 0.4 pF-a-side connector and 0.08 m to the pads, with the board's
100 nF caps at the transmitter. Its differential loss at 1 GHz is 14.0 dB in the RLGC(f) model and
14.01 dB in the ladder. The ladder's pulse lies within 0.45 % of the peak of the model's pulse at
every UI from -2 to +14. The pulse at the pad, as a share of the launch, has a cursor of 0.383, h1
of 0.153, h2 of 0.076 and h3 of 0.047. The connector's re-reflection is about 0.05 % at 1.98 UI,
well below the plan's 5 % estimate. These figures come from `make channel` (which runs
`build/bin/chgen check`) on commit 6cc16a7, and the channel has not changed since. It has no
process corner. Figure 5.1 (doc/plots/channel_loss.png) is drawn by the same target.

![channel loss](plots/channel_loss.png)

## 6 Blocks

The row figures of section 3 are not repeated here.

### 6.1 rx_pad and rx_term (benches rl, pad)

rx_pad is a bond pad with the kit's ESD diodes to both rails, the `_esd_v5` forms on 11 V
junctions, drawn as 0.42 um stripes: one 50.6 um N+ stripe to vss and four 50.3 um P+ stripes to
vdd. The discharge is carried along the junction edge (102 um to vss, 406 um to vdd), and the P+
edge, whose capacitance moves least over the corners, makes up most of the specification's 200 fF
(note pad-cap-corners). rx_term is 50 ohm a side as four res_high_po legs, with vcm = 13/21 vdd
from a res_high_po divider and 4.3 pF of MIM on vcm. Their figures are given in the next table
(benches pad, rl and cmstart).

| figure | tt | ss | ff |
|---|---|---|---|
| return loss at 1 GHz (dB) | 26.41 | 19.23 | 21.17 |
| pad common mode (V) | 1.114 | 1.059 | 1.170 |
| pad capacitance at 1 GHz and 0.9 V (fF, rows pad_cap_low/high, 180 to 220) | 200.1 | 217.3 | 182.8 |
| pad capacitance at 0.62 vdd (fF) | 204.3 | 221.2 | 187.0 |

The rows are judged at 0.9 V, where the plan gives the budget. At the lane's common mode the P+
junction's reverse bias is lower, and the pad is about 4 fF larger, 221.2 fF at ss. The bond pad
and strap (60 fF) are fixed estimates with no corner of their own. The model takes the pads'
capacitance at the lane's common mode from the block benches (section 8.1).

### 6.2 rx_ctle (bench ctle)

The CTLE is a source-degenerated NMOS pair with split tails and res_high_po loads. Its boost is a
binary MIM capacitance switched by c[2:0] through NMOS switches, and cross-coupled neutralisers
cancel the input pair's gate-drain coupling. In cal the tail currents are steered into a dummy pair
whose drains split between the loads (design review R2). The dummy pair is 14/0.35 um, so that its
mismatch, which the slicers see in cal and the trim takes for zero, stays near 2.7 mV sigma at the
output (note offset-ctle-cal-offset). The peaking at 1 GHz over DC for each code is given in the
next table.

| code | tt (dB) | ss (dB) | ff (dB) |
|---|---|---|---|
| 0 | 1.50 | 1.21 | 1.00 |
| 1 | 4.80 | 4.03 | 3.88 |
| 2 | 6.79 | 5.60 | 5.97 |
| 3 | 8.05 | 6.56 | 7.40 |
| 4 | 8.90 | 7.20 | 8.41 |
| 5 | 9.50 | 7.65 | 9.15 |
| 6 | 9.94 | 7.98 | 9.69 |
| 7 | 10.27 | 8.24 | 10.10 |

Its other figures are given in the next table.

| figure | tt | ss | ff |
|---|---|---|---|
| DC gain, every code (dB) | -1.74 | 0.06 | -2.52 |
| second pole (GHz) | 2.16 | 1.77 | 2.66 |
| output impedance (ohm) | 527 | 633 | 430 |
| output common mode, normal / cal (V) | 1.204 / 1.227 | 1.067 / 1.070 | 1.374 / 1.399 |
| supply current (mA) | 2.79 | 2.52 | 2.89 |
| cal: output (mVppd, row ctle_cal, at most 1) / rejection (dB) | 0.53 / 63.6 | 0.18 / 73.7 | 0.43 / 64.5 |
| cal: PRBS7 at the input (mVppd) | 799 | 866 | 732 |
| gain compression at the input given (dB / mVppd) | -0.05 / 599 | 0.16 / 649 | 0.02 / 549 |

The second pole, the code-7 peaking at ss and the output common mode at ff miss the plan's budgets
(section 11). The ctle and rl benches load the CTLE with 150 fF a side, and the drawn quad's input
load has not been measured on them (pending find:ctle:slicer_load).

### 6.3 rx_thdac (bench dac)

The DAC steers unit sinks of IREF/1024 into a replica of the CTLE's load (res_high_po, the same
mirror), so that its step follows the CTLE's swing over corners and temperature (design review R1,
R8). The two MSBs are three 128-unit thermometer cells and the seven LSBs are binary cells, 78 FETs
in all. Its figures are given in the next table.

| figure | tt | ss | ff |
|---|---|---|---|
| step (mV, rows dac_lsb_low/high, 2.0 to 3.0) | 2.462 | 2.932 | 2.064 |
| output at code +255 / -256 (mV, rows dac_range_pos/neg, beyond +-400) | 627.8 / -630.3 | 747.7 / -750.7 | 526.3 / -528.4 |
| DNL / INL (LSB) | 0.069 / 0.069 | 0.057 / 0.087 | 0.084 / 0.078 |
| monotonic (row dac_monotonic) | 1 | 1 | 1 |
| output common mode (V) | 1.203 | 1.000 | 1.389 |
| power with its 100 uA reference (uW) | 290 | 274 | 305 |
| settling after a full-scale step (ns) | 27.5 | 39.1 | 21.7 |

The DAC's output common mode copies the CTLE's and falls below the 1.05 V floor of the window at ss
(pending budget:dac:cm_ss).

### 6.4 rx_slicer_quad (benches slicer, offset, dfe)

The quad holds four StrongARM slicers with aux threshold pairs (equal to the main pairs), SR
latches, two select latches transparent while their own clock is high, and the force inputs. The
StrongARM's tail is 32 um wide and it has no kickback dummies, both for the decision time on the
drawn quad (note layout-quad-decision-time). The SR latch's pull-ups on the comparator outputs are
high-Vt, so that the latch's stored state does not load the comparator while it regenerates (note
slicer-srlatch-memory). Every figure of this section comes from the extracted quad (section 6.5)
in the clean-clone CI run of f8f8371.

The slicer bench drives the quad from a source at the CTLE's output common mode through 350 ohm
and takes its thresholds (+-100 mV) from the bank's four rx_thdac. Its clocks come from rx_clkbuf,
and the lane's dividers, load generator, retiming latch, demuxes and wires load the clocks and d.
The input steps 250 ps before each clock edge. Lone decisions follow a 150 mVd bit of the other
phase. In a run of bits each 20 mV past the threshold that the bit before selects, a decision after
a late decision of the other phase must also settle within 440 ps (row decision_time_chained). The
bench's figures are given in the next table.

| figure | ss |
|---|---|
| decision time, lone, positive / negative case (ps) | 424.2 / 404.7 |
| decision time after a late decision of the other phase, positive / negative case (ps) | 382.3 / 400.7 |
| select latch contamination delay (ps) | 104.2 |
| kickback at the input (mVd) | 17.0 |
| threshold gain, phase 0 / phase 180 | 0.958 / 0.958 |

The contamination delay comes from a select that moves after the clock edge, which first passes the
held decision of the slicer selected before. At ss it stays above the 50 ps that the demux's hold
needs, and it is not measured at tt or ff (pending find:slicer:late_select_tcd).

The row decision_time is judged at ss only, so the run makes no slicer figure at tt or ff. The
kickback misses the plan's 10 mVd (budget:slicer:kickback). Kickback dummies hold it near 12 mVd
on the schematic but cost 78 ps of decision time on the drawn quad, so the quad has none.

The offset bench drives the quad from rx_ctle in cal and rx_term, takes its thresholds from
rx_thdac, and searches each trim as rx_offset_cal does, over 10 mismatch samples a corner. The
residual is mostly the CTLE's own offset in cal, which the trim takes for zero (note
offset-ctle-cal-offset). The worst CTLE output in cal over the samples is 4.5 / 3.8 / 4.8 mV at tt
/ ss / ff, and the worst residual 7.48 / 6.73 / 6.23 mV. Training absorbs that offset, because each
threshold is set from its own slicer's decisions.

The dfe bench drives the slicer bank at 2 Gb/s with a PRBS7 pattern of 60 mV cursor and 100 mV h1,
which no threshold at 0 can resolve (design review L1). With the thresholds at +-h1 from rx_thdac
the tap must give no error, and with both codes at 0 there must be errors. Its results are given in
the next table.

| figure | tt | ss | ff |
|---|---|---|---|
| errors / decisions with the tap (rows dfe_errors, dfe_bits) | 0 / 204 | 0 / 203 | 0 / 204 |
| errors / decisions without it (row dfe_notap_errors) | 25 / 52 | 24 / 51 | 25 / 52 |
| tap code (DAC step in mV) | 41 (2.462) | 34 (2.933) | 48 (2.064) |

The unrolled loop is tightest when one phase decides late, because the other phase's select latch
must turn its d into an enable before the selected slicer's decision arrives, and a late d stands
0.2 to 0.5 V short of its rail when its clock falls. The enable gates and the AOI22's devices on
dprev (1.5 um NMOS, 2.5 um PMOS) are sized for that case at ss (notes slicer-select-speed,
slicer-select-late-dprev).

The block benches that feed the model (section 8.6) find each slicer's trips by slow staircases up
and down at code 0 (over +-24 mV in 2 mV steps) and at code +16. A slicer still holds its last
decision over a few millivolts (find:slicer:hysteresis), and the inner slicers (1 and 3) sit lower
than the outer ones, by about 2 mV at tt and 4 mV at ff. That offset comes from the drawn wiring: xn of
an outer slicer has 0.28 fF more capacitance to the rails than its xp, and xp of an inner slicer
0.14 fF more than its xn (`signoff extract` on f5fea3c). The trim takes it out (note
slicer-srlatch-memory). The step that the threshold DAC gives at the slicer input, the
offsets and the forced decision time are given in the next table (the model bench's block data).

| figure | tt | ss | ff |
|---|---|---|---|
| threshold step at the slicer input, lsb_mv (mV) | 2.781 | 2.622 | 2.438 |
| slicer offset at code 0, outer / inner slicers (mV, midpoint of the two trips) | -0.81 / -2.88 | 0.11 / -1.95 | 0.30 / -4.83 .. -3.82 |
| decision time, forced slicers, 20 mV past 0 (ps) | 307 | 415 | 254 |

The slicer's input-referred noise is not simulated, because ngspice has no transient noise and the
clocked comparator has no .noise set-up yet. The model takes 0.55 mV rms, a gm estimate (pending
budget:slicer:noise).

### 6.5 Layout of the quad (layout/, make layout)

The quad is the one drawn block. layout/rx_slicer_quad.tcl and the three cell scripts that it
sources place the kit's device generators (`sky130::sky130_fd_pr__nfet_01v8`, `pfet_01v8` and
`pfet_01v8_hvt`), every transistor one generator call, and wire them by hand-placed paths and vias, with no router.
In each StrongARM every row mirrors about the cell's centre line, the q side on the left and the p
side on the right, with generator dummies at the ends of the input and threshold rows. The pairs
are side by side, not common-centroid (pending layout:strongarm_matching, note layout-strongarm).
`make layout` runs the script in Magic in batch and writes build/layout/rx_slicer_quad.gds, and
`make layout-png` draws doc/plots/layout_quad.png with KLayout (layout/png.py).

The floorplan has three rows. The four StrongARMs sit on the quad's vss rail, 1.2 um apart within a
phase. Each SR latch sits directly above its StrongARM, turned so that the two share the vdd rail,
and the two select latches sit above the SR latches, facing each other across a 4 um centre gap
that holds the two clock lines and the two loop lines in metal3. The right half mirrors the left.
The quad's own wiring is metal4 over the cells, and every metal4 line along the row of StrongARMs
crosses each of them whole, so that it loads p and q alike.

The next table gives the checks and the quad's size, from `signoff run signoff/rx_slicer_quad.toml`
in the clean-clone CI run of f8f8371.

| check or figure | result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | 0 errors |
| LVS against analog/rx_slicer_quad.spice (netgen) | match |
| frame / bounding box with the supply straps | 44.4 x 53.6 um / 2587.1 um2 |
| devices in Magic's extracted netlist | 348 (fingers and generator dummies separate) |
| extracted wiring capacitance, whole quad | 504.1 fF |
| decision time at ss on Magic's netlist, lone / after a late decision (rows decision_time, decision_time_chained, at most 440 ps) | 424.2 / 400.7 ps |
| planted layout fault quad_inner_clock_via_missing | caught by LVS |

The benches of luavel.toml simulate the same extraction with each transistor's fingers merged into
one instance (m and mult) and the shorted dummies dropped: 176 devices, the same capacitors and net
names (`make extracted`, tools/lib/fingers.cpp). signoff matches that netlist against the schematic,
and its decision time at ss equals the one above. With the fingers merged the lane has 7,636
equations against 8,496 with every finger an instance (note lane-merged-fingers).

The next table gives the extracted wiring capacitance on the quad's pins and on the nets that set
the decision time, summed over every capacitor of the net with coupling counted on both nets
(`signoff extract signoff/rx_slicer_quad.toml rx_slicer_quad` on f8f8371).

| net | wiring (fF) |
|---|---|
| inp / inn | 16.57 / 16.01 |
| th0p / th0n (each threshold pair alike) | 1.75 / 1.90 |
| ck0 / ck180 | 44.06 / 44.03 |
| ck0b / ck180b | 0.55 / 0.55 |
| d0 / d180 | 11.02 / 10.90 |
| ab0 .. ab3 (SR latch to select latch) | 8.10 .. 8.39 |
| xn0 / xp0 (StrongARM outputs) | 9.87 / 9.91 |
| p / q of a StrongARM | 7.31 / 7.30 |
| tail of a StrongARM | 15.27 |
| sel / selb / gp / gpb of a select latch | 3.99 / 7.17 / 4.97 / 6.20 |

The schematic without wire loads and with a 24 um tail gave 325.4 ps for the decision time at ss
(`signoff sim signoff/luavel.toml slicer --corner ss --schematic`), so the drawn wiring costs over
100 ps of it. Notes layout-quad-decision-time, slicer-srlatch-memory and slicer-select-speed
give the changes to the drawing behind its decision time, its residual offset and its unrolled
loop.

### 6.6 Clocks and demux (benches clkbuf, demux)

rx_clkbuf buffers the two 1 GHz phases into ck0, ck0b, ck180 and ck180b through two inverter
chains. Weak cross-coupled pairs tie the chains at the second and third stages for 0/180
alignment, and the outputs carry none, because there a pair cost 0.15 mW at ff and gave no skew
that the benches could see. The stage-2 pair is also needed by the lane's operating point at ff,
whose source stepping failed without it (note clocks-clkbuf-power). Two rx_div2 make 500 and
250 MHz, and rx_ldgen makes the load enable ld. d180 is retimed into the ck0 domain by rx_retime, a
latch open while ck0 is high, so that both rx_demux4 shift on ck0 and load all eight outputs on one
ck0 edge (design review R4, S1).

Each final driver is sized to the load that it drives in the lane. There the drawn quad takes
about 190 fF of charge a cycle on ck0 and on ck180, more than its 110 fF of clock gate, because its
tails and precharge devices swing with the clock, and about 2 fF on ck0b and ck180b. Both demuxes
and the retiming latch take 47 to 51 fF a rail. The drivers are drawn in fingers with shared
drains, and their sizes are given in the next table.

| output | NMOS / PMOS (um) | load in the lane |
|---|---|---|
| ck0 | 28.8 / 96 | quad phase 0, demuxes, dividers, trunk |
| ck180 | 24.4 / 80 | quad phase 180, trunk |
| ck0b | 11.6 / 36 | demuxes, trunk |
| ck180b | 4 / 12 | trunk, 2 fF of quad |

The clkbuf bench loads the buffer with the extracted quad, which decides a 1100 pattern, and with
50 fF a rail for the demuxes. Its edge row clk_edge measures from 10 to 90 % of the swing. The
figures of the clock and demux benches are given in the next table.

| figure | tt | ss | ff |
|---|---|---|---|
| clock delay, input to quad (ps) | 195 | 246 | 154 |
| slowest 10-90 % edge of the four outputs (ps, row clk_edge, at most 60) | 46.9 | 58.6 | 38.5 |
| duty error / 0-180 skew (ps, rows clk_duty, clk_skew, at most 10) | 5.33 / 1.01 | 4.37 / 1.16 | 1.61 / 0.79 |
| clock buffer power (mW) | 4.88 | 4.50 | 5.33 |
| dividers from reset with 1.4 GHz in, ratios (rows div1/div2_ratio) | 1.995, 4 | 1.994, 4 | 1.995, 4 |
| demux: least setup / hold of every capture, D = 440 and 200 ps (ps, rows demux_setup/hold, at least 50) | 491 / 110 | 332 / 154 | 553 / 79 |
| demux: errors / bits (rows demux_errors, demux_bits) | 0 / 64 | 0 / 64 | 0 / 64 |

The clock buffer's power misses the plan's 3 mW share, because 60 ps edges at ss into the charge
that the quad draws on ck0 and ck180 need wide drivers (budget:clkbuf:power).

## 7 The logic (rtl/)

The logic takes the slicers' decisions as 16-bit words, finds each slicer's offset trim, locks a
PRBS7 checker to the incoming data, trains the four data levels of each phase and then runs the lane
with thresholds at the level midpoints while it counts checker errors. Firmware reaches it through
an APB3 register port. Everything runs on clk125 except the gearbox and its reset synchroniser,
which run on ck250.

clk125 is made by one clock gate, the library's integrated clock-gate cell
(sky130_fd_sc_hd__dlclkp_4 in rx_clock_gate), which passes ck250 on the edges where the gearbox's
framing flop ph rises. The gate's latch holds its enable while ck250 is low, so clk125 is a 2 ns
pulse every 8 ns with the edges of ck250. The enable comes straight from a flop of its own,
gate_open in rx_gearbox, which toggles against ph once the reset is released and drives nothing
but the gate. ph, the reset synchroniser and gate_open are balanced against the leaves behind the
gate, so their clock comes over 2 ns after the gate's at the slow corner and the enable has no
time for logic. The same gated clock drives every clk125 flop and the clk125 port.

The gearbox's byte path (the rxd capture register rxd_taken, the early byte, word and its load
word_load) is clocked from a short branch of ck250 near the port, because rxd changes 1.5 to 2.5 ns
after the ck250 port's edge and the balanced tree brings ck250 later than that at the slow corner.
ph reaches the byte path only through word_load, and the capture register adds one ck250 period
(4 ns) from rxd to word. The word changes half a clk125 period after each clk125 edge and is
registered on that edge before any other use, so that every path inside has a whole 8 ns period
(notes flow-clock-gate, flow-port-timing).

The reset is asserted at once and released three ck250 edges later through a three-stage
synchroniser, so that a first stage left late to resolve by the release has a whole period before
anything else reads it. The stages hold ones in reset, and the synchronised reset is the inverted
last stage. running copies the released reset, taken from the second stage so that no net is both
a reset and data, and gate_open toggles from it. gate_open therefore first opens a ck250 edge after
ph has left reset, and clk125 starts with a whole pulse on the edge where ph first rises. ph leaves
reset high, so that the first byte after reset is the low byte of the first word. The gate stays
shut in reset (note logic-reset-sync).

In a word, odd bits are phase-0 decisions and even bits phase-180 decisions, and the bit before bit
k is bit k-1 (bit 15 of the previous word for bit 0). The modules, one a file, are listed in the
next table.

| module | function |
|---|---|
| rx_logic | top: gearbox, word register, codes and lane pins |
| rx_gearbox | 8:16 stage with its rxd capture register, reset synchroniser, the clock gate and its enable flop gate_open |
| rx_clock_gate | the library's clock-gate cell sky130_fd_sc_hd__dlclkp_4 in synthesis, a latch and an AND gate in simulation |
| rx_regs | APB3 register file |
| rx_seq | state machine with time-outs and failure cause |
| rx_prbs7_chk | self-seeding PRBS7 checker, free-running reference, error and bit counts |
| rx_vote | majority of 2^n selected decisions of one phase, shared by the two engines below |
| rx_offset_cal | bisection of one phase's two trims |
| rx_lms | sign-sign LMS of one phase's four levels |

### 7.1 Ports

The ports of rx_logic are given in the next table.

| port | dir | width | function |
|---|---|---|---|
| ck250 | in | 1 | 250 MHz from rx_lane, rising mid-way through each byte |
| rst_n | in | 1 | reset, active low, asserted asynchronously and released three ck250 edges later |
| rxd | in | 8 | decisions, rxd[0] earliest |
| clk125 | out | 1 | ck250 gated on every other rising edge (2 ns high in 8 ns), the clock of the APB port |
| psel, penable, pwrite | in | 1 | APB3 control |
| paddr | in | 8 | byte address, word aligned |
| pwdata | in | 32 | write data |
| prdata | out | 32 | read data, 0 outside a read |
| pready | out | 1 | always 1 |
| pslverr | out | 1 | 1 for an unmapped or unaligned address |
| ctle_cal | out | 1 | rx_lane cal |
| ctle_code | out | 3 | rx_lane c2 c1 c0 |
| th0_code .. th3_code | out | 9 | rx_lane s0code .. s3code, two's complement |
| f0en, f0val, f1en, f1val | out | 1 | rx_lane force pins |
| word | out | 16 | the gearbox's word |

Every output to the lane is a flop output. The first byte after reset is taken on the fourth ck250
edge after rst_n rises, and clk125 first rises on the fifth (one edge earlier for each when the
release coincides with an edge and is taken there). rxd is taken on the short branch of ck250
(section 7), and word and the APB port are timed against the clk125 that leaves the clk125 port
(section 7.5). Note that the clk125 flops reset on a falling edge of the synchronised reset,
because clk125 does not run during reset. The synchroniser holds ones in reset, so that edge comes
with rst_n even in a simulator that starts every flop at 0 (notes logic-reset-edge,
logic-reset-sync).

### 7.2 Registers

The register map is given in the next table. Registers are 32 bits wide on clk125. Unlisted bits
read 0 and ignore writes, and an unmapped or unaligned address answers with pslverr and reads 0.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | CTRL | rw | 0 | [0] start (a write of 1 runs the sequence from its reset state, reads 0), [1] trim_ovr, [2] th_ovr, [3] force_ovr, [4] cal_ovr |
| 0x04 | STATUS | ro | 0 | [2:0] state, [3] done, [4] failed, [11:8] cause, [12] locked, [13] clip, [14] inverted, [19:16] slicers whose trim ended at a range end, [31:24] slips (saturating) |
| 0x08 | CTLE | rw | 4 | [2:0] CTLE code |
| 0x0C | MARGIN | rw | 0 | [8:0] signed offset added to all four codes in data mode |
| 0x10..0x1C | TRIM0..TRIM3 | rw | 0 | [8:0] signed trim, reads the trim in use, a write is used while trim_ovr is set |
| 0x20..0x2C | TH0..TH3 | rw | 0 | [8:0] signed threshold, reads the threshold in use, a write is used while th_ovr is set |
| 0x30..0x3C | LEVEL0..LEVEL3 | ro | 0 | [8:0] first level, [24:16] second level |
| 0x40 | ERRORS | ro, a write clears | 0 | saturating checker error count in data mode |
| 0x44 | BITS | ro, a write clears | 0 | saturating checked-bit count in data mode |
| 0x48 | CAL_TIMEOUT | rw | 0x004000 | [23:0] clk125 cycles |
| 0x4C | LOCK_TIMEOUT | rw | 0x004000 | [23:0] clk125 cycles |
| 0x50 | TRAIN_TIMEOUT | rw | 0x040000 | [23:0] clk125 cycles |
| 0x54 | LMS | rw | 0x0416A33F | [3:0] coarse step, [7:4] fine step, [11:8] log2 matches an update, [15:12] training hold-off in clk125 cycles, [23:16] coarse updates, [31:24] log2 averaged fine updates (7 and above mean 128) |
| 0x58 | CAL | rw | 8 | [3:0] log2 decisions a vote |
| 0x5C | FORCE | rw | 0 | [0] f0en, [1] f0val, [2] f1en, [3] f1val, [4] cal |
| 0x60 | ID | ro | 0x4C560002 | |

The first level of slicer 0 (A0+) is that of the pattern (previous, current) = (1,1) and its second
that of (1,0). Slicer 1 (A0-) holds (0,1) and (0,0), and slicers 2 and 3 likewise for phase 180. A
write to ERRORS or BITS clears both counters, and so does a start. A start also clears the trims,
levels, cause, range-end marks and clip, but no configuration register.

The override bits act at once on the lane pins. With trim_ovr set at start the sequence skips offset
calibration, and with th_ovr set it skips training. The force_ovr bit drives the four force pins
from FORCE[3:0], and cal_ovr drives ctle_cal from FORCE[4], in every state. The hold-off in
LMS[15:12] applies to training only. A write to MARGIN, TH or TRIM that changes a code in data mode
restarts the data-mode settle count (section 7.3).

### 7.3 Sequence

A start leads through the states of the next table. A time-out counts clk125 cycles from the entry
of its state, and its limit is read on that entry.

| state | code | lane pins | ends |
|---|---|---|---|
| idle | 0 | no forcing, codes = trim + threshold + margin | on start |
| offset cal | 1 | ctle_cal = 1, both phases forced, codes = trims | all four trims found |
| lock | 2 | no forcing, codes = trims | checker locked |
| train | 3 | both phases forced, the trained slicer at trim + level | all eight levels trained |
| data | 4 | no forcing, codes = trim + threshold + margin | on start |
| failed | 7 | as in idle | on start |

In data mode the checker counts errors and bits only once 10 clk125 cycles (DATA_SETTLE, fixed, not
a register) have passed since the last change of a code at the lane pins. The count restarts on
every such change, which comes at the entry, where the four data codes reach the pins one a cycle
up to the sixth cycle after it, and after a MARGIN, TH or TRIM write made in data mode. The first
word counted then holds decisions taken at least 69 ns after the change. That covers the DAC's
settling, 52.7 ns at the slowest crossed corner (section 10), and up to 19 ns through the demux,
the gearbox with its capture register and the word register (design review L15, note
logic-data-settle).

Offset calibration runs both phases at once, the "+" slicer of each first. Each trim is found by
bisection over -64..63: steps of 32 down to 1 from 0, then a final compare that lowers the result by
one when the decision is 0. Every compare drops 8 words while the DAC settles, then takes the
majority of 2^CAL decisions of its phase (a tie reads 0). A decision of 1 raises the trim. A trim
that ends at -64 or 63 marks its slicer in STATUS[19:16]. All four slicers are calibrated before the
sequence fails on a mark, so that firmware sees each slicer at the range end.

The checker predicts every bit from the received bits 7 and 6 places before it. It locks when two
words running are predicted without a miss, the last 7 bits are not all zero and the 32-bit window
holds at least 8 transitions. Inverted PRBS7 (a pair swapped on the board) misses every prediction,
so the checker also locks when two words running miss at every bit and the last 7 bits are not all
one, and it then sets STATUS[14]. The lock rule waits three words after entry, but the first
window that counts transitions for cause 3 still holds a word decided in calibration (note
logic-transitions-before-lock). At lock the reference
takes the last 7 received bits and runs free in the polarity of the lock, so clean inverted data
counts no error. A single wrong bit in data mode counts as one error.

In data mode the lock is dropped when more than 4 of the 16 bits of a word are wrong in 4 words
running. The checker then re-seeds from the received bits under the same lock rule, and
STATUS[31:24] counts the loss. ERRORS and BITS count only words compared while the lock holds, and
the sequence stays in data mode. Outside data-mode counting the lock is not dropped and the
reference does not re-seed, because training forces slicers and their decisions are not data. A
write to ERRORS or BITS clears both counters and STATUS[31:24], and so does a start. After a
one-bit slip, dropped or repeated, at any of the 127 positions of the pattern, the first word
compared with the new reference comes at most 10 words after the slipped word, and the slip adds
37.5 errors on average and 65 at most (tb_rx_prbs7_chk). Bursts of up to 3 words, 40 words of 4
wrong bits and random errors at 1e-3 and 1e-2 keep the lock, and every error is counted (notes
logic-checker-slip-phases, logic-checker-driver-count).

Training runs each phase on its own. In turn, the "+" slicer trains (1,1) and then (1,0), and the
"-" slicer (0,1) and then (0,0), with the pattern taken from the checker's reference. A matching
decision votes +1 when it is 1 and -1 otherwise. After 2^LMS[11:8] matches the level moves by one
step in the sign of the vote, and not at all on a tie. Every update, and every change of pattern or
step, restarts the vote, and no match is counted for the next LMS[15:12] cycles, so that each vote
sees only decisions made at the new code (note logic-lms-dither). Each level starts at 0 and moves
in LMS[23:16] coarse updates of the coarse step, then in the fine stage with the fine step.

A sign-sign level alone is a median of the values behind its pattern. Where h2 and h3 split those
values into two pairs, every level between the pairs is a median, and on the logic bench's typical
link (h2 = -15 mV, h3 = 5 mV) that zone is 8 codes wide (note logic-lms-dither). The fine stage is
therefore built to train the mean of the values. It first moves the level by the fine step until its
vote ties or reverses, or for at most 7 updates. It then has 2^LMS[31:24] more updates, during which
the trained slicer sits at the level plus a dither of -8..7 codes, each value once in 16 updates in
bit-reversed order (update k uses the reverse of k[3:0], less 8). With the dither the fraction of
ones in a vote falls linearly with the level, and the walk centres on the mean of the values within
8 codes. At the end of the stage the level becomes the mean of the dithered codes at which its votes
were taken, rounded to the nearest code. Each of these updates also waits 0..3 cycles beyond the
hold-off, drawn from an 8-bit LFSR (x^8 + x^6 + x^5 + x^4 + 1), because with a fixed wait the vote
windows fall on a short cycle of PRBS7 positions and the walk sticks at one edge of the zone. Note
that h2 and h3 larger than 8 codes in sum are again trained towards a median.

A threshold is the midpoint of its slicer's two levels, rounded down. A step that would take trim +
level outside -256..255 stops training with cause 6 and sets clip (note
logic-clip-at-level-range-end). A dithered code beyond that range is driven saturated and also sets
clip. The failure causes are given in the next table.

| cause | meaning |
|---|---|
| 1 | offset calibration time-out |
| 2 | a trim ended at -64 or 63 (slicers in STATUS[19:16]) |
| 3 | lock time-out, no window with 8 transitions seen. A far end that stops toggling when calibration ends can report cause 4, because the first window still holds decisions taken in calibration. |
| 4 | lock time-out with transitions |
| 5 | training time-out |
| 6 | a level step would take its code out of range |

A code is the sum saturated to -256..255, and a saturation sets the sticky clip bit. Codes in data
mode are formed one slicer a clk125 cycle in three stages, so a register write reaches all four
within six cycles. The vote behind both engines is a three-stage pipeline, and its result comes three
words after its last word (note logic-timing-depth).

### 7.4 Timing of the sequence

With the reset registers on the behavioural quad of `tb_rx_logic_seq` (150 mV cursor, 40 mV h1, 2 mV
rms noise, codes reaching the slicers 40 ns late, seed 1), offset calibration takes 604
clk125 cycles (9,664 UI), lock 7 cycles and training 2,864 cycles (45,824 UI), from the bench of
`make logic-units` on the sources of commit d01aeec. Calibration is bound by the vote. Each slicer
needs 7 compares of 32 words of decisions, 8 settling words and 3 words of vote pipeline, and the
two slicers of a phase run one after the other. CAL = 6 would take about 4,300 UI (note
logic-cal-time). The training time on the model at each corner is given in section 9.

The reset LMS register is chosen as follows. The hold-off of 10 cycles (80 ns) covers the code flop,
50 ns of DAC settling, the demux, the gearbox and the word register. The coarse stage (22 updates of
15 codes) reaches 330 codes, so that a level beyond full scale ends at the range end from any trim.
The fine stage has up to 7 updates of 3 codes to cover the coarse stage's last step, and then 16
updates that average the dither. In both stages 8 matches make an update, and an update costs about
17 cycles. The levels of the run above are (79 -44) (46 -74) (77 -43) (46 -74) against (76 -44) (44
-76) (76 -44) (44 -76). Without the first part of the fine stage the way from the coarse end point
weighed on the mean, and these levels were up to 5 LSB off. Without the hold-off a level change
reached the counted decisions two to three updates late, and the levels circled their targets by up
to 4 LSB.

### 7.5 Size and the flow

`make rtl-lint` synthesises rx_logic with Yosys (generic cells, no latch) to 6,717 cells, 1,004 of
them flip-flops (commit 101b50a). Of the flip-flops 99 are the pipeline registers of notes
flow-apb-read and flow-lms-level, and 87 are the reset synchroniser and the gate's enable, the
sequencer's expiry flop, the checker's re-lock, inversion and slip count, and the registers that
the slow corner needed (note flow-setup-paths). The
register file is about 1,100 cells, the checker about 700 and each phase's vote about 560, because
about 350 readable bits each take a gate pair in the read multiplexer and the votes count up to
2^15 decisions (note logic-size).

The votes' remaining count is split at its low nibble. The low four bits take the decisions
counted with their borrow, and the high twelve bits choose between themselves and themselves less
one, which is worked out beside the count, because one 16-bit borrow chain missed setup at the
slow corner. Yosys proves the split module equal to the single subtraction (note
flow-vote-remaining).

The bench flow (`build/bin/flow`, also `make flow`) runs rx_logic through the stock OpenROAD flow
on sky130hd from scratch on the machine's eight cores: flow/config.mk, the SDC flow/rx_logic.sdc
and the flow's hooks flow/post_cts.tcl (the short branch, the tree's balance, the clk125 port's
buffer, then repair), flow/post_grt.tcl (antenna repair on the global routes), flow/fastroute.tcl
(routing layers and met1's share) and flow/corner_slack.tcl. Each cell has a site of space on
either side for its pins' access on met1, and repair sizes cells free of the library's footprints,
sizing loads down as well as drivers up. The global routes are repaired for antennas to 30 % under
the rule's ratio (`repair_antennas -ratio_margin 30`), so that few nets or none are left over it
after detailed routing, and the stock repair after detailed routing is kept for those (note
flow-route-time). The bench then times the routed layout at the slow corner (ss, 100 C, 1.60 V)
and the fast one (ff, -40 C, 1.95 V), each in a session of its own with a 5% derate, the extracted
parasitics and the project's SDC, and reads the router's violations.

Each port is timed from the clock of the circuit at its other end, as given in the next table. The
demux launches rxd on ck250 at the port, before the tree, and the host takes word and the APB port
on the clk125 that it receives from the clk125 port. The SDC therefore gives rxd an input delay on
ck250 with no reference pin, and word and the APB port delays on clk125_port, a generated clock on
the clk125 output port. The lane pins feed DACs on the die, which have no clock of their own, and
keep a quarter of the period from the mean arrival of clk125 at its registers.

| ports | clock | max / min delay (ns) |
|---|---|---|
| rxd | ck250 at the port | input 2.5 / 1.5 |
| word | clk125_port, hold moved to the edge where word changes | output 2.0 / 0.0 |
| psel, penable, pwrite, paddr, pwdata | clk125_port, setup over two cycles for all but penable | input 2.0 / 0.2 |
| prdata, pready, pslverr | clk125_port | output 2.0 / 0.0 |
| ctle_cal, ctle_code, th0_code .. th3_code, f0en .. f1val | clk125 at the mean arrival at its registers | output 2.0 / 0.0 |
| rst_n | none (asynchronous) | 4.0 / none |

With both corners in one session (the flow's own repairs) clk125_port would mix the corners'
latencies, so there the SDC counts the same budgets from clk125's arrival at the port
(-reference_pin), which holds at each corner (note flow-port-timing).

The tree builder stops at the clock gate. The tree runs from the ck250 port through the gate to the
clk125 flops, and through balancing buffers to the six gearbox flops that stay on ck250 (ph, the
three synchroniser stages, running and gate_open). post_cts.tcl then makes three changes to it.

1. It moves the byte path's 33 flops (rxd_taken, early, word and word_load) to a short branch, a
   clkbuf_8 on the ck250 port's net placed at their centre, and removes the tree buffers left
   without a load.
2. It adds clock buffers at the root of the ck250 branch until its mean arrival at the slow corner
   reaches clk125's, and stops while the gate's enable keeps 0.2 ns of setup.
3. It moves the clk125 port's buffer to the leaf of clk125's tree nearest to it, so that the clock
   leaves the port with the registers' clock at every corner. The tree builder had put the port two
   levels below the gate, ahead of the registers at the slow corner.

The bench's figures are given in the next table. The port rows are judged on the worse of the two
corners, and ck250's latency at the rxd capture flops is printed beside them.

| figure | slow | fast | row |
|---|---|---|---|
| worst setup slack, ns | +0.4136 | +1.5836 | flow_setup >= 0, met |
| worst hold slack, ns | +0.5942 | +0.1455 | flow_hold >= 0, met |
| route violations (DRC and antenna) | 0 | | flow_violations = 0, met |
| rxd setup slack, ns | +1.7632 | +1.5836 | flow_rxd_setup >= 0, met |
| rxd hold slack, ns | +0.7230 | +1.1523 | flow_rxd_hold >= 0, met |
| word setup slack, ns | +2.6924 | +2.2498 | flow_word_setup >= 0, met |
| word hold slack, ns | +2.2617 | +3.2694 | flow_word_hold >= 0, met |
| APB port setup slack, ns | +0.5401 | +2.9096 | flow_apb_setup >= 0, met |
| APB port hold slack, ns | +1.1191 | +0.2878 | flow_apb_hold >= 0, met |
| ck250 latency at the rxd capture flops, earliest to latest, ns | 1.0400 to 1.0413 | 0.4074 to 0.4087 | printed, no row |

The flow took 1051 s of wall time and 2825 CPU s in the release run, from 2 s to 1068 s into the
sign-off run, beside the lanes and the offset samples. An earlier layout, the clean-clone CI run of
commit fbb3d0f before the short branch and the port timing, gave 6,410 cells (61,486 um2) after
synthesis and 9,151 cells (73,731 um2, 48% of the core) after routing on a die of 156,867 um2
(notes flow-clock-gate, flow-seq-timeout, flow-setup-paths, flow-route-time). Notes flow-adder-cells, flow-apb-read,
flow-lms-level, flow-reset-removal, flow-clk125-crossing, flow-port-timing and flow-vote-remaining
give the failures behind the flow's scripts and the registers that it needed.

### 7.6 Verification

The benches of the logic and their results are given in the next table.

| command | bench | result |
|---|---|---|
| `make rtl-lint` | Verilator -Wall lint and Yosys synthesis, the library's clock gate read as a black box | clean with no waiver, no latch |
| `make rtl-test` (in `make check`) | tb_rx_gearbox: framing, bit order, the clock gate's pulses, the reset released at 0 to 3.5 ns after a ck250 edge in steps of 0.5 ns | 23 passed, 0 failed |
| `make logic-reset` | tb_rx_logic_reset: every register's reset value, no unknown output over about 1,000 cycles of PRBS7 on rxd, a reset in the middle of calibration, the release swept across a ck250 period at 16 points 0.25 ns apart | 60 passed, 0 failed |
| `make logic-units` | tb_rx_prbs7_chk: lock, inverted lock, reference, one error counted once, idle and stuck inputs, saturation, a slip at each of the 127 positions, bursts and random errors that keep the lock | 29 passed, 0 failed |
| `make logic-units` | tb_rx_logic_seq: the sequence on a behavioural quad, every failure cause, overrides, margin, counters, votes shorter than a word | 21 passed, 0 failed |
| `build/bin/logic_bench` (bench logic) | the Verilated logic around the link model, each case of tests/cases/logic, then the reset test | failures = 0 of cases = 15, with 9 passed and 6 listed misses |

The lines of rtl-lint and logic-units were run with the commands of those targets on the sources
of commit 101b50a, outside the sign-off run. The lines of rtl-test and logic-reset are those of
`make check` in the release run, and the last line is its bench logic. At each of its 16 release
points the reset test checks the first
clk125 edge, every register's reset value and that clk125 rises on every ck250 edge where ph
rises and on no other. A copy of the gearbox whose gate_open leaves reset a period late fails that
check at all 16 points (note logic-reset-sync). tb_rx_gearbox checks at each of its release points
that clk125 first rises on the fifth ck250 edge after the release, or the fourth when the release
is taken on an edge.

Note that the case "short votes still reach an error-free data mode" of tb_rx_logic_seq (2 matches
an update, no hold-off) passes on a wide eye only. Its levels end far from their targets, and in
one run that differed only in a few register reads it ended with 14 checker errors in 1,000
cycles. The dithered fine stage needs the hold-off, and its behaviour without one has not been
traced (note logic-lms-dither).

The logic bench runs from the project's root after `make tools`. Its 15 cases close the loops
around link models given in tests/cases/logic and need no analog corner. Most use a 250 mV
cursor, 40 mV h1, -15 mV h2, 5 mV h3 and a 2.5 mV step, and level_beyond and data_entry_settle
change the link. Every case but data_entry_settle applies a new code to the slicers at once. A
check listed in tests/cases/logic/listed_misses is printed as MISS with its reason and is
not counted, and a listed check that passes fails the bench. Six checks are listed.

The case data_entry_settle enters data mode on a small eye (120 mV cursor, 20 mV h1, -48 mV h2,
42 mV h3, about 30 mV half height at the trained thresholds) with each DAC settling by a single
pole of 7.6 ns, which takes a full-scale step to half an LSB in 52.7 ns, the DAC's settling at the
slowest crossed corner. It must count no error at the entry and over 100,000 UI after it (design
review L15). Note that the same case also counted no error on the logic before the settle count,
because there the two large code steps of the entry reach the pins in the first three clk125
cycles (note logic-data-settle). It shows the entry on a settling DAC, not that the old hold-off
failed.

The trained thresholds of the cases that reached data mode in the release run are given in the
next table, with the time from start to data mode.

| case | thresholds (mV) | target (mV) | tolerance (mV) | start to data (UI) |
|---|---|---|---|---|
| train_ok | 42.5, -40, 37.5, -47.5 | +-40 | 3.75 | 56,032 |
| mid_run | 42.5, -37.5, 42.5, -40 | +-40 | 3.75 | 56,640 |
| cal_far_end_sending | 42.5, -40, 37.5, -47.5 | +-40 | 3.75 | 56,032 |
| ctle_offset | 55, -27.5, 52.5, -30 | 50, -30 | 2 | 57,552 |
| bit_slip | 42.5, -40, 37.5, -47.5 | +-40 | 3.75 | 56,032 |
| short_burst | 42.5, -40, 37.5, -47.5 | +-40 | 3.75 | 56,032 |
| inverted | 42.5, -37.5, 37.5, -45 | +-40 | 3.75 | 55,424 |
| data_entry_settle | 22.5, -22.5, 20, -17.5 | +-20 | 3.75 | 56,032 |

The checker's own checks passed in every case that reached data mode in the release run. In
bit_slip a repeated bit and later a dropped bit each dropped the lock, which STATUS showed locked
again within 12 words with SLIPS counting each once (38 and 40 errors counted), and the error count stayed put
over the next 20,000 UI. In short_burst 32 inverted bits were counted as 32 errors in 21,088 bits
with the lock kept and SLIPS at 0, and in inverted the checker locked with STATUS[14] set and counted no error in
100,000 UI.

Every listed miss is a threshold, and each is given with its figure in
tests/cases/logic/listed_misses. In ctle_offset (design review R9) a "+" slicer trains off 50 mV by
whole codes, and a 2 mV window around a target that lies on a code passes that code alone. In a
probe over eight seeds outside the project's benches, 29 of 32 thresholds missed the 2 mV window at
10 mV of CTLE offset, by up to three codes (note logic-lms-dither). In train_ok,
cal_far_end_sending, bit_slip, short_burst and inverted slicer 3 trains beyond the 3.75 mV window
around -40 mV. The third reset stage and the rxd capture register start training ck250 periods
later in the PRBS7 pattern, and a move of the link alone gives such misses too, because the trained
level lands inside the zone of medians that h2 and h3 leave (notes logic-reset-sync,
logic-lms-dither). These five share the link and seed of train_ok, so they are one outcome of the
training and not five.

## 8 The link model (model/)

The link model is a bit-by-bit simulator of the receiver slice at 32 samples a UI (UI = 500 ps). It
builds one symbol response at the slicer input for each CTLE code from the channel's RLGC model and
the CTLE's ac at the corner, superposes it over the bits sent, and samples the result at each
half-rate clock edge with the four slicers, their select latches, noise and jitter. It runs alone in
build/bin/model_run, and one byte each 4 ns inside a wrapper around the Verilated logic
(model/logic/) in the lane, model and logic benches. The sources are in model/ with their headers
under model/include/luavel/model/, and the tests are in model/tests/.

### 8.1 Symbol response

The pad voltage per volt of transmitter EMF is taken from the channel, with the parameters read from
the header of channel/channel.spice (the same RLGC per unit length as the ngspice ladder), the
50 ohm source a side and the pad load that the block benches measure at the corner (design review
L7, note model-pad-load): half the termination's differential resistance R_t (term_rdiff_ohm, the
real part of the differential impedance at the pads at 1 MHz) in parallel with the capacitance a
side at the pads C_in (input_cap_ff, from the imaginary part at 1 GHz, the mean of CTLE codes 0
and 7, with the pads, rx_term, the CTLE's input and 8 fF of wire a side). R in parallel with C stays
within 0.8 % of the measured impedance up to 2 GHz.

    Z_pad(f) = (R_t / 2) || 1 / (j 2 pi f C_in)
    H_pad(f) = 2 v_ratio(ABCD_odd(f), 50 ohm, Z_pad(f))

The CTLE between the pad and the slicer is fitted to the ctle bench's ac at the corner, one fit for
each code c, with a DC gain K, one zero and two poles:

    H_c(f) = K (1 + j f / f_z) / ((1 + j f / f_p1) (1 + j f / f_p2))

The fit is a least-squares fit of the complex response from 1 MHz to 5 GHz. A linearised
(Sanathanan-Koerner) pass gives the start, and Levenberg-Marquardt on K and the logs of the three
corner frequencies refines it. Its error is the rms of |H_fit - H| over the rms of |H|.

A symbol is the transmitter held at +A = 400 mVd (800 mVppd into 100 ohm) for one UI, with 80 ps
edges (0 to 100 %), from 0 mVd before and after. Its response at the slicer input is

    h_c(t) = A IFFT[ H_pad(f) H_c(f) X(f) ]

where X(f) is the spectrum of the unit trapezoid, on a 512 ns window at UI/32. Time t = 0 is the
bit's start, the 50 % point of its leading edge. The response is cut where it stays under 1e-3 of
its peak, about 45 UI after the cursor at code 7 (note model-pulse-tail). The peak time t_peak, on
the 1/32 UI grid, sets the nominal sampling instant, as the lane places its clock by it. The cursor
and the post-cursors are

    a = h_c(t_peak),   h_n = h_c(t_peak + n UI)

and the data levels at the slicer are a + h1, a - h1, -a + h1 and -a - h1 plus the rest of the tail.

At each clock crossing the slicers' kickback moves the input at the quad's pins in proportion to
the input (note model-kickback). From a deck of the quad driven at +-150 and +-300 mV, the block
benches fit

    v_pins = v + kick_offset + kick_gain v

and the model takes the input at the pins for its decisions and for its eye and taps alike, in
data mode and in cal (design review L18).

The pad load and the kickback at each corner are given in the next table, from the model bench,
with the cursor at the pins at CTLE code 7 (the symbol response's cursor times 1 + kick_gain).

| corner | R_t (ohm) | C_in a side (fF) | kick_gain | cursor at the pins (mV) |
|---|---|---|---|---|
| tt | 101.6 | 295.4 | +0.0040 | 290.2 |
| ss | 120.6 | 313.9 | +0.0054 | 346.3 |
| ff | 85.3 | 276.3 | -0.0123 | 218.7 |

The fits and symbol responses for the typical block data in tests/cases/blocks_typ (the ctle bench's
ac at tt) are given in the next table, from the command of `make model-speed` (build/bin/model_run
on that folder and channel/channel.spice) on the sources of commit d01aeec, whose model ended the
channel in an ideal 50 ohm and 200 fF a side. The cursor is that of one symbol. A pulse from 0 to
800 mVd and back, as the lane's pulse runs and the channel check use, is twice these figures.

| code | fit error rms / max (%) | K | f_z (GHz) | f_p1 (GHz) | f_p2 (GHz) | t_peak (ps) | a (mV) | h1 (mV) | h2 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.14 / 0.64 | 0.818 | 1.153 | 2.187 | 6.434 | 3265.6 | 134.8 | 44.6 | 23.1 |
| 1 | 0.74 / 2.75 | 0.817 | 0.484 | 1.242 | 4.162 | 3250.0 | 162.4 | 29.2 | 17.5 |
| 2 | 0.53 / 2.00 | 0.817 | 0.327 | 0.996 | 3.516 | 3250.0 | 188.9 | 15.7 | 10.8 |
| 3 | 0.28 / 1.07 | 0.817 | 0.248 | 0.823 | 3.299 | 3250.0 | 213.3 | 5.9 | 3.4 |
| 4 | 0.10 / 0.42 | 0.818 | 0.200 | 0.698 | 3.205 | 3250.0 | 235.2 | -0.3 | -4.1 |
| 5 | 0.05 / 0.26 | 0.818 | 0.167 | 0.604 | 3.157 | 3250.0 | 254.7 | -3.5 | -11.4 |
| 6 | 0.12 / 0.53 | 0.818 | 0.144 | 0.533 | 3.129 | 3250.0 | 271.9 | -4.2 | -18.1 |
| 7 | 0.18 / 0.76 | 0.818 | 0.126 | 0.476 | 3.112 | 3250.0 | 287.2 | -3.1 | -23.9 |

### 8.2 Bit by bit

Bit k starts at k UI. Even bits are sampled by the phase-180 pair (A1+ and A1-, slicers 2 and 3) and
odd bits by the phase-0 pair (A0+ and A0-, slicers 0 and 1), which is the lane's wiring. The clock
edge of bit k lies at

    t_k = t_k0 + d_k + S sin(2 pi f_sj t_k0) + R_k,    t_k0 = k UI + t_s

where t_s is t_peak of the CTLE code in use (or an instant given to the model) plus a phase offset,
d_k = +delta/2 for phase 0 and -delta/2 for phase 180 with delta = DCD UI + clk_duty_err + clk_skew,
S and f_sj the sinusoidal jitter, and R_k a Gaussian of rms Rj UI drawn for each edge. A pulse whose
post-cursor exceeds its cursor needs its instant given (note model-peak-clock).

The slicer input at the edge is the superposition of the symbols a_j (+1, -1, or 0 while idle)

    u_k = V_os + sum_j a_j h_c(t_k - j UI),    v_k = u_k + kick_offset + kick_gain u_k

with h_c linear between its samples, V_os = ctle_offset_mv plus an extra offset that tests can set
(design review R9), and v_k the input at the quad's pins (section 8.1). In cal the CTLE's signal
path is replaced by its leak (design review R2), and the input pair's offset is not seen because
the tail currents bypass that pair:

    u_k = L sum_j a_j h_pad(t_k - j UI),    L = 10^(ctle_cal_leak_db / 20)

with h_pad the symbol response at the CTLE's input (H_c = 1), and v_k again taken at the pins.

Each DAC's output moves toward the code at its pin by a single pole of the block benches' time
constant tau_dac (dac_tau_ns), one UI at a time, and it starts settled at its code before the
first bit:

    c_i,k = code_i + (c_i,k-1 - code_i) exp(-UI / tau_dac)

Each slicer i of the phase decides

    d_i = [ v_k + n_c + n_i > c_i,k LSB + V_off,i ]

where n_c is the CTLE's output noise at the code (shared by the four slicers at one instant) and n_i
the slicer's own noise, both Gaussian and drawn for each bit from one seeded generator. The select
latch of the phase passes the "+" slicer when the selected decision of the bit before (the other
phase) was 1, and the "-" slicer otherwise. fNen = 1 makes it pass slicer fNval ? "+" : "-". The
selected decision is rxd, with rxd[0] the earliest bit of each byte.

The bit source is PRBS7 from the seed 0x7F (x^7 + x^6 + 1), idle (0 mVd), or a given sequence, once
or repeated. The block data can be swapped between two runs without losing the bits in flight, for
training at one corner's figures and running at another's (design review R8).

### 8.3 Eye and horizontal margin

For each bit with a whole history the model records the DFE-corrected slicer input

    e_k(phi) = v_k(phi) - th(true previous bit)

on 65 phases 1/32 UI apart across +-1 UI around the nominal instant, where th is the threshold of
the phase's "+" slicer after a 1 and of its "-" slicer after a 0. The histogram eye counts e over
the 32 phase bins of the UI at 1 mV levels. Its height is the worst 1 less the worst 0 at the
nominal instant. Its width is the span of phases around the nominal instant in which every bit is on
its correct side, each bit's crossings interpolated linearly between the grid points on either side
(note model-eye-width-envelope). The ISI-only figures use e without noise.

The bathtub comes from the same bits with noise and jitter. Bit k is decided correctly for the
phases between its left and right crossings L_k and R_k, found with its noise sample and shifted by
its clock edge's displacement J_k. For a sampling phase phi

    BER(phi) = P(L_k - J_k > phi) + P(R_k - J_k < phi)

Each side's tail is fitted on the Q scale, phi = mu + sigma Q^-1(BER) on the left and phi = mu -
sigma Q^-1(BER) on the right, by least squares over the order statistics with BER from 1e-3 down to
10 counts, and extrapolated to Q^-1(1e-12) = 7.034. An edge is never put outside the worst crossing
seen. The horizontal margin is

    hmargin = phi_R(1e-12) - phi_L(1e-12)

It is an estimate that holds only for the noise and jitter assumed, and a bit closed at its nominal
instant counts as an error at every phase (hmargin = 0). A fit needs 20 points between 10 counts and
1e-3, which takes about 30,000 bits. With fewer bits, or with neither noise nor Rj, hmargin is the
width seen, and model_run refuses a run with noise or Rj whose tails could not be fitted. The
closure terms printed beside it (design review R6) are the ISI-only width, the Rj term 2 x 7.03 x
Rj, the DCD, the clock's duty error and skew over the UI, and the noise through the eye's slope,
7.03 sigma_n (1/s_L + 1/s_R), with sigma_n the rms sum of the CTLE and slicer noise and s_L, s_R the
slopes of the ISI-only eye at its two ends.

The same run on the typical block data at code 7, with thresholds where training puts them (+-h1,
which is +-1 LSB there), is given in the next table.

| figure | value |
|---|---|
| bits (PRBS7) / errors | 999,984 / 0 |
| assumed Rj / DCD (UI) | 0.01 / 0.02 |
| assumed noise, CTLE and slicer (mV rms) | 1.58 |
| ISI-only eye height (mV) / width (UI) | 482.1 / 0.870 |
| histogram eye with noise, height (mV) / width (UI) | 470.7 / 0.858 |
| hmargin at an estimated 1e-12 (UI) | 0.705 |
| its ends from the pulse peak (UI) | -0.425 / +0.280 |
| fitted tail sigma, left / right (UI) | 0.0146 / 0.0149 |
| closure: Rj / DCD / clock / noise (UI) | 0.141 / 0.020 / 0.002 / 0.025 |

`make model-bathtub` draws the bathtub of the same run (build/model/bathtub_typ.png). The eye is not
centred on the pulse peak, and its centre lies about 0.07 UI before it.

### 8.4 Noise-free run and eye width

clean_run takes a given bit sequence and sampling instant, with neither noise nor jitter, and
returns each bit's slicer input at its clock edge, the threshold selected by its true previous bit,
the 65-point trace around the edge, the eye height (as luavel::eye_height computes it on the lane)
and the eye width at the selected threshold. The transmitter starts from 0 mVd, as on the lane, and
the height and width count the bits from a given first bit onward, so that the settling bits that
the lane leaves out are left out here too. The width is computed by eye_width from traces alone, and
the same function measures the transistor lane's waveform (traces_at resamples a waveform on
ngspice's time points onto the 1/32 UI grid around given instants).

### 8.5 Run time

`make model-speed` runs 1e6 UI of PRBS7 with noise and jitter and the eye collected on one core. The
run above took 3.8 CPU s (266,000 UI per CPU second), and three earlier runs took 3.5 to 4.6 CPU s
on this machine, which other jobs shared. Without the eye a bit costs two dot products of the
pulse's length. The eye keeps 16 bytes a bit for the bathtub.

`make logic-speed` runs the same link with the Verilated logic inside: the logic bench's typical
link is brought up, and then 1e6 UI in data mode take 0.40 CPU s (2.5 million UI per CPU second,
without the eye collected), with 0 checker errors at the entry to data mode and 0 in the run.

### 8.6 Block data

The model reads one corner's block data from a folder, as the block benches write it (run by the
lane and model benches into spec/BENCH/CORNER/blocks/): figures.txt, and ctle_c0.txt to ctle_c7.txt
with the wrdata of the ac of (vop - von) / (inp - inn) from 1 MHz to 10 GHz at 50 points a decade or
more. The figures and their use in the model are given in the next table.

| figure | source | use |
|---|---|---|
| lsb_mv | DAC op step over codes -16..+16 times the slicer's threshold gain from staircases at codes 0 and +16 | threshold step, code x LSB |
| slicer_offset_mv_0 .. _3 | midpoint of each slicer's up and down staircase trips at code 0 | each slicer's threshold offset |
| slicer_noise_mv | estimate from the input pair's gm | each slicer's noise n_i |
| ctle_noise_mv_c0 .. _c7 | .noise of rx_ctle with rx_term and the 50 ohm source | the CTLE's noise n_c at the code in use |
| ctle_offset_mv | op of rx_ctle, inputs quiet | V_os |
| ctle_cal_leak_db | rx_ctle in cal with 800 mVppd PRBS7 in | the leak L in cal |
| clk_duty_err_ps, clk_skew_ps | rx_clkbuf into its loads | added to the DCD in delta |
| clk_delay_ps | rx_clkbuf | the lane's bit placement |
| term_rdiff_ohm, input_cap_ff | ac of pads, rx_term and the CTLE's input at the pads | the pad load Z_pad |
| pad_cap_ff | ac of rx_pad alone at 13/21 vdd | read and checked, part of input_cap_ff |
| kick_gain, kick_offset_mv | the quad at +-150 and +-300 mV, 16 clock crossings | v_pins at the sampling instant, for the decisions and the eye |
| dac_tau_ns | rx_thdac stepped from code -64 to +64, loaded as in the dac bench, from the tail between 10 % and 1 % of the step left (4.19, 5.60 and 3.12 ns at tt, ss and ff) | each DAC's settling toward its pin code |
| vdd_v, temp_c, slicer_tdec_ps | header, forced slicers | read and checked, not used by the bit-by-bit run |

A missing, repeated, unknown or non-numeric figure, a figure outside its physical range, a ctle file
that is missing or garbled, or a sweep that does not cover 1 MHz to 10 GHz at 50 points a decade
stops the model with a message that names the file and the line. The typical set in
tests/cases/blocks_typ holds the ctle bench's ac at tt and hand-typed tt figures, with estimates
(stated in the file) where no bench made a figure when it was written. The schematic block benches
find no slicer or CTLE offset, because the quad and the CTLE carry no mismatch there.

### 8.7 What the model leaves out

The model leaves out the AC caps, whose 10 us constant moves the response by about 1e-4 of the
launch over the pulse. It leaves out the tail of the response under 1e-3 of its peak, which moves
the ISI-only eye height by 1.5 mV at code 7 (482.1 against 483.5 mV with the whole 512 ns response).
A new CTLE code takes effect at once, and the slicers' decision time and hysteresis are not
modelled. The DAC settles by one pole, with no slew. Thresholds in the eye follow the true previous
bit, while the decisions themselves follow the selected one, so the eye shows no error
propagation. The noise is white from one bit to the next.

## 9 Training and bring-up

The bring-up is run by the C driver (fw/luavel.c) through the logic's registers. The driver reads
and writes registers only, through a hook of three calls (read32, write32 and wait_us), and
reports every failure by name. Its steps are listed below.

1. Wait 8 ms for the pad common mode (section 2.1), check the ID register, and write the logic's
   three time-outs, each read back.
2. At each CTLE code, start the sequence (offset calibration with the CTLE in cal, lock, training)
   and poll STATUS until done, a failure cause or the driver's own 5 ms time-out.
3. In data mode, sweep the MARGIN register, which offsets every threshold, up and down from 0 until
   the checker counts errors over 20,000 bits. The open range is that code's checker margin.
4. Keep the open code whose smaller side of the margin, min(high, -low), is largest, bring the
   logic up again on it and leave it running. A tie goes to the lower CTLE code, which reaches the
   same margin with less peaking.

The driver reports a failed sequence by the logic's cause in STATUS, as given in the next table.

| STATUS cause | result (value) | name |
|---|---|---|
| 1 | LUAVEL_CAL_TIMEOUT (1) | cal time-out |
| 2 | LUAVEL_TRIM_RANGE_END (2) | trim at range end |
| 3 | LUAVEL_NO_TRANSITIONS (3) | no transitions |
| 4 | LUAVEL_LOCK_TIMEOUT (4) | lock time-out |
| 5 | LUAVEL_TRAIN_TIMEOUT (5) | train time-out |
| 6 | LUAVEL_LEVEL_RANGE_END (6) | level at range end |
| 0 or 7 to 15 | LUAVEL_UNKNOWN_CAUSE (7) | unknown cause |

The driver's own results are sequence time-out (8), bit count time-out (9), wrong ID (10), register
reads back wrong (11), no open CTLE code (12) and bad argument (13). A failed code is skipped in the
sweep, and any of the driver's own failures ends it. A margin count during which the checker drops
its lock (section 7.3) returns the errors counted so far, at least 1, because the offset is beyond
the eye.

The driver's tests (model/tests/test_driver.cpp, in `make check`) bring up the Verilated logic
through its register port (1 us is 250 ck250 periods) and reach each of the logic's six causes on a
real path: a calibration limit shorter than calibration, a slicer beyond the trim range, rxd forced
to 0 as the cal pin falls, an idle far end whose noise toggles the decisions, a training limit shorter
than training and levels beyond the DAC's full scale. Each test checks the result's value, its name
and the cause in STATUS. A register fake reports the causes that the logic does not define, checks
every result's value and name, and checks the ranking and the tie-break on lopsided margin scans in
both orders. The model has no pad common mode, so the 8 ms wait is counted but only its first 20 us
are simulated (note driver-ranking-and-causes).

The model and lane benches run the driver on the model at their corner, with the reset registers
and the block data of the corner, and take its code. Rj of 0.01 UI rms, DCD of 0.02 UI, the clock's
duty error and skew and the block data's noise are applied. The driver's checker margin at each
code is given in the next table as the width of the open range and its smaller side in DAC codes,
as the model bench prints them (driver_margin_codes_cN, driver_margin_side_cN), with the low ..
high range of the code it keeps. Every code trains at every corner.

| code | tt width / side | ss width / side | ff width / side |
|---|---|---|---|
| 0 | 48 / 22 | 58 / 26 | 41 / 20 |
| 1 | 74 / 35 | 101 / 50 | 58 / 27 |
| 2 | 104 / 51 | 136 / 68 | 82 / 40 |
| 3 | 131 / 65 | 167 / 82 | 104 / 50 |
| 4 | 151 / 74 | 195 / 96 | 124 / 61 |
| 5 | 160 / 80 | 205 / 100 | 139 / 69 |
| 6 | 167 / 83 (-84 .. +83, kept) | 213 / 106 | 149 / 73 |
| 7 | 166 / 82 | 216 / 107 (-109 .. +107, kept) | 156 / 78 (-78 .. +78, kept) |

The margin grows with the CTLE's gain, because the MARGIN register moves the thresholds and the DAC
step follows the CTLE's load and not its boost (note driver-vertical-choice). At tt code 6 has the
largest smaller side (83 codes against 82 at code 7), and at ss and ff code 7 has it. On the driver's code the lane has no error at any corner, and model and lane agree
within the rows' 20 % (section 3).

The model bench also scans every code with the logic's own bring-up (design review L1): the eye of
each code is collected over 200,000 UI with the tap trained, and again with both thresholds of each
phase at their mean (the tap off).

The symbol response at the slicer input for each code is given in the next table as cursor / h1 in
mV, from the same run (with the pad load of section 8.1 and before the kickback).

| code | tt | ss | ff |
|---|---|---|---|
| 0 | 136 / 45.3 | 180 / 62.7 | 110 / 38.4 |
| 1 | 164 / 29.8 | 214 / 46.9 | 127 / 28.7 |
| 2 | 190 / 16.2 | 244 / 35.6 | 145 / 18.7 |
| 3 | 215 / 6.4 | 270 / 26.8 | 163 / 9.4 |
| 4 | 237 / 0.3 | 293 / 24.4 | 180 / 2.2 |
| 5 | 256 / -2.7 | 313 / 25.0 | 195 / -3.1 |
| 6 | 274 / -3.4 | 330 / 27.6 | 209 / -6.4 |
| 7 | 289 / -2.2 | 344 / 31.6 | 221 / -8.1 |

The margin scan is given in the next table as the horizontal margin at an estimated 1e-12 in UI,
with the tap trained and with it off (design review L1), from the same run.

| code | tt, tap / off | ss, tap / off | ff, tap / off |
|---|---|---|---|
| 0 | 0.455 / 0.202 | 0.442 / 0.135 | 0.457 / 0.166 |
| 1 | 0.636 / 0.529 | 0.624 / 0.464 | 0.619 / 0.445 |
| 2 | 0.692 / 0.669 | 0.683 / 0.622 | 0.658 / 0.614 |
| 3 | 0.742 / 0.755 | 0.719 / 0.697 | 0.709 / 0.689 |
| 4 | 0.769 / 0.769 | 0.792 / 0.781 | 0.776 / 0.773 |
| 5 | 0.748 / 0.749 | 0.780 / 0.776 | 0.774 / 0.767 |
| 6 | 0.735 / 0.723 | 0.757 / 0.737 | 0.758 / 0.761 |
| 7 | 0.705 / 0.680 | 0.732 / 0.706 | 0.751 / 0.741 |

The tap widens the margin most at the low codes, where h1 is largest. From code 3 up the margins
with and without it differ by 0.035 UI or less, because the CTLE leaves h1 small against the cursor
there. At ss h1 stays near a tenth of the cursor from code 3 up, and the eye without the tap is
still wide enough for the margin to change little.

The driver's code, its bring-up and its 1e6-UI run are given in the next table. Its margin is the
row figure of section 3. Trims and levels are in DAC codes, and the levels are those of (1,1) and
(1,0) for the "+" slicers and of (0,1) and (0,0) for the "-" slicers.

| figure | tt | ss | ff |
|---|---|---|---|
| CTLE code (the driver's) | 6 | 7 | 7 |
| trims A0+ A0- A1+ A1- | 0 0 0 0 | -1 0 -1 0 | -1 1 -1 1 |
| levels A0+ | 96, -102 | 144, -120 | 88, -93 |
| levels A0- | 103, -94 | 125, -138 | 95, -84 |
| levels A1+ | 99, -99 | 145, -119 | 87, -91 |
| levels A1- | 102, -95 | 120, -141 | 93, -85 |
| thresholds A0+ A0- A1+ A1- | -3 4 0 3 | 11 -7 12 -11 | -4 6 -3 5 |
| largest trim + level at code 7 (codes, row model_levels_in_range, at most 200) | 110 | 147 | 96 |
| ISI-only eye height (mV) / width (UI) | 474.2 / 0.886 | 574.3 / 0.891 | 389.4 / 0.911 |
| histogram eye with noise, height (mV) / width (UI) | 468.6 / 0.880 | 569.1 / 0.885 | 384.6 / 0.904 |
| closures: Rj / DCD / clock / noise (UI) | 0.141 / 0.020 / 0.0090 / 0.0059 | 0.141 / 0.020 / 0.0065 / 0.0053 | 0.141 / 0.020 / 0.0049 / 0.0068 |
| checker errors / bits over 1e6 UI | 0 / 1,000,048 | 0 / 1,000,048 | 0 / 1,000,048 |
| CPU time of the model bench after its block benches (s) | 33 | 34 | 30 |

The bring-up finishes within the stretch row at every corner. The trims are 0 or +-1, because the
block benches see no mismatch (section 8.6). The thresholds follow h1 of the driver's code: about +-h1 at ss,
where h1 is 31.6 mV at code 7, and small at tt and ff, where h1 is a few mV and negative.

The four figures below were drawn by `build/bin/lane --plot-model` (the plot step of
`make plots-ss`) from the model bench at ss of the clean-clone CI run of f8f8371. Their titles carry the command
that `make plots-ss` runs. Figure 9.1 (doc/plots/model_training_ss.png) traces the four
slicer codes through the bring-up at the chosen code. Figure 9.2
(doc/plots/model_margin_scan_ss.png) is the margin scan. Figure 9.3 (doc/plots/model_eye_ss.png) is
the histogram eye of the DFE-corrected slicer input, and Figure 9.4 (doc/plots/model_bathtub_ss.png)
its bathtub with the fitted tails.

![training trace, ss](plots/model_training_ss.png)
![margin scan, ss](plots/model_margin_scan_ss.png)
![histogram eye, ss](plots/model_eye_ss.png)
![bathtub, ss](plots/model_bathtub_ss.png)

### 9.1 Temperature and retraining (design review R8)

The threshold codes are held in data mode. Their DAC step follows the CTLE's load resistor (+10 %
from -40 to 125 C), while the slicer's threshold gain falls with temperature and h1 of the chosen
CTLE code rises as the CTLE's bandwidth falls. The model was brought up by the driver on the block
data of one temperature, run on that of another with the codes held, and retrained, at tt, ss and
ff and at -40, 0, 27, 75 and 125 C (`make model-temperature`, on commit 8425abd with the program of
commit 3ae38a0; note review-r8 has every case). The two ends are given in the next table, with Rj
of 0.01 UI, DCD of 0.02 UI and the block data's noise over 1e6 UI a case. The drift is the larger
loss of the two sides of the driver's checker margin against a bring-up at the running temperature.

| process | trained (C) | run at (C) | thresholds | hmargin (UI) | eye height (mV) | drift (mV) | checker errors |
|---|---|---|---|---|---|---|---|
| tt | -40 | 125 | held | 0.706 | 424.9 | 24.7 | 0 |
| tt | -40 | 125 | retrained | 0.713 | 459.4 | | 0 |
| tt | 125 | -40 | held | 0.708 | 455.1 | 23.0 | 0 |
| tt | 125 | -40 | retrained | 0.700 | 499.4 | | 0 |
| ss | -40 | 125 | held | 0.718 | 508.5 | 39.3 | 0 |
| ss | -40 | 125 | retrained | 0.728 | 577.0 | | 0 |
| ss | 125 | -40 | held | 0.687 | 539.2 | 49.4 | 0 |
| ss | 125 | -40 | retrained | 0.690 | 616.3 | | 0 |
| ff | -40 | 125 | held | 0.755 | 332.0 | 9.9 | 0 |
| ff | -40 | 125 | retrained | 0.747 | 354.1 | | 0 |
| ff | 125 | -40 | held | 0.753 | 354.2 | 12.2 | 0 |
| ff | 125 | -40 | retrained | 0.753 | 379.8 | | 0 |

With the codes held over the whole range the checker counted no error and hmargin stayed above
0.68 UI, but at ss the margin lost up to 49 mV a side, more than the 34.5 mV that the vertical
budget leaves for drift after 15 mV of residual offset, 20 mV of overdrive and 7 sigma of noise.
Every step of 98 C or less kept the loss within it at every process. The driver must therefore be
run again (`luavel_sweep`, 3 to 5 ms of link time without data) after the die temperature has
changed by more than 98 C since its last bring-up. A bring-up at 27 C holds over the whole range.

## 10 Crossed corners

The rows are signed off at the three locked corners, where the slow transistors run hot at 1.71 V
with the kit's resistors and capacitors high, and the fast ones cold at 1.89 V with them low. The
supply and temperature ranges also allow slow and cold, fast and hot at 1.71 V, and resistors and
capacitors opposite to the transistors. Each block's shortest bench was run once at eight such
crossings, outside CI, with `make crossed`, which builds a scratch configuration from the committed
limits in build/crossed/. The crossing figures are from the schematics of commit ee642a4. The
offset, lane, model, dfe and pad benches were not run there, and no mismatch samples were taken.
Note crossed-corners gives every figure at every crossing and the CPU time of each bench (about 57
CPU minutes for the whole target).

The next table gives each row's worst figure at the locked corners (from the release run) and at
the crossings, with the crossing where it falls.

| row | limit | locked corners | crossings | where |
|---|---|---|---|---|
| return loss (dB) | >= 12 | 19.23 | 19.31 | ff, 1.71 V, 125 C, res/cap high |
| pad common mode settled (ms) | <= 8 | 7.05 | 7.20 | ff, 1.71 V, 125 C, res/cap high |
| CTLE peaking span (dB) | >= 6 | 7.03 (ss) | 6.77 | ss, 1.71 V, 125 C, res/cap low |
| CTLE codes in the span | >= 4 | 8 | 8 | every crossing |
| CTLE output in cal (mVppd) | <= 1 | 0.53 | 1.110 (missed) | ff, 1.71 V, 125 C, res/cap high |
| DAC step, low (mV) | >= 2.0 | 2.064 | 1.978 (missed) | ss, 1.71 V, -40 C, res/cap low |
| DAC step, high (mV) | <= 3.0 | 2.932 | 2.996 | ff, 1.71 V, 125 C, res/cap high |
| DAC range at +255 (mV) | >= 400 | 526.3 | 504.4 | ss, 1.71 V, -40 C, res/cap low |
| decision time (ps) | <= 440 | 435.6 (ss) | 352.3 * | ss, 1.71 V, -40 C |
| clock edge (ps) | <= 60 | 58.6 | 59.1 | ss, 1.71 V, 125 C, res/cap low |
| clock duty error (ps) | <= 10 | 5.33 | 4.67 | ss, 1.71 V, -40 C |
| demux setup (ps) | >= 50 | 332 | 288.5 | ss, 1.71 V, -40 C |
| demux hold (ps) | >= 50 | 79 | 77.7 | ff, 1.89 V, -40 C, res/cap high |
| demux errors in 64 bits | 0 | 0 | 0 | every crossing |

\* The crossings ran the slicer bench of commit ee642a4, whose thresholds came from ideal sources.
The bench in the tree takes them from rx_thdac and stops on a wrong decision at ss, 1.71 V, -40 C
with the resistors low, as it does at ff (pending crossing:slicer:bench).

Two rows are missed. The DAC's step falls to 1.978 mV with slow transistors at -40 C and the
resistors low. The bias fold's PMOS diode leaves its NMOS unit 54 mV above saturation there, so the
unit current is 2.3 % low, and the kit narrows or widens the poly resistors with the transistor
corner. The proposed fix (lvt PMOS in the fold mirror and wider, longer output legs) gives 2.014 to
2.994 mV over the locked and crossed corners in scratch operating points, and is not applied. The
CTLE's output in cal reaches 1.110 mVppd with fast transistors at 125 C and the resistors high,
because the neutralisers' best width moves from 29.8 um at ss to about 30.2 um there. With 30.0 um a
scratch cal transient gives 0.67 mVppd at most over eleven corners, and this too is not applied.
Three budgets of the plan are also missed at ff, 1.71 V, 125 C with the resistors high: the DAC
settles in 52.7 ns against 50 ns, and the CTLE's and the DAC's output common modes (1.031 and
0.984 V) fall under the 1.05 V floor. All of these stand on signoff/pending.

## 11 What is not met or not built

Every row and part that is not met or not built stands in signoff/pending with its reason, its best
figure and the run that made it, and CI prints that list. The groups are summarised below.

- Rows of the specification. Every row is met, the stretch rows included, and CI took 1738 s in the
  release run, inside its 30-minute aim (679 s on the faster machine of the CI run of f8f8371).
- The drawn quad. The StrongARM's pairs are side by side, not common-centroid
  (layout:strongarm_matching). With the clock drivers sized to the lane's loads (section 6.6) the
  stretch row on energy is met, 7.89 pJ/bit at ff (section 3).
- The logic. Six cases of the logic bench train one threshold outside its window and are listed
  misses (find:logic:lms_threshold_spread, section 7.6).
- Budgets of the plan. The CTLE's second pole, its code-7 peaking at ss, its code-0 peaking and its
  output common mode at ff, the clock buffer's power, the slicers' kickback and noise, the DAC's
  common mode at ss, the residual offset against the designed 5 mV, the logic's calibration time and
  cell count, and the lane's CPU time a bit.
- Findings in benches and the model. The CTLE's load in its benches against the final quad's input,
  the slicer bench's stop at tt and ff, its source against the CTLE's output impedance, the select
  latch's contamination delay at tt and ff, d's level after a late decision, the quad's hysteresis, its threshold gain on the DAC's output
  network and over temperature (section 9.1), the lane's time step at the clock crossing, the
  standalone block benches' ngspice settings, the slicer decks' clock edges, the decks that still
  load the clocks with the quad's estimated load, the lane's operating point at ff, which needs the
  clock buffer's stage-2 pair, and the block decks that the lane and model benches both run.
- Crossed corners. The two missed rows and the three budgets of section 10, and the slicer bench's
  stop at ss, 1.71 V, -40 C with the resistors low.

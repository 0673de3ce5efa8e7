# Lane: integration log (release 1)

Which blocks went into the lane and what broke, in order. Scratch runs are under build/lane/
(not committed); each line names the run.

## 1. Behavioural lane

All cells as stand-ins from benches/behavioural/ (B sources, ideal switches), the channel a
stand-in too (100 nF, a 1 ns LC ladder, two RC sections a side):
`build/bin/lane --stand-in all,luavel_channel,rx_slicer_bank` with a scratch tt header
(build/lane/bh). PRBS7, 296 bits compared, 0 errors, eye 336 mV at placeholder codes, 32 s.

- First try: the channel stand-in used ideal T lines; ngspice stopped at the first transmitter
  edge ("timestep too small ... node txp"). Replaced by an LC ladder; it ran. Stand-in only, the
  real channel is chgen's.

## 2. Transistor blocks swapped in

| step | real blocks | stand-ins left | run | result |
|---|---|---|---|---|
| pulse 1 | pad, term, ctle, clkbuf, div2, ldgen, retime, quad, demux4 | thdac, slicer_bank level, channel | build/lane/mix1, `--pulse` | ran; 30 ns in 230 s |
| pulse 2 | the same and the channel (channel/channel.spice) | thdac, slicer_bank level | build/lane/mix2, `--pulse` | CTLE code 4: cursor 244 mV at 3.24 ns after the bit's start, h1 -7.4 mV, residual ISI (h-1, h2..h12) 34 mV; ck0_in to ck0 at the quad 284 ps |

- rx_retime and rx_ldgen are cells of their own in analog/ but were not in signoff's netlist
  (neither listed nor included by a listed cell): the first `signoff sim signoff/luavel.toml lane
  --corner tt` stopped with "the netlist defines no subckt rx_retime". Fixed by listing both as
  leaf cells (signoff configuration and the interfaces page); the lane includes no analog/ file
  but rx_slicer_bank and itself.
- Device bypass halved the run time but moved the pulse (lane-runtime.md): not used.

## 3. CTLE code, thresholds and sampling phase

Pulse runs at tt, `build/bin/lane --pulse --ctle N` (transistor front end, clocks, quad and demux;
the DACs stand-ins since they do not load the CTLE; build/lane/pulse_cN). Cursor at the CTLE output
less the sum of the residual taps |h-1|, |h2| .. |h14| (h1 is the unrolled tap's):

| code | cursor mV | h1 mV | h2 mV | residual mV | cursor - residual mV |
|---|---|---|---|---|---|
| 0 | 136 | 45.0 | 23.4 | 78 | 58 |
| 1 | 165 | 29.4 | 17.3 | 67 | 99 |
| 2 | 193 | 14.5 | 10.4 | 53 | 140 |
| 3 | 218 | 4.6 | 2.5 | 38 | 180 |
| 4 | 244 | -7.4 | -8.0 | 34 (to h12, an earlier build of the blocks) | ~210 |
| 5 | 259 | -3.5 | -13.4 | 33 | 226 |
| 6 | 276 | -4.4 | -19.9 | 39 | 237 |
| 7 | 291 | -3.7 | -25.5 | 47 | 244 |

Code 7 is taken; its h1 of -3.7 mV is -1 LSB of 2.5 mV, so the "+" slicers get code -1 and the
"-" slicers +1, trims 0. Peak 3237 ps after the bit's start, ck0_in to ck0 at the quad 210 ps:
the transmitter's first bit is placed so that the quad's clock edges fall 3027 ps after a bit's
start. From code 3 up h1 is within 2 LSB: at tt this channel leaves the unrolled tap little to do
once the CTLE boosts; h2 and the long tail set the eye.

## 4. First whole transistor lane at tt

`signoff sim signoff/luavel.toml lane --corner tt` at 21:36, all blocks as transistors (the
blocks as they were then), CTLE code 7, thresholds -1/+1, trims 0: 65 min wall. The command
stopped on its own end-of-run check (lane-tstop-rounding.md); the waveform, measured with
`build/bin/lane --analyse` in build/lane/run1: 0 errors in 277 bits compared, eye 486 mV
(worst 1 +244.5 mV, worst 0 -241.1 mV over the selected threshold), mean pad differential
+2.1 mVd, 12.5 mW in all (CTLE 5.19, clock buffer 3.35, slicers 2.07, DACs 1.15, demux 0.33,
dividers and ld 0.25, termination 0.18), 6.26 pJ/bit. The sampling instant (the pulse's peak)
sits about 50 ps before the eye's centre in the folded eye.

## 5. The lane at tt through signoff

`signoff sim signoff/luavel.toml lane --corner tt`, 22:48 to 23:34 (45 min 46 s wall, one ngspice
thread), all blocks as transistors as they stood at 22:48, CTLE code 7, thresholds -1/+1 LSB,
trims 0:

| figure | value |
|---|---|
| errors / bits | 0 / 277 (PRBS7, 40 bits to settle first; 16-bit words from the gearbox) |
| eye_height_mv | 485.1 (worst 1 +241.4 mV, worst 0 -243.7 mV over the selected threshold) |
| mean_pad_mvd | +2.06 (two PRBS7 periods of compared bits) |
| power by block, mW | pad 0.00, term 0.18, ctle 5.19, clk 4.69, div 0.28, dac 1.16, slicer 2.30, demux 0.36: 14.16 |
| energy_pj_per_bit | 7.08 |

The eye plot doc/plots/eye_tt.png is drawn from this run's wrdata (the second line of
`make lane-tt`).

The unrolled tap at work: a debugging run at CTLE code 2, where h1 is 14.5 mV (6 LSB),
`build/bin/lane --ctle 2 --h1 6 --offset 3019` (build/lane/c2, same blocks, same hour): 0 errors
in 277 bits, eye 300.6 mV with the +-6 LSB thresholds against 275.9 mV with both at 0 (the same
samples measured without the tap). At code 7 the tap has about 2 mV to cancel and the two eyes
are 485.1 and 487.1 mV.

## 6. The lane as it lands (20 ps step ceiling, reltol 1e-3)

`signoff sim signoff/luavel.toml lane --corner tt`, 23:42 to 23:59 (16 min 39 s wall), the same
blocks and codes as section 5 with the deck's step and tolerance of lane-step-and-tolerance:
0 errors in 277 bits, eye_height_mv 478.2 (worst 1 +237.8, worst 0 -240.4 mV), mean_pad_mvd
+2.06, 14.18 mW (ctle 5.19, clk 4.71, slicer 2.30, dac 1.16, demux 0.36, div 0.28, term 0.18),
energy_pj_per_bit 7.09. Against section 5 (5 ps, reltol 1e-4): the eye 6.9 mV lower, the power
within 0.2%. doc/plots/eye_tt.png is redrawn from this run.

## 7. Run time

See lane-runtime.md.

## 5. Step and tolerance

From here the lane's deck runs with a 20 ps step ceiling and reltol 1e-3 after the header
(note lane-step-and-tolerance: the differences measured on a 20 ns copy, and the run time).

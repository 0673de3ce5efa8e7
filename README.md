# Luavel

Luavel is a 2 Gb/s NRZ receiver slice on SKY130 at 1.8 V: from the pad to a 16-bit word at 125 MHz.
It is clocked at half rate (two 1 GHz phases from the bench), has a loop-unrolled first DFE tap with
a per-slicer threshold DAC that carries each slicer's offset trim and its tap, and is configured by
firmware through registers. Circuits are hand-written SPICE run in ngspice on the kit's devices. The
logic is SystemVerilog, and the measurements, bench drivers and (later) the link model are C++.
The channel is the project's own model of a board trace and connector, and no compliance with a
standard is claimed.

This tree is **release 1**: the whole receiver lane at transistor level (schematic, no layout yet),
carrying PRBS7 from the bench transmitter through the channel and pads to 8-bit words at 250 MHz
and through the RTL gearbox to 16-bit words, at the typical corner. The logic beyond the gearbox,
the link model, the drawn slicer quad, the flow and the driver are later releases. Everything not
met or not built yet is listed in `signoff/pending`, which CI prints.

## Block diagram

```
 bench Tx (PRBS7, 800 mVppd, 50 ohm a side, 80 ps edges; 0 mVd before its first bit)
   |
 luavel_channel: 100 nF AC caps - 0.33 m coupled stripline (RLGC ladder, skin and dielectric loss)
   |             - 0.4 pF connector - 0.08 m - pads          (14.0 dB at 1 GHz, channel/)
 rx_pad x2 (ESD diodes, 200 fF)      bench CK0/CK180 1 GHz, 50 ohm      bench IREF 100 uA a block
   |                                   |
 rx_term (2 x 50 ohm res_high_po, vcm = 0.62 vdd, 4.3 pF)
   |                                 rx_clkbuf -> ck0 ck0b ck180 ck180b
 rx_ctle (degenerated pair, c[2:0] MIM boost, cal steering)  |
   |                                 rx_div2 -> rx_div2 -> ck500, ck250; rx_ldgen -> ld
 rx_slicer_bank = rx_slicer_quad (4 StrongARM: A0+ A0- on ck0, A1+ A1- on ck180, SR latches,
   |              two select latches closing the unrolled loop, force inputs)
   |              + 4 x rx_thdac (signed 9-bit, scale from a replica of the CTLE load)
 d0 -> rx_demux4 ;  d180 -> rx_retime (open while ck0 is high) -> rx_demux4   (both on ck0, one ld)
   |
 rxd[7:0] @ 250 MHz + ck250 -> rtl/rx_gearbox.sv -> word[15:0] @ 125 MHz
```

## Results

Every figure here comes from the transistor **schematics** (no layout is drawn yet) in the whole
sign-off run `signoff run signoff/luavel.toml` on a clean clone of commit 4ac8995 (CI's command),
at the locked corners tt (1.8 V, 27 C), ss (1.71 V, 125 C) and ff (1.89 V, -40 C). The lane
compares 277 bits a corner: a short transistor run proves no low error rate, and ngspice's devices
are silent in transient. The datasheet (doc/datasheet.md) has every block's figures.

| row (bench) | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| PRBS7 errors through channel and pads (lane) | 0 | 0 / 277 bits | 0 / 277 bits | 0 / 277 bits | met, hand-set codes (release 1) |
| vertical opening at the selected slicer (lane) | >= 80 mVppd at ss | 478 | 520 | 374 | met on the schematic |
| mean pad differential over the compared bits (lane, design review R3) | within +-10 mVd | 2.06 | 2.33 | 1.81 | met |
| energy per bit, block by block (lane, stretch) | <= 8 pJ/bit | 7.09 | 6.42 | 7.70 | met |
| differential return loss 50 MHz..1 GHz (rl) | >= 12 dB | 26.5 | 19.2 | 21.2 | met |
| residual offset after trim, 10 mismatch samples (offset) | <= 15 mV | 2.66 | 2.66 | 2.66 | met |
| offset before trim, worst (offset, reported) | - | 18.6 | 18.9 | 18.0 | reported |
| decision time, 20 mV past threshold (slicer) | <= 440 ps at ss | - | 351 | - | met on the schematic |
| CTLE peaking span / codes (ctle) | >= 6 dB, >= 4 at ss | 8.77 / 8 | 7.03 / 8 | 9.11 / 8 | met |
| CTLE in cal, output with 800 mVppd PRBS7 in (ctle, R2) | <= 1 mVppd | 0.52 | 0.23 | 0.41 | met |
| DAC step / range (dac, R1) | 2.0..3.0 mV / beyond +-400 mV | 2.46 / +-628 | 2.93 / +-748 | 2.06 / +-526 | met |
| demux least setup / hold of every capture, D = 440 and 200 ps (demux, R4, second review case 1) | >= 50 ps | 493 / 108 | 337 / 150 | 552 / 78 | met |
| pad common mode settled from discharged caps (cmstart, second review case 2) | <= 8 ms | 6.10 | 7.06 | 5.24 | met |
| horizontal margin at 1e-12; model against lane (model) | 0.3 UI; 20 % | | | | pending: release 2 |
| logic bench; flow slack and violations (logic, flow) | | | | | pending: releases 2 and 4 |

Eye at the selected slicer at tt: doc/plots/eye_tt.png, from `signoff sim signoff/luavel.toml lane
--corner tt` on the sources of commit 4ac8995 (the same 0 errors and 478 mV as the sign-off run).
Channel loss: doc/plots/channel_loss.png, from `make channel` (the channel is unchanged since
commit 6cc16a7).
What stays open, with reasons and best figures: `signoff/pending`.

## Set-up and the two commands

On a fresh machine of this kind (with ngspice, Icarus Verilog, `signoff` and the SKY130 kit under
`PDK_ROOT`), from the project's root:

    make setup lane-tt      # installs what is missing, builds, runs the transistor lane at tt
    make setup check        # installs what is missing, builds, runs the tests

`make check` is the test command: the gearbox's self-checking Icarus bench, then the C++
measurement tests, whose runner ends on a line `N passed, N failed`. `make setup` installs the
Debian packages the build uses (g++, make, doctest, FFTW3, gnuplot) and stops with an error if a
tool that comes with the machine is missing. Other targets: `make channel` regenerates and checks
the channel ladder and redraws its loss plot.

## Sign-off

The project needs the installed command `signoff` (see `signoff help`): it is the project's
sign-off, and the project writes no runner, parser or judge of its own for what it checks.
`signoff run signoff/luavel.toml` runs every bench at the locked corners (tt 1.8 V 27 C; ss 1.71 V
125 C; ff 1.89 V -40 C) and holds each figure to the specification's locked limits
(`signoff/luavel.limits.toml`, copied unchanged) and to the project's own rows in
`signoff/luavel.toml`. Its last line is the verdict: **only `SIGNOFF PASS` is signed off**.
`SIGNOFF OPEN` means that everything that failed stands on the pending list `signoff/pending`;
`SIGNOFF FAIL` means something failed that is not on it. While designing, one bench at one corner:
`signoff sim signoff/luavel.toml BENCH --corner tt`.

CI (`.ci/run`) installs what it uses, builds everything, runs `make check`, prints
`signoff/pending`, then runs `signoff run signoff/luavel.toml` whole and fails on FAIL or ERROR; it
prints each stage's time.

## Layout of the tree

| folder | what |
|---|---|
| analog/ | one block a file (hand-written SPICE subcircuits); rx_slicer_bank and rx_lane are levels above |
| channel/ | the generated channel ladder (generator: tools/bin/chgen.cpp) |
| benches/ | ngspice decks of the block benches; benches/behavioural/ holds stand-ins used only while closing the lane |
| rtl/, tb/ | the 8:16 gearbox and its self-checking bench |
| tools/ | C++: measurements (lib), bench drivers and post programs (bin), doctest tests (tests) |
| signoff/ | the locked limits, the configuration, the pending list |
| doc/ | datasheet, design review table, interfaces, notes of design failures, plots |
| tests/ | cases written here, fixtures from elsewhere, planted faults (patches) |

# Luavel

Luavel is a 2 Gb/s NRZ receiver slice on SKY130 at 1.8 V: from the pad to a 16-bit word at 125 MHz.
It is clocked at half rate (two 1 GHz phases from the bench), has a loop-unrolled first DFE tap with
a per-slicer threshold DAC that carries each slicer's offset trim and its tap, and is configured by
firmware through APB3 registers. Its logic calibrates the slicer offsets, locks a PRBS7 checker and
trains the unrolled tap by sign-sign LMS. Circuits are hand-written SPICE run in ngspice on the
kit's devices. The logic is SystemVerilog, and the link model, the measurements and the bench
drivers are C++. The channel is the project's own model of a board trace and connector, and no
compliance with a standard is claimed.

This tree is release 4, **the release** of the whole specification (commit 9d44c37), with one
change to a circuit after it: the select latch's AOI22 was resized so that a decision that follows
a late decision of the other phase also settles within 440 ps at ss (commit f8f8371, design review
L20). It holds the receiver at transistor level, the logic (rtl/) and the bit-by-bit link model
built around the Verilated logic (model/), with every bench at the three locked corners, and the
slicer quad drawn in Magic Tcl (layout/) and extracted. Every bench that uses the quad (the lane,
the slicer, offset and dfe benches and the block benches that feed the model) simulates its
extracted netlist (Magic's, each transistor's fingers merged into one instance), and the other
blocks stay schematic with estimated wire loads. The C bring-up driver (fw/) brings the Verilated
logic up on the model at each corner and chooses the CTLE code, and the transistor lane runs on the
codes that it leaves in the logic (CTLE code, trims and +-h1 levels). The model ends the channel in
the termination and pad load and applies the slicers' kickback, both measured by the block benches
at the corner. The logic runs on clk125, ck250 passed by the library's clock gate on a tree balanced
by hand, leaves reset through a synchroniser on ck250, and is placed and routed by the stock
OpenROAD flow (flow/) as the sign-off bench flow, closed at the slow and fast corners. Everything
not met or not built yet is listed in `signoff/pending`, which CI prints. The datasheet
(doc/datasheet.md) has every block's figures.

## Block diagram

```
 bench Tx (PRBS7, 800 mVppd, 50 ohm a side, 80 ps edges, 0 mVd before its first bit)
   |
 luavel_channel: 100 nF AC caps, 0.33 m coupled stripline (RLGC ladder, skin and dielectric loss),
   |             0.4 pF connector, 0.08 m to the pads    (14.0 dB at 1 GHz, channel/)
 rx_pad x2 (ESD diodes, bond pad)    bench CK0/CK180 1 GHz, 50 ohm      bench IREF 100 uA a block
   |                                   |
 rx_term (2 x 50 ohm res_high_po, vcm = 0.62 vdd, 4.3 pF)
   |                                 rx_clkbuf -> ck0 ck0b ck180 ck180b
 rx_ctle (degenerated pair, c[2:0] MIM boost, cal steering)  |
   |                                 rx_div2 -> rx_div2 -> ck500, ck250, rx_ldgen -> ld
 rx_slicer_bank = rx_slicer_quad, drawn (4 StrongARM: A0+ A0- on ck0, A1+ A1- on ck180, SR latches,
   |              two select latches closing the unrolled loop, force inputs)
   |              + 4 x rx_thdac (signed 9-bit, scale from a replica of the CTLE load)
 d0 -> rx_demux4,  d180 -> rx_retime (open while ck0 is high) -> rx_demux4   (both on ck0, one ld)
   |
 rxd[7:0] @ 250 MHz + ck250
   |
 rx_logic (rtl/): gearbox -> word[15:0] @ 125 MHz, PRBS7 checker, offset calibration, LMS,
   |              sequencer, APB3 registers
   +--> cal, c[2:0], four 9-bit threshold codes, force pins back to the lane
```

## Results

Every figure here comes from the clean-clone CI run of f8f8371: `.ci/run` on a clean clone of
commit f8f8371 with an empty HOME, which ended `SIGNOFF PASS` on both configurations. The corners are the locked tt (1.8 V, 27 C), ss
(1.71 V, 125 C) and ff (1.89 V, -40 C). The source column says where each figure comes from:
**extracted** (the drawn quad's extracted netlist with the other blocks as schematics),
**schematic** (transistor schematics with estimated wire loads) or **model** (the link model on
block data made at the same corner from the extracted quad). The lane runs on the codes that the C
driver left in the logic on the model at the same corner (CTLE code 7 at every corner) and
compares 261 bits a corner. A short transistor run proves no low error rate, and ngspice's devices
are silent in transient. The margin at 1e-12 is an estimate for the Rj, DCD and noise that the
model assumes.

| row (bench) | limit | tt | ss | ff | source | status |
|---|---|---|---|---|---|---|
| PRBS7 errors / bits, channel and pads, codes from the C driver on the model (lane) | 0 / >= 254 | 0 / 261 | 0 / 261 | 0 / 261 | extracted | met |
| vertical opening at the selected slicer, mVppd (lane) | >= 80 at ss | 473.7 | 540.9 | 377.6 | extracted | met |
| model against lane, eye height / width, % (lane) | <= 20 | 1.7 / 1.4 | 6.2 / 0.1 | 2.5 / 2.0 | model, extracted | met |
| decision time, 20 mV past threshold, ps (slicer) | <= 440 at ss | | 424.2 | | extracted | met |
| the same after a late decision of the other phase, ps (slicer, decision_time_chained) | <= 440 at ss | | 400.7 | | extracted | met |
| residual offset after trim, worst of 10 mismatch samples, mV (offset) | <= 15 | 7.48 | 6.73 | 6.23 | extracted | met |
| energy per bit, block by block, pJ/bit (lane, stretch) | <= 8 | 7.23 | 6.49 | 7.89 | extracted | met (stretch) |
| horizontal margin at an estimated 1e-12, UI (model) | >= 0.3 | 0.706 | 0.734 | 0.752 | model | met (estimate) |
| offset calibration and training, UI (model, stretch) | <= 100,000 | 58,736 | 55,808 | 56,640 | model | met (stretch) |
| differential return loss 50 MHz to 1 GHz, dB (rl) | >= 12 | 26.4 | 19.2 | 21.2 | schematic | met |
| CTLE peaking span, dB / codes (ctle) | >= 6 / >= 4 at ss | | 7.03 / 8 | | schematic | met |
| pad capacitance at 1 GHz and 0.9 V, fF (pad) | 180 to 220 | 200.1 | 217.3 | 182.8 | schematic | met |
| lane operating point: aids with no completed aid after them (lane_op_aids) | 0 | 0 | 0 | 0 | extracted | met |
| lane operating point less the block benches: pads / vcm / CTLE outputs / DAC outputs, mV (lane_op_pads, _vcm, _ctle, _dac) | +-2 | -0.0042721 / -0.0042722 / 0.0030177 / -0.0635863 | 0.0046561 / 0.0046368 / -0.0014149 / -0.0503502 | 1.23e-05 / 1.22e-05 / 0.0013181 / -0.0629653 | extracted | met |
| logic bench and reset test, failed / run cases (logic) | 0 / >= 3 | 0 / 15 | | | model (Verilated logic), Icarus | met, 6 listed misses (thresholds) |
| routed logic: worst setup slack at slow and fast / worst hold slack / route violations (flow) | >= 0 ns / >= 0 ns / 0 | 0.414 / 0.146 / 0 | | | stock OpenROAD flow, each corner timed alone | met |
| routed logic ports, worst of slow and fast, setup / hold slack, ns: rxd / word / APB (flow) | >= 0 | 1.584 / 0.723, 2.250 / 2.262, 0.540 / 0.288 | | | stock OpenROAD flow, each corner timed alone | met |

The C driver's checker margin at its code is -86 .. +84, -109 .. +107 and -79 .. +78 DAC codes at
tt, ss and ff (473, 566 and 383 mV). The flow's slacks are the worst over its slow corner (setup
+0.414 ns, hold +0.594 ns) and its fast one (setup +1.584 ns, hold +0.146 ns). The six listed
misses of the logic bench are thresholds trained just outside their windows (train_ok,
cal_far_end_sending, ctle_offset, bit_slip, short_burst and inverted). Every other row of the
project holds, dfe_errors included (0 errors with the +-h1 codes at every corner). The drawn quad's
own configuration (`signoff/rx_slicer_quad.toml`) shows DRC 0 with the kit's KLayout deck and
Magic's full rules, an LVS match, the decision time above on Magic's unmerged extraction and its
planted fault caught (datasheet, section 6.5).

The eye at the selected slicer at tt is doc/plots/eye_tt.png, the layout doc/plots/layout_quad.png,
and the model's eye, bathtub, training trace and margin scan at ss doc/plots/model_*_ss.png. These
eye and model plots are drawn from the lane at tt and the model bench at ss of that CI run
(`build/bin/lane --plot` and `--plot-model` on its folders), and the layout plot by `make
layout-png`. The channel's loss plot, doc/plots/channel_loss.png, comes from `make channel`. The
model trained at one temperature and run at another (design review R8, `make model-temperature`) is
in datasheet section 9.1: the driver must retrain after a step of more than 98 C. What stays open,
with reasons and best figures, is in `signoff/pending`.

## Set-up and the two commands

On a fresh machine of this kind (with ngspice, Icarus Verilog, Verilator, Yosys, Magic, `signoff`
and the SKY130 kit under `PDK_ROOT`), from the project's root:

    make setup lane-tt      # installs what is missing, builds, runs the transistor lane at tt
    make setup check        # installs what is missing, builds, runs the tests

`make setup` installs the Debian packages that the build uses (g++, make, doctest, FFTW3, gnuplot,
time) and stops with an error if a tool that comes with the machine is missing. `make lane-tt`
builds the tools, the Verilated logic and the drawn quad and its extracted netlist in parallel, runs
`signoff sim signoff/luavel.toml lane --corner tt` (block benches, the C driver on the model, the
lane's operating point, then the transistor lane on the driver's codes with the quad extracted,
about 20 minutes of one core) and draws the eye at the selected slicer into build/lane-tt/eye_tt.png
whenever the lane ran, printing that path. While it runs, the lines that the bench has added to its
own log are shown every 30 s, each line once (the driver's sweep of the CTLE codes, then the
simulated time of the transistor lane against the run's length). It fails only if a row of the lane
is missed, and it leaves the checkout as it was. `make check` is the test command: the gearbox's
self-checking Icarus bench, the logic's reset test in Icarus, then the C++ measurement, model and
driver tests, whose runner ends on a line `N passed, N failed`.

## Sign-off

The project needs the installed command `signoff` (see `signoff help`). It is the project's
sign-off, and the project writes no runner, parser or judge of its own for what it checks.
`signoff run signoff/luavel.toml` runs every bench at the locked corners and holds each figure to
the specification's locked limits (`signoff/luavel.limits.toml`, copied unchanged) and to the
project's own rows in `signoff/luavel.toml`. Its last line is the verdict, and **only `SIGNOFF PASS`
is signed off**. `SIGNOFF OPEN` means that everything that failed stands on the pending list
`signoff/pending`, and `SIGNOFF FAIL` means that something failed that is not on it. While
designing, one bench is run at one corner: `signoff sim signoff/luavel.toml BENCH --corner tt`.

CI (`.ci/run`) installs what it uses, builds everything (the drawn quad too), runs `make check`,
prints `signoff/pending`, then runs `signoff run` whole on both configurations in signoff/ side by
side and fails on FAIL or ERROR of either. `signoff/rx_slicer_quad.toml` (kind analog) holds the
drawn quad alone: DRC with the kit's KLayout deck and Magic's full rules, LVS, extraction, the
decision times at ss on the extracted quad (rows decision_time and decision_time_chained), and the
layout's planted fault. CI prints each stage's time, the flow bench's own time and the CPU time of
the whole run. In the release run of 9d44c37 (`.ci/run` on a clean clone of 9d44c37, then `signoff
run ... --release` on both configurations in the same clone) both configurations ended `SIGNOFF
PASS` with the four planted faults caught.
CI took 1738 s on the 8 cores of that machine (198.6 CPU minutes: build 57 s, tests 28 s, sign-off
1653 s), inside its 30-minute aim. The flow started 2 s into the sign-off run and ended 1068 s in,
the lanes ended by 1536 s, and the faults ran from 1538 to 1652 s. A second clean-clone run, of
7a48815 (the same code with the documents of this release), ended `SIGNOFF PASS` on both
configurations in 1875 s (207.2 CPU minutes), 75 s over the aim: its flow took 1214 s beside the
lanes, which ended 1669 s in, so CI sits at its aim rather than under it with room
(budget:ci:time in `signoff/pending`). The lanes and the flow ask for
nice -10, above the block benches. The two `--release` runs, each whole in the same clone, ended
with these last lines (every one of the 61 figures of luavel.toml equal to the CI run's):

    SIGNOFF PASS luavel: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS rx_slicer_quad: 6 passed; not applicable: lef, rebuilt, goals

The clean-clone CI run of f8f8371 (the resized AOI22, named under Results) ended with the same two
lines in 679 s (68.1 CPU minutes: build 24 s, tests 12 s, sign-off 643 s), on a machine about four
times faster than the release run's: the flow took 408 s and the lanes ended 337 s into the
sign-off run. No `--release` run was made of it. A second clean-clone run, of 97833c3 (a deck
comment and documents after f8f8371), gave the same 206 row values of luavel.toml in 819 s (80.8 CPU
minutes). There the slicer bench started 312 s into the sign-off run, once the lanes, the flow and
the offset samples held the cores, and ended last, at 717 s, against 461 s for the lanes.

## Other targets

The other make targets are listed below. None of them is part of CI.

| target | what it does |
|---|---|
| `make layout` | draws the slicer quad in Magic in batch into build/layout/rx_slicer_quad.gds (CI builds it) |
| `make extracted` | extracts that GDS with `signoff extract` and merges each transistor's fingers into one instance, build/layout/rx_slicer_quad.sim.spice, the netlist that luavel.toml's benches simulate (CI builds it) |
| `make flow` | runs rx_logic through the stock OpenROAD flow on sky130hd (flow/) from scratch in build/flow/orfs and prints its worst setup and hold slack, each port group's setup and hold slack and route violations, as the bench flow does inside the sign-off run |
| `make layout-png` | draws doc/plots/layout_quad.png from that GDS with KLayout |
| `make eye-plot RUN=FOLDER` | redraws the datasheet's doc/plots/eye_tt.png from a lane run's folder; the plot's title names that run and its commit |
| `make model-temperature` | design review R8: block data at -40, 0, 27, 75 and 125 C at each process from a scratch configuration in build/temperature/, then the model brought up by the C driver at one temperature and run at the others with its codes held, and retrained (about 40 CPU minutes; tables in build/temperature/PROCESS.md) |
| `make plots-ss` | runs `signoff sim signoff/luavel.toml model --corner ss` and draws the model's eye, bathtub, training trace and margin scan into doc/plots/ |
| `make crossed` | each block's shortest bench once at eight crossed corners, from a scratch configuration in build/crossed/ (about 57 CPU minutes) |
| `make logic-speed` | the same link model with the Verilated logic inside, on the logic bench's typical link: 1e6 UI in data mode and its UI per CPU second |
| `make model-speed` | 1e6 UI of PRBS7 with noise and jitter on the typical block data (tests/cases/blocks_typ), no logic, and its UI per CPU second |
| `make model-bathtub` | the bathtub of the same run as build/model/bathtub_typ.png |
| `make rtl-lint` | Verilator lint of rx_logic and a Yosys synthesis (the library's clock gate read as a black box) that fails on a latch and prints the cell and flip-flop counts |
| `make logic-reset` | the logic's reset test in Icarus (every register's reset value, no unknown output) |
| `make logic-units` | the checker's bench and the whole sequence on a behavioural slicer quad in Icarus (about 2 minutes) |
| `make channel` | regenerates channel/channel.spice, checks its pulse against the RLGC(f) model and redraws doc/plots/channel_loss.png |

The logic bench around the link model runs as `build/bin/logic_bench` from the project's root after
`make tools`, and as the bench logic of the sign-off run.

## Layout of the tree

The folders are described in the next table.

| folder | what |
|---|---|
| analog/ | one block a file (hand-written SPICE subcircuits); rx_slicer_bank and rx_lane are levels above |
| layout/ | the slicer quad in Magic Tcl (one script a cell, draw.tcl's few drawing procedures) and the layout plot's generator |
| channel/ | the generated channel ladder (generator: tools/bin/chgen.cpp) and its loss plot script |
| benches/ | ngspice decks of the block benches; benches/behavioural/ holds stand-ins used only while debugging the lane |
| rtl/ | the logic: rx_logic and its modules, the gearbox included |
| tb/ | the logic's Icarus benches, the lane's word bench and the logic bench around the model (logic_bench.cpp) |
| model/ | the link model (C++), its tests, and the wrapper around the Verilated logic (model/logic/) |
| tools/ | C++: measurements (lib), bench drivers and post programs (bin, the lane bench included), doctest tests (tests) |
| signoff/ | the locked limits, the two configurations (luavel.toml of kind models, rx_slicer_quad.toml of kind analog for the drawn quad), the pending list |
| doc/ | datasheet, design review table, interfaces, notes of design failures, plots |
| fw/ | the C bring-up driver (luavel.h, luavel.c) over a register hook; its tests on the model are in model/tests/test_driver.cpp |
| flow/ | the logic's OpenROAD flow on sky130hd: config.mk, the SDC and the flow's Tcl hooks (`make flow`) |
| tests/ | cases written here (the logic bench's cases, the typical block data) and planted faults (patches) |

# Crossed corners: two rows missed outside the locked corners

The locked corners put ss transistors with 125 C, 1.71 V and the kit's resistors and capacitors
high, and ff transistors with -40 C, 1.89 V and low. The supply and temperature ranges and the
kit's independent res and cap corners also allow the other pairings. Each block's shortest bench
was run once, outside CI, at the eight crossings in the table below. The offset bench (being
rewritten) and the lane, model, dfe and pad benches were not run.

| crossing | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | -40 | high |
| ff_hot | ff | 1.71 | 125 | low |
| tt_res_low | tt | 1.8 | 27 | low |
| tt_res_high | tt | 1.8 | 27 | high |
| ss_passive_low | ss | 1.71 | 125 | low |
| ff_passive_high | ff | 1.89 | -40 | high |
| ss_cold_passive_low | ss | 1.71 | -40 | low |
| ff_hot_passive_high | ff | 1.71 | 125 | high |

## How it was run

`make crossed` writes build/crossed/crossed.toml and a copy of the locked limits whose corners
are the crossings and whose rows carry no corner list (build/bin/crossed, from tools/bin/crossed.cpp), then runs each bench
with `signoff sim build/crossed/crossed.toml BENCH -j 2`. The first six crossings came from
`make crossed`. The last two were added to the generator afterwards and run with the same
configuration as `signoff sim build/crossed/crossed.toml BENCH -j 2 --corner
ss_cold_passive_low,ff_hot_passive_high`. Blocks, benches and post programs are those of commit
ee642a4. The slicer bench in the working tree was being rewritten during these runs, so the
slicer figures come from copies of the committed deck and slicer_post (`git show
ee642a4:benches/slicer.sp`), run at all eight crossings with `signoff sim` on a copy of the
configuration whose slicer bench points at them. They equal those of the first `make crossed`.

The CPU time of each bench (user seconds, two ngspice runs at a time on a machine shared with
other runs, load 6 to 17) is given in the next table.

| bench | six crossings | two crossings | a crossing |
|---|---|---|---|
| rl | 5.8 | 2.8 | 1 |
| cmstart | 6.2 | 2.4 | 1 |
| ctle | 43.3 | 14.0 | 7 |
| dac | 170.8 | 59.4 | 29 |
| clkbuf | 142.7 | 55.4 | 25 |
| slicer (committed deck, all eight) | 824.5 | | 103 |
| demux | 1603.0 | 508.0 | 264 |

A whole `make crossed` at eight crossings therefore costs about 57 CPU minutes.

## Results

The figures of every row at each crossing are listed below. Two rows are missed (marked). The
clock, slicer and demux paths hold no kit resistor or capacitor (their wire loads are plain
capacitors), so their figures depend on the transistors, supply and temperature only.

| row | limit | ss_cold | ff_hot | tt_res_low | tt_res_high | ss_passive_low | ff_passive_high | ss_cold_passive_low | ff_hot_passive_high |
|---|---|---|---|---|---|---|---|---|---|
| return_loss (dB) | >= 12 | 22.10 | 24.44 | 22.01 | 21.12 | 23.76 | 22.35 | 20.84 | 19.31 |
| cm_settle (ms) | <= 8 | 6.66 | 5.47 | 5.25 | 6.91 | 5.36 | 6.90 | 5.06 | 7.20 |
| ctle_span (dB) | >= 6 | 8.90 | 7.53 | 8.45 | 8.80 | 6.77 | 9.49 | 8.37 | 7.60 |
| ctle_codes | >= 4 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| ctle_cal (mVpp) | <= 1 | 0.533 | 0.420 | 0.389 | 0.741 | 0.148 | 0.869 | 0.369 | **1.110** |
| dac lsb_mv | 2.0 .. 3.0 | 2.640 | 2.245 | 2.099 | 2.802 | 2.197 | 2.755 | **1.978** | 2.996 |
| dac range_pos_mv | >= 400 | 673.3 | 572.5 | 535.3 | 714.5 | 560.3 | 702.4 | 504.4 | 763.8 |
| dac range_neg_mv | <= -400 | -675.9 | -574.7 | -537.5 | -717.4 | -562.5 | -705.2 | -506.4 | -767.0 |
| dac_monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| decision_time (ps) | <= 440 | 352.3 | 268.9 | 279.9 | 279.9 | 351.1 | 210.9 | 352.3 | 268.9 |
| clk_edge (ps) | <= 60 | 56.78 | 52.46 | 48.09 | 48.09 | 59.12 | 37.41 | 56.78 | 52.46 |
| clk_duty (ps) | <= 10 | 4.67 | 1.88 | 0.98 | 0.98 | 3.08 | 3.08 | 4.67 | 1.88 |
| clk_skew (ps) | <= 10 | 0.05 | 0.04 | 0.05 | 0.05 | 0.09 | 0.10 | 0.05 | 0.04 |
| div1_ratio | 1.98 .. 2.02 | 1.9934 | 1.9949 | 1.9948 | 1.9948 | 1.9935 | 1.9954 | 1.9934 | 1.9949 |
| div2_ratio | 3.96 .. 4.04 | 4 | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| demux_setup (ps) | >= 50 | 288.5 | 544.8 | 493.2 | 493.2 | 336.5 | 552.0 | 288.5 | 544.8 |
| demux_hold (ps) | >= 50 | 153.6 | 93.2 | 108.3 | 108.3 | 149.8 | 77.7 | 153.6 | 93.2 |
| demux_errors / bits | 0 / >= 64 | 0 / 64 | 0 / 64 | 0 / 64 | 0 / 64 | 0 / 64 | 0 / 64 | 0 / 64 | 0 / 64 |

Several met rows are worse at a crossing than at any locked corner (the datasheet's tt, ss and ff
figures). The CTLE span falls to 6.77 dB at ss_passive_low (7.03 at ss), because the low resistor
corner lowers Rs and with it the boost 1 + gm Rs/2. Demux setup falls to 288.5 ps at ss cold (337 at ss), and the
clock duty error rises to 4.67 ps there (3.08). The decision time is 352.3 ps at ss cold (351.1 at
ss), return loss 19.31 dB and cm_settle 7.20 ms at ff_hot_passive_high (19.22 dB and 7.06 ms at ss).
The DAC's top step, 2.996 mV at ff_hot_passive_high, meets the 3.0 mV limit by 0.004 mV.

Three budgets of the plan are also missed at ff_hot_passive_high, none of them a row. The DAC
settles in 52.7 ns against 50 ns (Ro is 15.4 kohm there, with the MIM caps high). The CTLE's output
common mode is 1.031 V and the DAC's 0.984 V, under the 1.05 V floor of the window (vdd - I R at
1.71 V with R at its highest). The CTLE's output pole is 1.75 GHz (1.79 at ss).

## dac_lsb_low: 1.978 mV at ss_cold_passive_low

**Cause.** The step is 2 Iu Ro. Operating points of rx_thdac at code +255 (scratch decks under
build/crossed/scratch/dac, with the headers of the crossed runs; their step equals the bench's
lsb_mv to 0.001 mV) split it into its two factors, as the next table shows.

| corner | Iu (nA) | Ro (kohm) | nb1 (V) | step (mV) |
|---|---|---|---|---|
| tt | 97.05 | 12.685 | 0.460 | 2.462 |
| ss | 96.52 | 15.192 | 0.467 | 2.932 |
| ff | 97.39 | 10.596 | 0.493 | 2.064 |
| ss_cold, ss_cold_passive_low | 94.81 | 13.925, 10.432 | 0.293 | 2.640, 1.978 |
| ff_hot_passive_high | 97.08 | 15.430 | 0.489 | 2.996 |

Two effects add up at ss_cold_passive_low. First, Iu is 2.3% low at ss and -40 C. The PMOS diode
Xp0 has a threshold of 1.17 V there (0.92 V at ss and 125 C), so nb1, the drain of the fold's unit
Xmd, falls to 0.293 V against Xmd's VDSAT of 0.239 V. Xmd passes 3.06 uA where its 32-unit
diode Xmr gives 3.15 uA a unit, and the PMOS mirror loses another 0.9% to its VSD difference.
Second, the kit ties the poly resistors' width to the transistor corner (sw_polycd): ss
widens the 1.41 um resistor and ff narrows it, so Ro at ss_cold_passive_low is 1.5% under the
locked ff's, and at ff_hot_passive_high 1.6% over the locked ss's. What is left, the res_high_po
sheet corner (-14.8% / +13.8%) and its temperature coefficient (0.970 at -40 C, 1.060 at 125 C),
is what the step follows by design (design review R1, R8). That alone spans a ratio of about
1.46, of the 1.5 that 2.5 mV +-20% allows.

**Proposed fix (rx_thdac, not applied here).** Make Xp0, Xp1 and Xp2 sky130_fd_pr__pfet_01v8_lvt
at the same sizes. nb1 then stays at 0.73 V or more and Iu lies within 98.1 .. 99.6 nA at all
eleven corners. Also make Xrp and Xrn 2.82 um wide and 106.8 um long, which halves the share of
the poly width and re-centres the step. The same operating points then give a step from 2.014 mV
(ss_cold_passive_low) to 2.994 mV (ff_hot_passive_high) over the locked and crossed corners.
The margin at the top stays at 0.2%. The dac bench was not run on this change: range, settling
(the wider resistor doubles its own capacitance), common mode and the lvt pair's mismatch still
need its runs.

## ctle_cal: 1.110 mVpp at ff_hot_passive_high

**Cause.** In cal the main pair is off and its gate-to-output coupling is cancelled by the
half-width neutralisers Xnp and Xnn. The cancellation holds only near one width, and that width
moves with the corner. A scratch copy of the bench's cal transient (build/crossed/scratch/ctle,
the same circuit with the crossed headers) reproduces the bench within 0.01 mVpp. There, the
output's projection on the input's slope gives the residue's sign. It is under-cancelled at
every corner but ss. The null lies near 29.8 um at ss, 30.1 um at tt and 30.2 um at ff with the
resistors high. The residue also scales with the load resistance, so it is largest at ff with
the resistors high and 125 C. At that corner the cal output common mode (1.053 V) sits 6 mV
under the input's, and the main device's intrinsic gate-drain capacitance is 0.54 fF against
0.03 fF at tt. The bench's input is also 868 mVpp there, because the termination is high.

**Proposed fix (rx_ctle, not applied here).** Make the neutralisers 30.0 um wide in place of
29.8 um. The scratch cal transient then gives the residues in the table below, 0.67 mVpp at most.
The ac runs of the ctle bench (peaking, pole) were not repeated with this width.

| corner | 29.8 um | 30.0 um | 30.1 um | 30.4 um |
|---|---|---|---|---|
| tt | 0.522 | 0.144 | 0.156 | 0.677 |
| ss | 0.223 | 0.665 | 0.886 | 1.548 |
| ff | | 0.095 | | |
| ss_cold | | 0.162 | | |
| ff_hot | | 0.079 | | |
| tt_res_low | | 0.113 | | |
| tt_res_high | | 0.312 | | |
| ss_passive_low | | 0.327 | | |
| ff_passive_high | 0.870 | 0.457 | 0.250 | 0.423 |
| ss_cold_passive_low | | 0.135 | | |
| ff_hot_passive_high | 1.116 | 0.579 | 0.317 | 0.564 |

## The slicer bench being rewritten stops at ss_cold_passive_low

A rewrite of the slicer bench, not committed at ee642a4, takes its input from rx_ctle and its
thresholds from rx_thdac. It meets decision_time at tt (266.1 ps) and ss
cold (367.1 ps), and at ff_hot_passive_high (301.3 ps). At ss_cold_passive_low its post program
stops with "wrong decision: phase 0, edge at 13.071 ns: input -120.9 mV, threshold -103.2 mV,
decided 1". The run was `signoff sim` on a copy of that deck and its slicer_post, with the crossed
limits plus tt. In that run d0 stays high through the edge and the next one, while the pin is
15 to 17 mV below the "-" slicer's threshold at the edge. The pin is then still settling from
-300 mV, 290 ps after its step. With the CTLE's output at 1.22 V common mode (resistors low) and
the DAC's step at 1.98 mV (code 51 for 100 mV), the real sources differ most from the committed
bench's ideal ones. The committed bench meets the row at the same corner (352.3 ps). The cause
is not found yet, and the case must be resolved before the rewritten bench lands.

## Not run

The offset bench, the lane, the model, and the dfe and pad benches were not run at any crossing.
Mismatch samples were not run. Supply at 1.89 V with ss, and 1.71 V with ff at -40 C, were not
run. The two missed rows, the DAC's settling and the slicer case are listed in signoff/pending.

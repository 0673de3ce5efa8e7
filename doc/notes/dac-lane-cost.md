# rx_thdac: the DAC's code path cost the lane half its equations

**What failed.** The whole transistor lane (one ngspice thread) costs about an hour a corner,
against a CI that aims at 30 minutes with three corners side by side. The four rx_thdac made up
half of the lane's circuit equations (11335 with them, 5644 with stand-ins; see lane-runtime).
One DAC of the first release had 248 FET instances flattened: 8 in the bias, 156 in the
4-to-15 thermometer decoder (rx_thdac_dec: 18 input inverters, 4 partial-thermometer gates,
15 output gates, 15 output inverters) and 84 in 21 steering cells of 4 (sink, cascode, two
switches). A count that leaves out the cells' cascodes gives 227. The decoder's inputs do not
change in data mode, but ngspice still evaluates every device at every time point, and each
kit FET brings its internal nodes.

**Cause.** The segmentation (fifteen 32-unit thermometer cells, five binary cells) was chosen
for DNL alone, with no cost on the simulated device count.

**Fix (release 1).** Two thermometer bits instead of four, and no input buffers for the binary
bits:
- u8 = !code8 and u7 = code7 drive three 128-unit cells as t1 = u8 | u7, t2 = u8,
  t3 = u8 & u7: one inverter, a NOR2 and a NAND2 with an inverter each (14 FETs);
- the seven lower bits drive binary cells of 64 .. 1 units, each switch pair from its pin (on)
  and one inverter of it (onb) (14 FETs);
- the fixed unit on vthp is a sink and its cascode with no switch (2 FETs);
- every cell's unit sinks stay one m-multiplied device.

One DAC now has 78 FETs flattened: bias 8, code path 28, cells 10 x 4 = 40, fixed unit 2
(counted over the netlist's hierarchy, scratch build/dac2/count_fets.py). The lane loses
4 x 170 = 680 FET instances. The sub-blocks rx_thdac_dec and rx_thdac_aoi21 are gone.

**Design failure on the way: units of 0.5/8 were too small for 128-unit carries.** The first
cut kept the unit sink at W/L = 0.5/8 (4 um2). The six mismatch runs at tt (the tt deck with
the kit's mismatch on, seeds 1..6, the same as in dac-lsb-mismatch; scratch build/dac2/mc*.sp)
were monotonic, but dnl_max_lsb reached 0.21 .. 1.28 and the most negative step -0.91 LSB
(seed 1, a 128-unit carry): one more bad unit and the transfer goes backwards. Cause: the
kit's Vt mismatch on a 0.5 um wide unit is 3.36 mV*um / sqrt(WL) times a narrow-width factor
of 1.46 (2.5 mV at 0.5/8), and at gm/I near 12 /V that is about 3% of a unit's current or more;
a carry of 128 units against 127 has sqrt(255) times that, against sqrt(63) times it for the
first release's 32-unit steps. Fix: units of 0.5/16 (8 um2, moderate inversion at gm/I near
9 /V, about 1.6% a unit), in the cells (parameter lu of rx_thdac_cell), the unit diode and the
fixed unit. The unit array grows from 2.1e3 to 4.1e3 um2 a DAC. Same six seeds on the block as
it stands (scratch build/dac2/final/mc1..6.sp, each the tt deck of `signoff sim
signoff/luavel.toml dac --corner tt` with MC_MM_SWITCH = 1 and seed 1..6):

| seed | lsb_mv | dnl_max_lsb | most negative step | inl_max_lsb | zero_mv | monotonic |
|---|---|---|---|---|---|---|
| 1 | 2.437 | 0.725 | -0.439 | 0.617 | +0.95 | 1 |
| 2 | 2.486 | 0.340 | -0.034 | 0.225 | +0.07 | 1 |
| 3 | 2.477 | 0.260 | -0.205 | 0.403 | -1.67 | 1 |
| 4 | 2.424 | 0.425 | -0.031 | 0.370 | -0.36 | 1 |
| 5 | 2.498 | 0.147 | -0.052 | 0.174 | +2.56 | 1 |
| 6 | 2.431 | 0.553 | -0.335 | 0.391 | -0.02 | 1 |

Against the first release (dnl_max_lsb 0.36 .. 0.64, inl_max_lsb 0.44 .. 0.86): about the same
DNL, with the worst steps now at the 64- and 128-unit carries, a lower INL, and the LSB's
spread unchanged (it is the bias fold's, see dac-lsb-mismatch). settle_ns 27.5 .. 28.9.

**Figures of the block as it stands** (`cd /work/main && signoff sim signoff/luavel.toml dac
--corner tt|ss|ff`, schematic; all five rows met at each corner):

| figure | tt | ss | ff |
|---|---|---|---|
| lsb_mv (2.0 .. 3.0) | 2.462 | 2.932 | 2.064 |
| range_pos_mv / range_neg_mv | 627.8 / -630.3 | 747.7 / -750.7 | 526.3 / -528.4 |
| dnl_max_lsb / inl_max_lsb | 0.069 / 0.069 | 0.057 / 0.087 | 0.084 / 0.078 |
| monotonic | 1 | 1 | 1 |
| out_cm_v | 1.203 | 1.000 | 1.389 |
| p_uw (idd_ua) | 290 (161.0) | 274 (160.4) | 305 (161.5) |
| settle_ns | 27.5 | 39.1 | 21.7 |

The first release read 2.463 / 2.935 / 2.064 mV and settled in 29.4 / 40.3 / 20.1 ns. The dac
bench itself now takes about 21 s of one core at tt (about 70 s before).

**Effect on the lane.** A copy of the 20 ns lane deck at tt with the new rx_thdac in place of the
old one (scratch build/dac2/speed/lane.sp, `rusage all` added; the machine shared with other
runs): 7595 circuit equations instead of about 11300, 4725 time points, 193 s of analysis
(matrix load 130 s, factor 34 s, solve 14 s), 234 s in all against 427 s for the same deck with
the old DAC (its time record beside it, on the same shared machine).

**Open.** The ports and the levels are unchanged. The code pins now each carry one minimum
switch gate besides the inverter (code7 a NOR2 and a NAND2 input instead), a few fF more than
before; the logic's flops drive them. The layout of the unit array, when drawn, must keep the
128-unit cells common-centroid with the binary cells: the mismatch runs above model random
mismatch only, not gradients.

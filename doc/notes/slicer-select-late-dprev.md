# Select latch: a 20 mV bit after a late 20 mV bit missed 440 ps at ss

**What failed.** The slicer bench gave the other phase's previous bit 150 mVd, so the select had
switched long before the timed decision arrived. With a run of bits each 20 mV past the threshold
that the bit before selects, and the clocks from rx_clkbuf as in the lane, the quad as released
gave 516.2 ps at ss: a phase-0 bit 21.1 mV past its threshold after a phase-180 bit of -20.8 mV
that had itself settled at 479.5 ps (row decision_time_chained, `signoff sim signoff/luavel.toml
slicer --corner ss` on 2846884). The lone cases gave 421.7 ps in the same run.

**Cause.** A decision that comes late in its half cycle leaves d 0.2 to 0.5 V short of its rail
when the clock falls. d is a heavy node (the clocked inverters' 20 um of drains and, through the
data devices next to d, their stack nodes), and only the keeper then drives it, so d creeps
towards the rail over the next half cycle. The other phase's AOI22 had 1 um of NMOS and 2 um of
PMOS on dprev. From that level it moved selb slowly, and for up to 100 ps both
enables were partly on, so the two slicers of the phase fought over d. Each late decision made
the next one later.

**Fix.** The AOI22's devices on dprev are 1.5 um (NMOS) and 2.5 um (PMOS). The cell keeps its
footprint, and the quad's DRC and LVS pass (`signoff run signoff/rx_slicer_quad.toml`, SIGNOFF
PASS). The slicer bench on the commit that resized them gives 424.2 ps for the lone cases and
400.7 ps after a late decision, with a contamination delay of 104.2 ps (280.8 ps on the old bench,
whose selects never changed late: a select that moves after the edge first passes the other
slicer's held decision).
The dfe bench still counts 0 errors with the tap at tt, ss and ff.

Table 1 gives the hand runs. Each is the bench's deck to 34 ns on an edited copy of the extracted
quad, run by plain ngspice without signoff's .spiceinit, and so differs from signoff's
figures by up to 8 ps. The second pair of columns uses the codes that the driver leaves at ss
(11, -7, 12, -11, trips near +31, -22, +31, -32 mV) in place of the bench's +-100 mV. The bench
sets its levels from the mean of the two "+" and of the two "-" thresholds, so with these unequal
codes some cases lie only 14 to 15 mV past their own threshold, and those give the worst figures
of these columns.

Table 1. Worst settled decision at ss (ps), lone cases and cases after a late decision

| select latch (dprev NMOS / PMOS, keeper) | lone, +-100 mV | after late, +-100 mV | lone, driver codes | after late, driver codes |
|---|---|---|---|---|
| as released (1 / 2 um, 0.42 um L 0.3) | 422.0 | 508.7 | 431.3 | 473.8 |
| keeper 1 um PMOS, 0.7 um NMOS, L 0.15 | 425.7 | 539.1 | | |
| 1 / 2 um, keeper 2 um L 0.15 (a 12 ns run) | d at 1.53 V 100 ps and 1.65 V 500 ps after the clock fell | | | |
| 2 / 4 um | 429.6 | 384.4 | 439.1 | 387.6 |
| 2 / 4 um and the 1 um keeper | 433.5 | 391.6 | | |
| 2 / 3 um | 426.8 | 377.4 | 436.3 | 380.1 |
| 2 / 3 um and a 0.7 um keeper | 427.6 | 378.8 | | |
| 1.5 / 2.5 um | 424.4 | 399.1 | 433.8 | 403.1 |
| 1.5 / 2 um | 423.1 | 405.3 | 432.4 | 425.6 |
| 2 / 4 um, dprev through an inverter of the other phase | 426.4 | 460.4 | | |
| 2 / 3 um drawn, enables next to d and data next to the rails | 446.2 | 414.1 | 456.0 | 396.6 |
| 1.5 / 2.5 um drawn, sel latched in place of d (clocked inverters with keepers for gpb and gmb) | 426.9 | 471.1 | 433.7 | 478.5 |

A stronger keeper does not restore d in time. With 2 um d still stood at 1.65 V when the next
edge came, because across the last few hundred millivolts the pull-up is a resistor into
d's load, and it added load on d. Taking dprev from an inverter on the other phase's d freed d of
the loop's load but added a stage to the loop. Enables next to d cost 20 ps on every decision.
Latching sel in place of d, so that the selected slicer's held decision drives d through the low
phase, brought d to 1.69 V before the next edge, but after a late decision the slicer selected
before then pulled d the wrong way until about 450 ps after the edge. Each um on dprev costs the
other phase's d about 2.5 ps. With the driver's codes 1.5 / 2 um left 14 ps after a late
decision. 1.5 / 2.5 um leaves 37 ps there and costs the lone cases 2.5 ps against the quad as
released (1.4 ps against 1.5 / 2 um).

The quad drawn with 1.5 / 2.5 um, with the driver's codes in the same hand run, gives
433.9 ps for the lone cases and 404.2 ps after a late decision. The bench's source is 350 ohm and
80 fF a side, where rx_ctle at code 7 at ss shows 316 ohm and 129 fF. With those, the drawn quad
gives 431.5 / 399.3 ps on the bench's codes and 440.7 / 403.5 ps on the driver's, the 440.7 ps
being a case 14.4 mV past its threshold. The quad as released gives 438.1 / 472.2 ps there, on
the driver's codes (pending find:slicer:bench_source).

d itself is still left short of its rail after a late decision (pending find:slicer:late_d_swing).

The bench costs 3.7 CPU minutes at ss on the machine of the CI run of f8f8371, where it took 1.35
before: rx_clkbuf and the lane's dividers and demux now load the clocks and d, and the run is
94.9 ns long instead of 83.4.

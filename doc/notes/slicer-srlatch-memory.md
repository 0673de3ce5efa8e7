# Slicer: the SR latch's pull-ups held the last decision

**What failed.** On the drawn quad of release 3 the offset bench's residual reached 18.30 mV at ff
(sample 7, limit 15) and the dfe bench counted 2 errors at ss. In that ff sample the search left
slicer 2 at code 0 with 18.3 mV of raw offset: from code 4 down, every compare decided 0. The
block benches' staircase at code 0 showed why. Each slicer's upward and downward trips were 13 to
15 mV apart at ff and 6 to 8 mV at tt, so a compare near the trip returned whatever the slicer had
decided last.

**Where the memory sat.** The staircase deck of the block benches (slicer_offset.sp, +-12 mV in
1 mV steps, one decision a step, written by the lane's block benches) was rerun by hand on edited
copies of the merged extracted netlist. Table 1 gives the width between the two trips of the four
slicers. The tt runs of the first group drove the thresholds from stiff sources so that the DAC's
network could be ruled out; that base gave 8, 7, 9 and 9 mV.

Table 1. Hysteresis of slicers 0 to 3 (mV, upward trip less downward trip)

| copy of the netlist | tt | ff | decision time at ss (ps) |
|---|---|---|---|
| drawn quad of release 3 | 6, 6, 8, 8 | 13, 13, 15, 15 | 437.5 |
| thresholds from stiff sources (tt) | 8, 7, 9, 9 | | |
| an equalising 1 um PMOS between xn and xp | 8, 7, 8, 9 | | |
| reset switches on xn and xp doubled | 9, 9, 11, 10 | | |
| 2 fF from xn to qb and from xp to q | 6, 6, 8, 7 | 9, 9, 11, 11 | |
| pull-ups of q and qb driven through an inverter from s and r | 3, 3, 5, 4 | 1, 1, 3, 3 | 547.0 |
| pull-ups halved to 1.5 um | 5, 5, 7, 7 | 6, 6, 8, 8 | 527.1 |
| pull-ups as NMOS followers on s and r | 3, 2, 4, 4 | 1, 1, 2, 3 | 688.8 |
| pull-ups high-Vt, 3 um | 2, 1, 4, 3 | 0, 0, 2, 2 | 458.3 |
| pull-ups high-Vt, 4 um | | | 440.4 |
| pull-ups high-Vt, 5 um | 2, 2, 4, 3 | 4, 4, 6, 6 | 434.1 |
| pull-ups high-Vt, 6 um | 2, 2, 4, 3 | 1, 2, 3, 4 | 436.3 |

The decision times are the slicer bench's deck at ss rerun on the same copies, with the quad's
neighbours taken from an earlier run folder (437.5 ps there against 438.3 ps in signoff's own run of
the same quad). The reset of xn and xp was not the cause: 30 ps before the next edge the two sides
still differed by 3.7 mV, but equalising them moved no trip.

**Cause.** The SR latch pulls q up through a PMOS whose gate is the comparator's xn (and qb through
one on xp). With a standard-Vt device that PMOS turns on while xn and xp are still falling together,
and its gate load then depends on the stored state: when its drain already sits at vdd it is a
plain capacitor, and when its drain is low it starts to pull up and feeds the rise back into the
gate. The side that would change the stored decision was slowed, so the last decision was favoured.

**Fix.** XPq and XPqb are high-Vt PMOS of 5 um (sky130_fd_pr__pfet_01v8_hvt), which turn on later in
the regeneration, and the extra width keeps the qb edge as fast as before. The SR latch's PMOS row is
2 um taller (cell 8.7 x 12.7 um) and the quad 53.6 um tall (2587.1 um2). On the new drawn quad the
staircase gives 1, 1, 3 and 2 mV at tt, 4, 4, 5 and 6 mV at ff, and 2, 1, 4 and 4 mV at ss (3, 3,
5 and 5 before). With the select latch still as in release 3 and the working tree otherwise as
committed later, `signoff sim signoff/luavel.toml slicer --corner ss` gave 438.3 ps and the offset
bench (`offset --corner C`, each corner alone) 16.76 / 14.28 / 13.45 mV at tt / ss / ff: ff was met,
and tt got worse, because the memory had pulled each upward trip towards the CTLE's negative cal
offsets (note offset-ctle-cal-offset, where the CTLE's dummy pair is enlarged for it). The dfe bench
still counted 2 errors at ss (note slicer-select-speed).

With those two changes as well, the clean-clone CI run of f5fea3c gives a worst residual of 7.44 /
7.30 / 5.55 mV at tt / ss / ff, and the block benches' staircase at ff (2 mV steps) finds the outer
slicers' trips at +1 and -1 mV and the inner ones' at -3 and -7 mV and at -3 and -5 mV.

## The inner slicers' offset

Each phase's inner slicer (1 and 3) sat about 3 mV below its outer one at ff, which had been
listed as a finding with no cause. The same staircase on copies with parts of the wiring removed placed it:

- without any wiring capacitance all four slicers trip alike (midpoints -0.5 mV at ff);
- with only the capacitors that touch xn and xp the difference stays, and with only those of p, q
  and the tail, or of the SR latch's nets, it goes;
- removing the capacitors between nets of different slicers moves it by under 1 mV.

The cause is the capacitance of xn and xp to the rails. On the outer slicers xn carries 0.24 fF more
to vss and vdd than xp, and on the inner ones xp carries 0.10 fF more than xn (0.28 and 0.14 fF on
the quad with the taller SR latches); at about 10 mV a fF at ff this is the difference. Adding the missing part on the lighter side of each slicer put all
four within 1 mV of each other (midpoints -4.5 to -3.5 mV at ff). It is an offset like any other,
which the trim takes out, and the drawn wiring is left as it is.

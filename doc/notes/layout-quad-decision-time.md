# Decision time of the extracted quad

The first drawn quad (StrongARMs in one row; SR latches and select latches side by side in a row
above it) passed DRC and LVS at once, but the slicer bench at ss on its extracted netlist
(`signoff sim signoff/luavel.toml slicer --corner ss`) measured 539.5 ps on its first case and then
stopped on a wrong decision at 7.086 ns: the select latch was still passing the previous cycle's
decision at the edge. The row's limit is 440 ps. The same bench on the schematic, which had just lost
its estimated wire loads, gave 373.5 ps (`--schematic`).

## Where the time went

The bench's deck was rerun by hand on edited copies of the extracted netlist, 16 ns of it, with the
StrongARM's p, q, xn and xp, both SR latch outputs of phase 0 and d0 written out. Table 1 gives the
worst settled decision of the first four phase-0 and phase-180 cases.

Table 1. Decision time at ss on edited copies of the first extracted quad

| copy of the extracted netlist | worst (ps) |
|---|---|
| as extracted | 554 |
| the kickback dummies' lumped diffusion area set to their own | 554 |
| wiring capacitance of the StrongARMs' nets removed | 469 |
| wiring capacitance of the SR and select latches' nets removed | 450 |
| only ab0..ab3, d0 and d180 wiring removed | 479 |
| only the SR latches' inner nets' wiring removed | 509 |
| only the select latches' inner nets' wiring removed | 519 |
| clock wiring removed | 522 |
| tail 1.5 times wider | 489 |
| NMOS latch pair 1.5 times wider | wrong decision |
| SR latch input inverters 2 times wider | 588 |
| SR and select latch drivers 1.6 times wider | 573 |
| drivers 1.6 times wider and every wiring capacitance halved | 445 |

The extracted wiring was far above the schematic's estimates: p and q 14 fF each (1 fF estimated),
xn and xp 12 to 13 fF (2 fF), the tail 16.5 fF, ck0 29.6 fF (8 fF), d0 15 fF (6 fF), each ab net
9 fF (4 fF). Wider latch drivers only load the stage before them. The tail's current and shorter
wires are what buy time.

Magic's extraction gives one kickback dummy of each side the diffusion area of the whole p (or q)
node (11.6 um2 and 88 um of perimeter) because its source and drain are the same net, so the node's
diffusion is counted twice. That costs no measurable time here (second row of Table 1).

## Second floorplan

The tail went from 16 to 24 um, the StrongARM was redrawn in four rows with shared-diffusion
fingers (p and q wiring 14 to 8.5 fF, tail 16.4 to 11.7 fF, xn and xp 8.2 to 6.6 fF), and the quad
was re-floorplanned in three rows: each SR latch directly above its StrongARM and turned so that the
two share the vdd rail, and the two select latches above, facing each other across the centre gap
with their loop and clock pads on the gap side. In the quad, d0 fell from 15.1 to 11.1 fF, ab0
from 9.0 to 7.8 fF and xn0 from 11.9 to 9.1 fF. The slicer bench at ss then measured 506.7 ps
(`signoff sim signoff/luavel.toml slicer --corner ss`), every decision right.

Table 2 gives the same hand runs on edited copies of this second extraction.

Table 2. Decision time at ss on edited copies of the second extracted quad

| copy of the extracted netlist | worst (ps) |
|---|---|
| as extracted | 509 |
| tail 32 um | 479 |
| every wiring capacitance halved | 432 |
| clock wiring removed | 502 |
| the input pair's two kickback dummies removed | 478 |
| the same and tail 32 um | 467 |
| all four kickback dummies removed | 431 |
| all four removed and tail 32 um | 421 |

The kickback dummies (gate on an input or threshold, drain and source on p or q) add their
junctions and overlaps to p and q, and turn on as p and q fall below the input's common mode.
They had taken the input kickback from 23 to about 14 mVd (note slicer-kickback). The kick that
they cancel at the thresholds is common mode once p and q have both fallen, and the input's kick
settles through the CTLE's output long before the other phase samples. A wider tail buys little
more, because it slows the clock edge.

## Fix

The four kickback dummies are removed from rx_sa_strongarm and from its layout.

## Third round

Without the dummies the quad measured 437.6 ps at ss. The rows were then redrawn for the inner and
outer slicers' offsets (note layout-quad), which put it at 440.07 ps, and the tail went to 32 um:
an edited copy of the netlist gave about -17 ps on the worst phase-0 case, and input pairs at
L = 0.25 about -7 ps more (not taken). The StrongARM was then redrawn with every transistor one
call of the kit's generator: as eight common-centroid units it measured 453 to 458 ps, and as
mirror-symmetric devices of four fingers, with the p/q couplings to xn and xp balanced by a second
pair of jogs, 438.32 ps with a trip offset of -0.1 mV (`signoff sim signoff/luavel.toml slicer
--corner ss` on a scratch copy of the configuration, note layout-strongarm). That is the cell
drawn now.

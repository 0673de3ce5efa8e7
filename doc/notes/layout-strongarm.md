# rx_sa_strongarm layout: DRC, LVS and extraction findings

The cell is 10.6 um wide and 17.5 um high. It is drawn in four shared-diffusion rows, mirror-symmetric
about the centre line, from the vss rail up: the tail (16 fingers of 1.5 um), the input row, the
NMOS latch and the PMOS row with the resets. The input row holds M1 M1a M2a M2 | M2 M2a M1a M1 in
one diffusion with the tail contacts shared, and each drain contact is split by its kickback
dummy (K2 inn and K1 inp on the left, K1a thn and K2a thp on the right), so that the kickback
devices need no row of their own. Dummy poly lines sit at both ends of the input row. The input
gates run up in poly to four m1 tracks above the row. The latch gates continue from the NMOS latch
into the PMOS row (M3 with M5, M4 with M6), and the reset gates join a ck poly bar above the PMOS
row. The fingers are painted from plain layers by procedures in the cell's own file, because the
kit's generator is placed by draw::fet with one finger only.

## Wiring capacitance

The first drawing, in ten columns of single fingers at a 1.2 um pitch, carried p and q on m3 lines
from the input row to the resets at the top of a 21.8 um cell, with m2 tracks for the tail and
for each row. On the extracted quad this wiring cost about 65 ps of decision time at ss. In the
redraw the rows follow the order in which the nets join them, so that the tail, p, q, xn and xp
go straight up from one row to the next. Table 1 compares the wiring capacitance extracted by
signoff (the tail device grew from 16 um to 24 um at the same time).

Table 1. Extracted wiring capacitance (fF)

| net | ten columns, 16 um tail | shared rows, 24 um tail |
|---|---|---|
| p | 14.10 | 8.52 |
| q | 13.88 | 8.50 |
| xn | 8.18 | 6.77 |
| xp | 8.19 | 6.48 |
| tail | 16.35 | 11.73 |
| ck | 8.29 | 7.24 |
| inp | 3.78 | 3.09 |
| inn | 3.79 | 2.61 |
| thp | 3.38 | 3.31 |
| thn | 3.86 | 3.19 |

The aim of half the first values was not reached on any net. What remains is mostly in the
devices' own contact columns: the tail's columns face vss columns 0.21 um apart across each of the
16 gates (5.4 fF tail to vss), the p and q drain columns face tail columns across the input gates
(2.2 fF each), and M3 and M4 put p beside xn and q beside xp (1.4 fF each). About 1.5 fF of p and
of q sits in the reset drain columns and the jog up to them.

Experiments on the extracted cell found these steps:

- Running the p and q m2 lines over the NMOS latch's source columns added 0.5 fF on each. The m2
  lines now stop at the bottom of the latch and start again at its top.
- The p and q halves are joined by m2 links over the bottom of the input row. The q link spans the
  same width as the p link, and p's link runs above q's. With p's link below, p carried 0.45 fF
  more than q, since its contacts are the outer ones.
- xn's drains are the outer ones in both latch rows, where they see more open field than xp's.
  With equal links xn carried 0.6 fF more than xp. xp's m2 link runs out to 4.2 um from the
  centre (xn's to 3.57 um), and xp's channel line reaches towards the centre, which leaves 0.3 fF.

## Failures met in the redraw

- Off-grid coordinates. A 0.555 um contact pitch and a 0.435 um tail pitch put gate edges on
  2.5 nm, and Magic's rounding left poly 0.145 um wide and contacts 0.165 um wide. All pitches
  are now multiples of 10 nm (0.56 um in the latch rows, 0.44 um in the tail).
- The ck poly contact below the tail sat 0.23 um from the vss rail's ptap (0.235 um needed). The
  tail row was raised 0.1 um.
- An input track's poly pad came within 0.205 um of a latch gate's end. The NMOS latch was raised
  0.15 um.
- LVS found xn and xp in two pieces each, because the cross-coupling closes within each half. The
  m2 links over the PMOS row were added.
- The first xn and xp pads used draw::pad3, whose via2 landed an m2 pad on the other net's link and
  shorted xn to xp. The pads are now bare m3, with the via2 placed on the link.

## Earlier drawing

In the ten-column cell, LU.2 flagged the NMOS latch as more than 15 um from a substrate tap, and
small ptaps were added beside it. In the new cell the latch ends 13.55 um above the vss rail. A
thn pad placed on a tail track shorted thn to the tail through draw::pad3's m2 pad.

# rx_sa_strongarm layout: DRC, LVS and extraction findings

The cell is 8.7 um wide and 17.5 um high. It is drawn in four shared-diffusion rows, mirror-symmetric
about the centre line, from the vss rail up: the tail (16 fingers of 1.5 um), the input row, the
NMOS latch and the PMOS row with the resets. The input row holds M1 M1a M2a M2 | M2 M2a M1a M1 in
one diffusion at a 0.63 um contact pitch, with the tail contacts shared, p on the outer drain
contacts and q on the inner ones. Dummy poly lines sit at both ends of the input row. The input
gates run up in poly to four m1 tracks above the row. The latch gates continue from the NMOS latch
into the PMOS row (M3 with M5, M4 with M6), and the reset gates join a ck poly bar above the PMOS
row. The latch and PMOS rows use a 0.44 um contact pitch, as the tail does. The fingers are painted
from plain layers by procedures in the cell's own file, because the kit's generator is placed by
draw::fet with one finger only.

## Wiring capacitance

The first drawing, in ten columns of single fingers at a 1.2 um pitch, carried p and q on m3 lines
from the input row to the resets at the top of a 21.8 um cell, with m2 tracks for the tail and
for each row. On the extracted quad this wiring cost about 65 ps of decision time at ss. In the
redraw the rows follow the order in which the nets join them, so that the tail, p, q, xn and xp
go straight up from one row to the next. Table 1 compares the wiring capacitance extracted by
signoff (the tail device grew from 16 um to 24 um at the same time). The last column is the cell
described above, after the kickback dummies were removed.

Table 1. Extracted wiring capacitance (fF)

| net | ten columns, 16 um tail | shared rows, 24 um tail | without kickback dummies |
|---|---|---|---|
| p | 14.10 | 8.52 | 8.37 |
| q | 13.88 | 8.50 | 8.33 |
| xn | 8.18 | 6.77 | 6.99 |
| xp | 8.19 | 6.48 | 6.70 |
| tail | 16.35 | 11.73 | 11.84 |
| ck | 8.29 | 7.24 | 6.93 |
| inp | 3.78 | 3.09 | 2.30 |
| inn | 3.79 | 2.61 | 1.70 |
| thp | 3.38 | 3.31 | 2.57 |
| thn | 3.86 | 3.19 | 2.48 |

The aim of half the first values was not reached on any net. In the shared-rows cell what
remained was mostly in the devices' own contact columns: the tail's columns face vss columns 0.21 um apart across each of the
16 gates (5.4 fF tail to vss), the p and q drain columns face tail columns across the input gates
(2.2 fF each), and M3 and M4 put p beside xn and q beside xp (1.4 fF each). About 1.5 fF of p and
of q sat in the reset drain columns and the jog up to them.

Experiments on the extracted shared-rows cell found these steps, which the present cell keeps:

- Running the p and q m2 lines over the NMOS latch's source columns added 0.5 fF on each. The m2
  lines now stop at the bottom of the latch and start again at its top.
- The p and q halves are joined by m2 links over the bottom of the input row. The q link spans the
  same width as the p link, and p's link runs above q's. With p's link below, p carried 0.45 fF
  more than q, since its contacts are the outer ones.
- xn's drains are the outer ones in both latch rows, where they see more open field than xp's.
  With equal links xn carried 0.6 fF more than xp. xp's m2 link ran out to 4.2 um from the
  centre (xn's to 3.57 um), and xp's channel line reached towards the centre, which left 0.3 fF.

## Removal of the kickback dummies

The four kickback dummies (K1, K2, K1a, K2a) were removed from the schematic, because on the
extracted quad they cost 78 ps of decision time at ss. In the earlier drawing each p or q drain
contact of the input row was split by a dummy gate, which made the row 6.96 um between its end
contacts. Without them the row closes up to 5.04 um at the same 0.63 um pitch.

The PMOS row, 8.23 um wide at a 0.56 um pitch, then set the width. It was redrawn at the tail's
0.44 um pitch with the same order of devices (6.71 um), and the NMOS latch moved with it, so that
M3 and M5 still share a gate line, as do M4 and M6. The cell went from 10.6 um to 8.7 um wide,
and the quad from 46.4 um to 38.8 um. The cell cannot be narrower than 8.7 um while the quad
places the SR latch (8.7 um wide) at the StrongARM's pitch. The input, ck and output pads keep
their heights (inn 7.0, inp 8.0, thn 9.0, thp 10.0, ck 4.5, xn and xp 15.9), and the input pads now
sit 3.15 um from the centre line.

The p contact of each reset lies over the input row's p contact. The latch sources do not, because
the latch gates are fixed by the PMOS row, so p and q each take two short m2 jogs, one below and
one above the latch source column. These steps were found on the extracted cell:

- A straight p line in m2 past the latch, with a branch to its source, gave p 0.46 fF more than
  q, 0.24 fF of it to vss from the open field beside the latch. p now jogs through the latch
  source column as q does, which took 0.34 fF off p.
- The jogs of p are longer than those of q, which left p 0.21 fF above q. The q link over the
  input row runs 0.6 um past the p link at both ends, which leaves 0.04 fF.
- The latch drains of xn face open field at the row's ends, while those of xp face each other at
  the centre, so xn carried 0.47 fF more than xp. The xp link is 0.3 um wide and reaches 3.5 um
  from the centre (xn's 0.2 um and 2.93 um), and xp's two channel lines meet at the centre line,
  which leaves 0.29 fF.

The drawing was DRC clean in Magic on its first run, and signoff's drc, lvs and pex passed against
the 13-device schematic.

## Failures met in the redraw

- Off-grid coordinates. A 0.555 um contact pitch and a 0.435 um tail pitch put gate edges on
  2.5 nm, and Magic's rounding left poly 0.145 um wide and contacts 0.165 um wide. All pitches
  are now multiples of 10 nm.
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

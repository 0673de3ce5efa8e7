# rx_sa_strongarm layout: DRC, LVS and extraction findings

The cell is 9.5 um wide and 17.9 um high, and every transistor in it is one call of the kit's
generator (sky130_fd_pr__nfet_01v8 and pfet_01v8), wired by hand in m1 to m3. From the vss rail up
it holds five rows, each mirror-symmetric about the centre line with the q side on the left and the
p side on the right:

- the tail, one device of 16 fingers of 2 um;
- the input pair, M2 (inn) on the left and M1 (inp) on the right, each one device of four fingers
  of 2 um (tail, drain, tail, drain, tail), with a dummy at each end of the row;
- the threshold pair, M2a (thp) and M1a (thn), drawn the same way;
- the NMOS latch, M4 on the left and M3 on the right, two fingers of 4 um each with the drain in
  the middle;
- the PMOS row, R2 M6 R4 | R3 M5 R1, each device two fingers of 1.5 um with the drain in the
  middle.

The columns of the two input rows meet in m1 between the rows, and each side's drains rise in m2
straight up to its latch sources and on to its reset. xn is on the left because the quad routes it
to the SR latch's sb input. The PMOS row (six devices, 8.85 um) sets the width.

## Generator output

The generator's geometry was read from its .mag output. For nf above 1 at L below 0.26 um it
alternates the gate contact between the bottom (first finger) and the top of the fingers, whatever
topc and botc ask, and the finger pitch becomes 0.48 um instead of 0.44 um. At L = 0.3 um every
contact goes to the side asked for, at a 0.59 um pitch. The diffusion ends 0.145 um past the end
columns, and the gate contact's centre lies 0.275 um (NMOS) or 0.32 um (PMOS) beyond the
diffusion. A column next to a gate contact cannot be extended past it in m1, so the inner columns
of the tail, latch and PMOS devices leave through via1, and the two gates of each latch and reset
device are joined from opposite sides:

- M4's top gate is strapped in m1 across the channel to M6's bottom gate. Its bottom gate and
  M6's top gate are joined by an m3 line, which is also the xn port. The strap joins the line
  through a jog past the latch's outer end.
- Each reset's top gate lands on an m2 ck strap above the PMOS row, and its bottom gate comes up
  to the strap in m3. The ck line runs up the left edge in m3 from the tail's straps, and an m3
  stub of the same length at the right edge keeps the ck wiring of each pair's nets equal.
- The tail's gates are strapped in m1 along both edges of its diffusion, and the straps are joined
  past its right end.

## Wiring capacitance and diffusion

Table 1 compares the wiring capacitance extracted by signoff on the cell alone, and Table 2 the
diffusion on the critical nets from the same extractions. The earlier cell, drawn from plain
layers with a 24 um tail, is the baseline. The present cell has the 32 um tail.

Table 1. Extracted wiring capacitance (fF)

| net | earlier cell | eight units of nf 2 | mirrored, one jog | present cell |
|---|---|---|---|---|
| p | 8.37 | 7.91 | 6.98 | 7.25 |
| q | 8.33 | 8.00 | 6.95 | 7.23 |
| xn | 6.99 | 7.15 | 7.16 | 7.26 |
| xp | 6.70 | 7.00 | 7.03 | 7.30 |
| tail | 11.84 | 15.03 | 13.79 | 15.08 |
| ck | 6.93 | 14.08 | 14.77 | 15.13 |
| inp | 2.30 | 2.45 | 2.28 | 2.28 |
| inn | 1.70 | 1.81 | 2.09 | 2.09 |
| thp | 2.57 | 2.11 | 1.61 | 1.61 |
| thn | 2.48 | 3.11 | 1.77 | 1.77 |

Table 2. Diffusion area (um2) and perimeter (um) from the extracted devices

| net | earlier cell | eight units of nf 2 | mirrored, one jog | present cell |
|---|---|---|---|---|
| tail | 10.36 / 75.4 | 13.24 / 102.6 | 10.92 / 84.2 | 12.24 / 92.2 |
| p, q | 5.83 / 41.6 | 5.29 / 39.2 | 5.29 / 39.2 | 5.29 / 39.2 |
| xn, xp | 3.19 / 24.3 | 2.31 / 16.0 | 2.31 / 16.0 | 2.31 / 16.0 |

The coupling between p and q fell from 1.77 to 0.17 fF, because the two sides no longer
interleave, and the shared latch and reset drains took 0.9 um2 off xn and xp. The tail's wiring
grew, mostly from the generator's alternating gate contacts (each 0.16 um from the end of a tail
column) and from the m2 bar and risers that replace the earlier input row's shared contacts. The
ck wiring doubled for the same reasons and for the m3 line and stub at the edges.

## Decision time

Table 3 gives the slicer bench at ss on the extracted quad (`signoff sim signoff/luavel.toml
slicer --corner ss`). The row's limit is 440 ps. The quad script changed during this work (1.2 um
between the two slicers of a phase, m4 lines across whole cells), so the earlier cell was also
run in the new quad. All but the last row have the 24 um tail.

Table 3. Slicer bench at ss

| StrongARM | decision time (ps) | positive, negative (ps) | trip offset (mV) | threshold gain |
|---|---|---|---|---|
| schematic (`--schematic`) | 325.4 | 325.4, 308.3 | +0.7, +1.7 | 0.947 |
| earlier cell, earlier quad | 437.6 | | | |
| earlier cell, new quad | 440.1 | 433.4, 440.1 | +0.7, -0.3 | 0.966 |
| eight units of nf 2 | 456.2 | 436.8, 456.2 | -3.6, -3.6 | 0.941 |
| the same, threshold and ck wiring balanced | 458.2 | 437.6, 458.2 | -2.8, -3.8 | 0.937 |
| the same, gate straps on both pairs | 453.1 | 440.3, 453.1 | -2.4, -1.4 | 0.936 |
| one device of nf 4 a transistor, mirrored | 456.0 | 434.2, 456.0 | -3.3, -3.3 | 0.942 |
| the same, inputs next to the tail | 457.6 | 434.3, 457.6 | -3.3, -3.3 | 0.942 |
| present cell, 32 um tail | 438.3 | 430.8, 438.3 | -0.1, -0.1 | 0.961 |

The bench places the input 20 mV past thresholds of about +-100 mV, so a threshold gain below
one takes (1 - gain) x 100 mV off the overdrive of the cases between the thresholds: 6 mV at
0.94 against 3.4 mV at 0.966. The trip offset takes its own size off one of those cases.

Moving the rows and balancing the wiring of thp and thn, inp and inn, and ck did not move the
offset. The bench's deck was then rerun by hand on edited copies of the extracted quad of the
mirrored cell with its inputs next to the tail (Table 4).

Table 4. Slicer bench at ss on edited copies of the extracted quad

| copy | decision time (ps) | trip offset (mV) | threshold gain |
|---|---|---|---|
| as extracted | 457.6 | -3.3, -3.3 | 0.942 |
| p-xn and q-xp averaged, q-xn and p-xp averaged | 448.8 | -1.3, -1.2 | 0.942 |
| the same and 1.6 fF between p and q in each slicer | 449.1 | -1.3, -1.2 | 0.942 |

The 0.21 fF by which p and q pulled harder on xn than on xp gave 2 mV of the offset. It came from
the two cross links over the NMOS latch: the xn link ran 0.5 um above the p and q jogs to the
latch sources, the xp link 1 um above them. A second pair of jogs 0.5 um above the xp link now
balances the two within 0.01 fF. The earlier cell's p-q coupling (1.77 fF) is not what gave it a
threshold gain above the schematic's; what did was not found.

## Failures met

- **Eight units of nf 2.** The common-centroid input rows as eight separate devices (M1 M2 M2 M1
  and M1a M2a M2a M1a) gave the tail 16 diffusion ends (13.2 um2 against 10.4) and 3.2 fF more
  wiring, and the inner and outer devices gave p and q different wiring. One device of four
  fingers a transistor, the two sides mirrored, shares the tail's diffusion inside each device.
- **xn and xp crossed in the quad.** With xn's m3 line on the right, the quad's m4 runs from xn to
  the SR latch's sb and from xp to rb crossed and shorted xn, xp and the resets' ck in each
  slicer (LVS of the quad). The latch and PMOS rows were mirrored to put xn on the left.
- **Gate straps left floating.** The channel strap between M4's and M6's facing gates was not tied
  to the m3 line that joins their other gates, so LVS found two extra nets and four extra devices.
  The strap now jogs past the latch's end to a via stack on the line.
- **Gate exits on the tail.** The gate via stacks at the input devices' outer ends overlapped the
  m2 tail risers, and the two gate nets of a pair were shorted to the tail. The outer risers come
  up from the bar's next via in and jog over inside the diffusion.
- **Via pads beside columns.** A via1 pad (0.32 um) on a gate contact reaches 0.115 um from the
  columns' ends (met1.2). Vias on gate contacts and straps sit 0.1 um further out.
- **Notches.** Via pads on a 0.2 um m2 strap 0.135 um apart, and a riser 0.12 um from a tail via,
  left met2.2 notches; the spans between them are filled at the pads' width.
- **Port pads.** draw::pad3's via2 brought an m2 pad within 0.13 um of another net's track; the
  pads on m3 lines are bare m3.
- **Threshold beside the ck strap.** With the thn track 0.25 um above the tail's ck strap, thn had
  0.84 fF to ck against thp's 0.07. The input pair now faces the tail, and each pair's gates are
  straps of the same shape on each side.
- **An input line beside the quad's ck line.** The quad runs ck in m4 at the ck pad's height across
  both slicers of a phase. An input pad 1 um above it gave inn 2.9 fF of ck against inp's 1.4; no
  pad now sits within 1.5 um of ck.

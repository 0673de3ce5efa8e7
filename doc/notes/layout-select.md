# Select latch layout

The first drawing of the rx_sa_select cell (layout/rx_sa_select.tcl) passed Magic's full DRC
with no error and matched its schematic in netgen on the first run (`signoff run` on a scratch
configuration, drc, lvs and pex PASS). The 38 devices and 8 extra fingers gave 48 devices on both
sides with the ports, and the nets matched uniquely.

Two hazards were designed around, and the redraw below keeps both.

**Notches in m2.** An m3 line between two columns lands 0.43 um from a drain column. A via1 pad and
a via2 pad that close on one 0.2 um track would leave a 0.085 um notch on each side of the track,
narrower than the 0.14 um m2 spacing. Such pairs are joined by an m2 bar as tall as the via2 pad
(0.37 um), so that the metal has no notch.

**m3 between columns.** At a 1.3 um column pitch, an m3 line midway between two drain lines is
0.28 um from each, under the 0.3 um m3 spacing. The drain lines across each channel and the lines
between the tiers were therefore placed so that no two are closer than 0.87 um, and every port pad
sits where no m3 line passes within 0.87 um.

## Redraw for the quad's centre gap

The cell was redrawn so that the two select latches can face each other across the quad's 4 um
centre gap (the second one mirrored). The frame is unchanged (W = 15.9 um, 21.4 um tall). The
loop and clock pads sit on one line, x = 15.1, 0.6 um inside the right edge. apb and amb are low in
tier 1 and left of the d pad, where metal4 from the SR latches below can reach them in a straight
run.

Table 1 gives the pad centres. Each is an m3 pad (via2 with a 0.37 x 0.7 um m3 pad).

| port  | x (um) | y (um) | on |
|---|---|---|---|
| ckb   | 15.1  | 2.3   | Nk1 gate |
| apb   | 7.95  | 3.9   | Na2/Pa2 gate straps |
| amb   | 10.55 | 4.7   | Nb2/Pb2 gate straps |
| ck    | 15.1  | 6.3   | Pk1 gate, and the m3 line to the tier 2 NANDs |
| d     | 15.1  | 7.4   | end of the PMOS d track |
| dprev | 15.1  | 14.65 | Nf3/Pf3 gate strap |
| fen   | 11.2  | 15.65 | Nf2/Pf2 gate strap |
| fval  | 13.15 | 16.65 | beside the Nf1/Pf1 gate strap |

In tier 1 the enables now occupy columns 1 to 4, the data devices columns 5 to 8, and the keeper
columns 9 to 11 (Nk2, Nk0, Nk1). The Nk0/Pk0 gate strap carries d across the channel, so the m3
line and the m2 bar that d used before are gone. Nk0 and Pk0 are placed 0.35 um clear of the d
tracks so that a via1 can land on their strap at the track, and Nk1 sits low so that ckb leaves its
gate below the d track. db crosses both d tracks on an m3 line 0.28 um right of the Nk0/Pk0 drains.
In tier 2 the AOI22 was moved to the right, with Nf3/Pf3 (dprev) in the last column, and both
NANDs to the left above the enables. ck rises from tier 1 at x = 13.3, between Pk2 and Pk0, away
from the d columns.

## Wire capacitance after the redraw

The redraw did not reduce the wire load on d. Table 2 compares the extracted capacitance
(`signoff extract`, sum of the C lines on each net, including coupling to every other net) before
and after.

| net | before (fF) | after (fF) |
|---|---|---|
| d     | 8.03 | 8.29 |
| apb   | 1.77 | 1.78 |
| amb   | 1.90 | 1.70 |
| dprev | 1.36 | 0.97 |
| ck    | 5.66 | 6.19 |
| ckb   | 0.41 | 0.45 |
| sel   | 3.82 | 3.49 |
| selb  | 5.69 | 6.44 |
| gp    | 4.45 | 4.36 |
| gm    | 3.84 | 4.15 |
| gpb   | 5.33 | 5.13 |
| gmb   | 5.10 | 5.53 |

About 4.5 fF of the load on d is coupling to the stack nodes na, nb, pa and pb. This comes from the
devices themselves, because each finger's d column stands 0.44 um from its stack-node column (li,
contacts and m1) over the full finger width. Routing cannot remove it. Removing the d pad and its
1.3 um track extension from a trial copy lowered d by only 0.38 fF. The gain from the redraw is at
quad level, because the loop route no longer has to cross the cell. The drain columns could be
shortened by a lower contact coverage in the generator, or the pairs of fingers could share their d
diffusion (nf 2), but both change the devices and were not tried.

The first LVS run of the redraw failed. The gpb channel track to the Ng3/Pg3 gate had its via2
placed on the gp line (x = 1.45) instead of the gpb line (x = 2.75), which shorted the inverter's
input to its output. Moving the via2 to the gpb line fixed it.

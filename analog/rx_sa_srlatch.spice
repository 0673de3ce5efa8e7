************************************************************************************
* rx_sa_srlatch.spice    SR latch behind a StrongARM, outputs driven directly
************************************************************************************
.subckt rx_sa_srlatch sb rb q qb vdd vss

* --- input inverters
* sb and rb are the StrongARM's xn and xp, both high in reset. Each sees one high-Vt PMOS and
* one inverter, equal on the two sides. A NAND latch on the comparator instead gave 20 mV of
* hysteresis (doc/notes).
XPs  s   sb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ s = not sb pull-up, 2x the NMOS: threshold ~0.85 V
XNs  s   sb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ s = not sb pull-down, 1 um: drives the 3 um Nqb only
XPr  r   rb  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ r = not rb pull-up, 2x the NMOS, matched to Ps
XNr  r   rb  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ r = not rb pull-down, 1 um: drives the 3 um Nq only, matched to Ns

* --- output drivers
* Each output is pulled up by a PMOS on one input and down by an NMOS behind the other input's
* inverter. qb, which the select latch reads, carries about 12 fF of gates and 20 um of wire.
* The pull-ups are high-Vt. A standard-Vt PMOS on xn turned on while the comparator was still
* regenerating, and its gate load then depended on whether q already held 1, which favoured the
* last decision (13 to 15 mV of hysteresis at ff on the drawn quad). High-Vt turns on later, and
* 5 um restores the edge (note slicer-srlatch-memory).
XPq  q   sb  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ q pull-up on sb, high-Vt 5 um as qb: xn and xp see equal loads
XNq  q   r   vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ q pull-down on r (two stages), 3 um as qb: equal loads
XPqb qb  rb  vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ qb pull-up on rb, high-Vt 5 um: on late in the regeneration, edge as fast as 3 um standard-Vt
XNqb qb  s   vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ qb pull-down on s, 3 um: ~35 ps edges, overpowers the keeper

* --- keeper
XPk1 q   qb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper q = not qb, minimum W, L 0.3: weak, holds through reset
XNk1 q   qb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper q = not qb, minimum W, L 0.3: weak
XPk2 qb  q   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper qb = not q, minimum W, L 0.3: weak, matched to Pk1
XNk2 qb  q   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper qb = not q, minimum W, L 0.3: weak, matched to Nk1
.ends rx_sa_srlatch

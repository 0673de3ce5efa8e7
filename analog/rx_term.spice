* rx_term: untrimmed 2 x 50 ohm input termination to a common-mode node vcm = 0.62*vdd.
* Budget (architecture, blocks, ports and budgets): res_high_po legs in parallel with their heads
* counted, vcm from a kit-resistor divider of about 0.2 mW, at least 4 pF of MIM from vcm to vss;
* return loss >= 12 dB from 50 MHz to 1 GHz with the pads and the CTLE input at every corner.
*
* res_high_po in the kit's model: each resistor is a head of 345.8 ohm/sq over (w + 0.156) um
* in series with a body of 325 ohm/sq (+-14% over the corners, heads +-12.5%, body +0.05%/K).
* A single 50 ohm resistor would be nearly all head, so each side is four 200 ohm legs:
*   leg w = 5.73 um, l = 2.24 um: head 58.7 ohm + body 141 ohm = 200 ohm at tt
*   four in parallel: 50.0 ohm at tt; about 41.9 ohm at ff (-40 C) and 58.6 ohm at ss (125 C),
*   i.e. |gamma| <= 0.09 from the resistance alone, 21 dB, which leaves the rest of the 12 dB
*   row to the pad's and the CTLE's capacitance.
*
* vcm divider: 21 equal units (w = 1 um, l = 1.5 um, 868 ohm each at tt) with 13 below vcm and
* 8 above: vcm = 13/21 vdd = 0.619 vdd at every corner (units of one shape track), 18.2 kohm
* from vdd to vss, 99 uA, 0.18 mW at 1.8 V. Thevenin resistance at vcm 4.3 kohm; with 4.3 pF
* the node's own time constant is 18 ns. The pads' long common-mode time constant after
* power-up (100 nF board caps through this node) is measured by the cmstart bench: 0.87 ms at
* tt, 1.0 ms at ss, settled within 1 mV after 6.1 / 7.1 / 5.2 ms at tt / ss / ff.
* Return loss with the pads and the CTLE input (rl bench): 26.5 / 19.2 / 21.2 dB at tt / ss / ff,
* worst at 1 GHz with the CTLE at code 7.
*
* Ports: inp inn (from the pads' core side), vcm (the termination's centre), vdd, vss.

.subckt rx_term inp inn vcm vdd vss
* --- 50 ohm a side: four 200 ohm legs (5.73 um wide: widest kit width, so the head is small)
Xtp1 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 1 of 4, 200 ohm
Xtp2 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 2 of 4
Xtp3 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 3 of 4
Xtp4 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 4 of 4
Xtn1 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 1 of 4, 200 ohm
Xtn2 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 2 of 4
Xtn3 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 3 of 4
Xtn4 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 4 of 4

* --- vcm divider: 8 units from vdd to vcm, 13 from vcm to vss (13/21 = 0.619)
Xdt1 vdd t1  vss sky130_fd_pr__res_high_po w=1 l=1.5   $ top unit 1 of 8, 868 ohm
Xdt2 t1  t2  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ top unit 2 of 8
Xdt3 t2  t3  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ top unit 3 of 8
Xdt4 t3  t4  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ top unit 4 of 8
Xdt5 t4  t5  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ top unit 5 of 8
Xdt6 t5  t6  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ top unit 6 of 8
Xdt7 t6  t7  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ top unit 7 of 8
Xdt8 t7  vcm vss sky130_fd_pr__res_high_po w=1 l=1.5   $ top unit 8 of 8
Xdb1 vcm b1  vss sky130_fd_pr__res_high_po w=1 l=1.5   $ bottom unit 1 of 13
Xdb2 b1  b2  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ bottom unit 2 of 13
Xdb3 b2  b3  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ bottom unit 3 of 13
Xdb4 b3  b4  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ bottom unit 4 of 13
Xdb5 b4  b5  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ bottom unit 5 of 13
Xdb6 b5  b6  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ bottom unit 6 of 13
Xdb7 b6  b7  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ bottom unit 7 of 13
Xdb8 b7  b8  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ bottom unit 8 of 13
Xdb9 b8  b9  vss sky130_fd_pr__res_high_po w=1 l=1.5 $ bottom unit 9 of 13
Xdb10 b9  b10 vss sky130_fd_pr__res_high_po w=1 l=1.5 $ bottom unit 10 of 13
Xdb11 b10 b11 vss sky130_fd_pr__res_high_po w=1 l=1.5 $ bottom unit 11 of 13
Xdb12 b11 b12 vss sky130_fd_pr__res_high_po w=1 l=1.5 $ bottom unit 12 of 13
Xdb13 b12 vss vss sky130_fd_pr__res_high_po w=1 l=1.5  $ bottom unit 13 of 13

* --- vcm decoupling: 4 x (23 x 23 um) MIM, 1.07 pF each, 4.3 pF in all
Xcv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23   $ 1.07 pF
Xcv2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23   $ 1.07 pF
Xcv3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23   $ 1.07 pF
Xcv4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23   $ 1.07 pF

* --- estimated wire loads
Cwinp inp vss 8f    $ 40 um from the pad strap along the legs to the CTLE input, 0.2 fF/um
Cwinn inn vss 8f    $ 40 um, as inp
Cwvcm vcm vss 10f   $ 50 um of vcm strap from the divider to the legs' centre
.ends rx_term

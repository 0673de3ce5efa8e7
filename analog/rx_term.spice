************************************************************************************
* rx_term.spice          untrimmed 2 x 50 ohm termination to 0.62 vdd
************************************************************************************
.subckt rx_term inp inn vcm vdd vss

* --- 50 ohm a side
* Each side is four 200 ohm legs because a single 50 ohm res_high_po would be nearly all head
* (345.8 ohm/sq over w + 0.156 um). The legs are 5.73 um wide, the kit's widest, for the
* smallest head.
Xtp1 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 1 of 4, 200 ohm: head 58.7 + body 141 at tt
Xtp2 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 2 of 4
Xtp3 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 3 of 4
Xtp4 inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 4 of 4
Xtn1 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 1 of 4, 200 ohm
Xtn2 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 2 of 4
Xtn3 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 3 of 4
Xtn4 inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.24   $ leg 4 of 4

* --- vcm divider
* Units of one shape track over the corners, which holds vcm at 13/21 = 0.619 vdd.
Xdt1 vdd t1  vss sky130_fd_pr__res_high_po w=1 l=1.5   $ top unit 1 of 8, 868 ohm: 18.2 kohm and 99 uA in all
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

* --- vcm decoupling
Xcv1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23   $ 23 x 23 um, 1.07 pF: 4.3 pF in all, 18 ns with the divider's 4.3 kohm
Xcv2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23   $ 1.07 pF
Xcv3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23   $ 1.07 pF
Xcv4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23   $ 1.07 pF

* --- estimated wire loads
Cwinp inp vss 8f    $ 40 um from the pad strap along the legs to the CTLE input, 0.2 fF/um
Cwinn inn vss 8f    $ 40 um, as inp
Cwvcm vcm vss 10f   $ 50 um of vcm strap from the divider to the legs' centre
.ends rx_term

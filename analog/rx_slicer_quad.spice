************************************************************************************
* rx_slicer_quad.spice   four slicers and two select latches, unrolled first tap
************************************************************************************
.include rx_sa_strongarm.spice
.include rx_sa_srlatch.spice
.include rx_sa_select.spice

* No wire loads here. The quad is drawn (layout/rx_slicer_quad.tcl), and its extracted wiring
* replaces them in every bench.
.subckt rx_slicer_quad inp inn th0p th0n th1p th1n th2p th2n th3p th3n ck0 ck0b ck180 ck180b
+ f0en f0val f1en f1val d0 d180 vdd vss

* --- phase 0: A0+, A0-
Xsa0 inp inn th0p th0n ck0   xp0 xn0 vdd vss rx_sa_strongarm
Xsa1 inp inn th1p th1n ck0   xp1 xn1 vdd vss rx_sa_strongarm

* --- phase 180: A1+, A1-
Xsa2 inp inn th2p th2n ck180 xp2 xn2 vdd vss rx_sa_strongarm
Xsa3 inp inn th3p th3n ck180 xp3 xn3 vdd vss rx_sa_strongarm

* --- SR latches
Xsr0 xn0 xp0 a0 ab0 vdd vss rx_sa_srlatch
Xsr1 xn1 xp1 a1 ab1 vdd vss rx_sa_srlatch
Xsr2 xn2 xp2 a2 ab2 vdd vss rx_sa_srlatch
Xsr3 xn3 xp3 a3 ab3 vdd vss rx_sa_srlatch

* --- select latches
* Each phase's previous bit is the other phase's selected decision.
Xsel0 ab0 ab1 d180 f0en f0val ck0   ck0b   d0   vdd vss rx_sa_select
Xsel1 ab2 ab3 d0   f1en f1val ck180 ck180b d180 vdd vss rx_sa_select
.ends rx_slicer_quad

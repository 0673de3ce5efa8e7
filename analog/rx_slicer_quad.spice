* rx_slicer_quad: four StrongARM slicers with aux threshold pairs and SR latches, and the two
* select latches that close the loop-unrolled first DFE tap.
*
*   slicer 0 = A0+ (threshold th0, ck0)     slicer 1 = A0- (th1, ck0)
*   slicer 2 = A1+ (threshold th2, ck180)   slicer 3 = A1- (th3, ck180)
*   d0   = (f0en ? f0val : d180) ? A0+ : A0-   transparent while ck0 is high, held while low
*   d180 = (f1en ? f1val : d0)   ? A1+ : A1-   transparent while ck180 is high, held while low
*
* A slicer decides 1 when (inp - inn) > (thNp - thNn). Each SR latch holds its slicer's decision
* through the reset phase, so d0 is valid from D after the ck0 edge to the next ck0 edge plus
* the select latch's contamination delay. All kit CMOS; no sources inside.
*
* No wire loads here: the quad is drawn (layout/rx_slicer_quad.tcl) and its extracted wiring, per
* pin in the datasheet's section on its layout, replaces them in every bench.
.include rx_sa_strongarm.spice
.include rx_sa_srlatch.spice
.include rx_sa_select.spice

.subckt rx_slicer_quad inp inn th0p th0n th1p th1n th2p th2n th3p th3n ck0 ck0b ck180 ck180b
+ f0en f0val f1en f1val d0 d180 vdd vss
* phase 0: A0+ and A0-, evaluated on ck0
Xsa0 inp inn th0p th0n ck0   xp0 xn0 vdd vss rx_sa_strongarm
Xsa1 inp inn th1p th1n ck0   xp1 xn1 vdd vss rx_sa_strongarm
* phase 180: A1+ and A1-, evaluated on ck180
Xsa2 inp inn th2p th2n ck180 xp2 xn2 vdd vss rx_sa_strongarm
Xsa3 inp inn th3p th3n ck180 xp3 xn3 vdd vss rx_sa_strongarm
* SR latches: a = 1 when xn falls (input above the threshold); the select latches read ab
Xsr0 xn0 xp0 a0 ab0 vdd vss rx_sa_srlatch
Xsr1 xn1 xp1 a1 ab1 vdd vss rx_sa_srlatch
Xsr2 xn2 xp2 a2 ab2 vdd vss rx_sa_srlatch
Xsr3 xn3 xp3 a3 ab3 vdd vss rx_sa_srlatch
* select latches: each phase's previous bit is the other phase's selected decision
Xsel0 ab0 ab1 d180 f0en f0val ck0   ck0b   d0   vdd vss rx_sa_select
Xsel1 ab2 ab3 d0   f1en f1val ck180 ck180b d180 vdd vss rx_sa_select
.ends rx_slicer_quad

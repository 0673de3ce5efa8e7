* rx_slicer_bank: the slicer quad with its four threshold DACs (a level above the leaf cells; it
* includes nothing: a deck includes the cells first, then this file).
*
*   DAC k (codes sKcode8 .. sKcode0, bias ibK) drives thKp/thKn of slicer k:
*     0 = A0+ (phase 0, +h1)   1 = A0- (phase 0, -h1)   2 = A1+ (phase 180, +h1)   3 = A1-
*   Each code is trim + level for that slicer, summed in the logic (two's complement, MSB first).
*
* The DACs sit on their own supply pin vdd_dac so that the lane counts their power (four times
* about 0.29 mW with their references) apart from the slicers'; each has its own 100 uA bias pin.
*
* Ports: inp inn (CTLE output), s0code8 .. s0code0, s1code8 .. s1code0, s2code8 .. s2code0,
*        s3code8 .. s3code0 (CMOS, from the logic), ib0 ib1 ib2 ib3 (100 uA sunk into each),
*        ck0 ck0b ck180 ck180b (from rx_clkbuf), f0en f0val f1en f1val (force), d0 d180,
*        vdd_dac (the DACs' supply), vdd (the quad's), vss.
.subckt rx_slicer_bank inp inn
+ s0code8 s0code7 s0code6 s0code5 s0code4 s0code3 s0code2 s0code1 s0code0
+ s1code8 s1code7 s1code6 s1code5 s1code4 s1code3 s1code2 s1code1 s1code0
+ s2code8 s2code7 s2code6 s2code5 s2code4 s2code3 s2code2 s2code1 s2code0
+ s3code8 s3code7 s3code6 s3code5 s3code4 s3code3 s3code2 s3code1 s3code0
+ ib0 ib1 ib2 ib3 ck0 ck0b ck180 ck180b f0en f0val f1en f1val d0 d180 vdd_dac vdd vss
Xq inp inn th0p th0n th1p th1n th2p th2n th3p th3n ck0 ck0b ck180 ck180b
+ f0en f0val f1en f1val d0 d180 vdd vss rx_slicer_quad
Xdac0 s0code8 s0code7 s0code6 s0code5 s0code4 s0code3 s0code2 s0code1 s0code0 ib0 th0p th0n
+ vdd_dac vss rx_thdac
Xdac1 s1code8 s1code7 s1code6 s1code5 s1code4 s1code3 s1code2 s1code1 s1code0 ib1 th1p th1n
+ vdd_dac vss rx_thdac
Xdac2 s2code8 s2code7 s2code6 s2code5 s2code4 s2code3 s2code2 s2code1 s2code0 ib2 th2p th2n
+ vdd_dac vss rx_thdac
Xdac3 s3code8 s3code7 s3code6 s3code5 s3code4 s3code3 s3code2 s3code1 s3code0 ib3 th3p th3n
+ vdd_dac vss rx_thdac
* estimated wire loads (about 0.2 fF/um). The threshold lines' 20 um is inside the quad and the
* DACs' own output bus inside each DAC; the code lines are static and belong to the logic's
* route. Here: the four bias lines from the lane's references.
Cwib0 ib0 vss 20f   $ 100 um from the lane's reference
Cwib1 ib1 vss 20f   $ 100 um
Cwib2 ib2 vss 20f   $ 100 um
Cwib3 ib3 vss 20f   $ 100 um
.ends rx_slicer_bank

************************************************************************************
* rx_slicer_bank.spice   slicer quad with its four threshold DACs
************************************************************************************
* This level includes nothing. A deck includes the cells first, then this file.

.subckt rx_slicer_bank inp inn
+ s0code8 s0code7 s0code6 s0code5 s0code4 s0code3 s0code2 s0code1 s0code0
+ s1code8 s1code7 s1code6 s1code5 s1code4 s1code3 s1code2 s1code1 s1code0
+ s2code8 s2code7 s2code6 s2code5 s2code4 s2code3 s2code2 s2code1 s2code0
+ s3code8 s3code7 s3code6 s3code5 s3code4 s3code3 s3code2 s3code1 s3code0
+ ib0 ib1 ib2 ib3 ck0 ck0b ck180 ck180b f0en f0val f1en f1val d0 d180 vdd_dac vdd vss

* --- slicer quad
Xq inp inn th0p th0n th1p th1n th2p th2n th3p th3n ck0 ck0b ck180 ck180b
+ f0en f0val f1en f1val d0 d180 vdd vss rx_slicer_quad

* --- threshold DACs
* DAC k drives slicer k (0 = A0+, 1 = A0-, 2 = A1+, 3 = A1-) with the trim and level summed in
* the logic. The DACs sit on vdd_dac so that the lane counts their power apart from the slicers'.
Xdac0 s0code8 s0code7 s0code6 s0code5 s0code4 s0code3 s0code2 s0code1 s0code0 ib0 th0p th0n
+ vdd_dac vss rx_thdac
Xdac1 s1code8 s1code7 s1code6 s1code5 s1code4 s1code3 s1code2 s1code1 s1code0 ib1 th1p th1n
+ vdd_dac vss rx_thdac
Xdac2 s2code8 s2code7 s2code6 s2code5 s2code4 s2code3 s2code2 s2code1 s2code0 ib2 th2p th2n
+ vdd_dac vss rx_thdac
Xdac3 s3code8 s3code7 s3code6 s3code5 s3code4 s3code3 s3code2 s3code1 s3code0 ib3 th3p th3n
+ vdd_dac vss rx_thdac

* --- estimated wire loads
* The threshold lines are inside the quad and the DACs, and the static code lines belong to the
* logic's route. Only the bias lines are loaded here.
Cwib0 ib0 vss 20f   $ 100 um from the lane's reference
Cwib1 ib1 vss 20f   $ 100 um
Cwib2 ib2 vss 20f   $ 100 um
Cwib3 ib3 vss 20f   $ 100 um
.ends rx_slicer_bank

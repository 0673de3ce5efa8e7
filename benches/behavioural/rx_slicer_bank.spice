************************************************************************************
* rx_slicer_bank.spice   stand-in for the rx_slicer_bank level
************************************************************************************
.subckt rx_slicer_bank inp inn
+ s0code8 s0code7 s0code6 s0code5 s0code4 s0code3 s0code2 s0code1 s0code0
+ s1code8 s1code7 s1code6 s1code5 s1code4 s1code3 s1code2 s1code1 s1code0
+ s2code8 s2code7 s2code6 s2code5 s2code4 s2code3 s2code2 s2code1 s2code0
+ s3code8 s3code7 s3code6 s3code5 s3code4 s3code3 s3code2 s3code1 s3code0
+ ib0 ib1 ib2 ib3 ck0 ck0b ck180 ck180b f0en f0val f1en f1val d0 d180 vdd_dac vdd vss
Xd0 s0code8 s0code7 s0code6 s0code5 s0code4 s0code3 s0code2 s0code1 s0code0 ib0 th0p th0n vdd_dac vss rx_thdac
Xd1 s1code8 s1code7 s1code6 s1code5 s1code4 s1code3 s1code2 s1code1 s1code0 ib1 th1p th1n vdd_dac vss rx_thdac
Xd2 s2code8 s2code7 s2code6 s2code5 s2code4 s2code3 s2code2 s2code1 s2code0 ib2 th2p th2n vdd_dac vss rx_thdac
Xd3 s3code8 s3code7 s3code6 s3code5 s3code4 s3code3 s3code2 s3code1 s3code0 ib3 th3p th3n vdd_dac vss rx_thdac
Xq inp inn th0p th0n th1p th1n th2p th2n th3p th3n ck0 ck0b ck180 ck180b f0en f0val f1en f1val
+ d0 d180 vdd vss rx_slicer_quad
.ends rx_slicer_bank

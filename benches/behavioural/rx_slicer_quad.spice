************************************************************************************
* rx_slicer_quad.spice   stand-in for rx_slicer_quad, ideal samplers
************************************************************************************
.subckt rx_slicer_quad inp inn th0p th0n th1p th1n th2p th2n th3p th3n ck0 ck0b ck180 ck180b
+ f0en f0val f1en f1val d0 d180 vdd vss
* --- input load
Cip inp vss 30f
Cin inn vss 30f

* --- samplers on the sign of (inp - inn) - (thp - thn)
Be0 e0 vss V = 0.9 + 0.9*tanh(200*((v(inp)-v(inn)) - (v(th0p)-v(th0n))))
Be1 e1 vss V = 0.9 + 0.9*tanh(200*((v(inp)-v(inn)) - (v(th1p)-v(th1n))))
Be2 e2 vss V = 0.9 + 0.9*tanh(200*((v(inp)-v(inn)) - (v(th2p)-v(th2n))))
Be3 e3 vss V = 0.9 + 0.9*tanh(200*((v(inp)-v(inn)) - (v(th3p)-v(th3n))))
Xa0 e0 ck0 a0 vdd vdd vss bh_dff
Xa1 e1 ck0 a1 vdd vdd vss bh_dff
Xa2 e2 ck180 a2 vdd vdd vss bh_dff
Xa3 e3 ck180 a3 vdd vdd vss bh_dff

* --- select latches
Bm0 m0 vss V = ((v(f0en) > 0.9) ? (v(f0val) > 0.9) : (v(d180) > 0.9)) ? v(a0) : v(a1)
Bm1 m1 vss V = ((v(f1en) > 0.9) ? (v(f1val) > 0.9) : (v(d0) > 0.9)) ? v(a2) : v(a3)
Xs0 m0 ck0 d0 vdd vdd vss bh_latch
Xs1 m1 ck180 d180 vdd vdd vss bh_latch
.ends rx_slicer_quad

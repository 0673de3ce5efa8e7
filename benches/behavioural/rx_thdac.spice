************************************************************************************
* rx_thdac.spice         stand-in for rx_thdac, 2.5 mV a code
************************************************************************************
.subckt rx_thdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias vthp vthn vdd vss
* vthp - vthn = code x 2.5 mV around 1.2 V, which the stand-in quad refers 1:1
Rib ibias vss 6k
Bc c vss V = -256*(v(code8) > 0.9) + 128*(v(code7) > 0.9) + 64*(v(code6) > 0.9)
+ + 32*(v(code5) > 0.9) + 16*(v(code4) > 0.9) + 8*(v(code3) > 0.9) + 4*(v(code2) > 0.9)
+ + 2*(v(code1) > 0.9) + (v(code0) > 0.9)
Bp vthp vss V = 1.2 + 0.5*2.5m*v(c)
Bn vthn vss V = 1.2 - 0.5*2.5m*v(c)
.ends rx_thdac

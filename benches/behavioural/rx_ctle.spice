************************************************************************************
* rx_ctle.spice          stand-in for rx_ctle, a linear equaliser
************************************************************************************
.subckt rx_ctle inp inn vop von cal c2 c1 c0 ibias vdd vss
* --- input load and bias
Cip inp vss 50f
Cin inn vss 50f
Rib ibias vss 6k

* --- equaliser
* Rs || Cs into Rl puts the pole at 4 times the zero for 12 dB of boost. Cs = 26 fF + code x
* 21.5 fF moves the zero from 2 GHz (code 0) to 300 MHz (code 7).
Ed a vss inp inn 1
Rs a x 3k
Cs0 a x 26f
Cs1 a k0 21.5f
S0 k0 x c0 vss bh_sw
Cs2 a k1 43f
S1 k1 x c1 vss bh_sw
Cs3 a k2 86f
S2 k2 x c2 vss bh_sw
Rl x vss 1k

* --- gain of 4 for 0 dB at DC, second pole at 3 GHz
Eg y vss x vss 4
Rp y z 53
Cp z vss 1p

* --- outputs around 1.2 V, held at it in cal
Bop vop vss V = 1.2 + 0.5*v(z)*(v(cal) < 0.9 ? 1 : 0)
Bon von vss V = 1.2 - 0.5*v(z)*(v(cal) < 0.9 ? 1 : 0)
.ends rx_ctle

* Stand-in for rx_ctle: a linear equaliser. vd = inp - inn drives Rs || Cs into Rl (zero at
* 1/(Rs Cs), pole at 4x the zero, high-frequency boost (Rl+Rs)/Rl = 12 dB), a gain of 4 so the DC
* gain is 0 dB, a second pole at 3 GHz, then vop/von around 1.2 V. Cs = 26 fF + code * 21.5 fF:
* zero from 2 GHz (code 0) to 300 MHz (code 7). cal = 1 leaves the outputs at their CM. The inputs
* load the termination with 50 fF a side, ibias sinks 100 uA.
.subckt rx_ctle inp inn vop von cal c2 c1 c0 ibias vdd vss
Cip inp vss 50f
Cin inn vss 50f
Rib ibias vss 6k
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
Eg y vss x vss 4
Rp y z 53
Cp z vss 1p
Bop vop vss V = 1.2 + 0.5*v(z)*(v(cal) < 0.9 ? 1 : 0)
Bon von vss V = 1.2 - 0.5*v(z)*(v(cal) < 0.9 ? 1 : 0)
.ends rx_ctle

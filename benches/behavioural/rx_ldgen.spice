* Stand-in for rx_ldgen: the state (c500, c250) = 00 decoded, registered twice on ck (ld high in
* the second cycle after it, as the real cell); 0 in reset.
.subckt rx_ldgen ck ckb c500 c250 ld rstb vdd vss
Ba a vss V = (v(c500) < 0.5*v(vdd) && v(c250) < 0.5*v(vdd)) ? v(vdd) : 0
Xf1 a ck l1 rstb vdd vss bh_dff
Xf2 l1 ck ld rstb vdd vss bh_dff
.ends rx_ldgen

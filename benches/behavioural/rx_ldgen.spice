* Stand-in for rx_ldgen: ld = (c500 and c250), registered on ck; 0 in reset.
.subckt rx_ldgen ck ckb c500 c250 ld rstb vdd vss
Ba a vss V = (v(c500) > 0.5*v(vdd) && v(c250) > 0.5*v(vdd)) ? v(vdd) : 0
Xff a ck ld rstb vdd vss bh_dff
.ends rx_ldgen

************************************************************************************
* rx_ldgen.spice         stand-in for rx_ldgen, state 00 registered twice
************************************************************************************
.subckt rx_ldgen ck ckb c500 c250 ld rstb vdd vss
Ba a vss V = (v(c500) < 0.5*v(vdd) && v(c250) < 0.5*v(vdd)) ? v(vdd) : 0
Xf1 a ck l1 rstb vdd vss bh_dff
Xf2 l1 ck ld rstb vdd vss bh_dff
.ends rx_ldgen

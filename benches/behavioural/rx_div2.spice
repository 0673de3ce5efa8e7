* Stand-in for rx_div2: a flip-flop whose d is qb; q = 0 in reset.
.subckt rx_div2 ck ckb q qb rstb vdd vss
Xff qb ck q rstb vdd vss bh_dff
Xi q qb vdd vss bh_inv
.ends rx_div2

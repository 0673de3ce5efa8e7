************************************************************************************
* rx_div2.spice          stand-in for rx_div2, a toggling flip-flop
************************************************************************************
.subckt rx_div2 ck ckb q qb rstb vdd vss
Xff qb ck q rstb vdd vss bh_dff
Xi q qb vdd vss bh_inv
.ends rx_div2

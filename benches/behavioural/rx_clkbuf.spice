************************************************************************************
* rx_clkbuf.spice        stand-in for rx_clkbuf, ideal restoring chains
************************************************************************************
.subckt rx_clkbuf ck0_in ck180_in ck0 ck0b ck180 ck180b vdd vss
* ck0 and ck180b follow ck0_in, ck180 and ck0b follow ck180_in, as in the real chains
Ca ck0_in vss 3f
Cb ck180_in vss 3f
Xa ck0_in a vdd vss bh_inv
Xb ck180_in b vdd vss bh_inv
Xo0 a ck0 vdd vss bh_inv
Xo1 a ck180b vdd vss bh_inv
Xo2 b ck180 vdd vss bh_inv
Xo3 b ck0b vdd vss bh_inv
.ends rx_clkbuf

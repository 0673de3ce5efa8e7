************************************************************************************
* rx_retime.spice        stand-in for rx_retime, latch open at ck0 high
************************************************************************************
.subckt rx_retime d ck ckb q vdd vss
Xl d ck q vdd vdd vss bh_latch
.ends rx_retime

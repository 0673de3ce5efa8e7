* Stand-in for rx_retime: a latch open while ck (= ck0) is high.
.subckt rx_retime d ck ckb q vdd vss
Xl d ck q vdd vdd vss bh_latch
.ends rx_retime

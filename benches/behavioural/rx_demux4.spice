************************************************************************************
* rx_demux4.spice        stand-in for rx_demux4, ideal flip-flops
************************************************************************************
.subckt rx_demux4 d ck ckb ld q3 q2 q1 q0 rstb vdd vss
* --- shift register, s0 the oldest bit
Xs3 d ck s3 rstb vdd vss bh_dff
Xs2 s3 ck s2 rstb vdd vss bh_dff
Xs1 s2 ck s1 rstb vdd vss bh_dff
Xs0 s1 ck s0 rstb vdd vss bh_dff

* --- load mux and parallel register
By3 y3 vss V = v(ld) > 0.5*v(vdd) ? v(s3) : v(q3)
By2 y2 vss V = v(ld) > 0.5*v(vdd) ? v(s2) : v(q2)
By1 y1 vss V = v(ld) > 0.5*v(vdd) ? v(s1) : v(q1)
By0 y0 vss V = v(ld) > 0.5*v(vdd) ? v(s0) : v(q0)
Xo3 y3 ck q3 rstb vdd vss bh_dff
Xo2 y2 ck q2 rstb vdd vss bh_dff
Xo1 y1 ck q1 rstb vdd vss bh_dff
Xo0 y0 ck q0 rstb vdd vss bh_dff
.ends rx_demux4

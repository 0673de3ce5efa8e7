************************************************************************************
* rx_demux4.spice        1:4 demultiplexer of one phase, shift and load
************************************************************************************
.include rx_dig_inv.spice
.include rx_dig_nand2.spice
.include rx_dig_dff.spice
.subckt rx_demux4 d ck ckb ld q3 q2 q1 q0 rstb vdd vss

* --- shift register
* d enters s3 and moves on to s0, which holds the oldest bit. Each flop's hold is its
* neighbour's clock-to-q.
Xs3 d ck ckb s3 s3b rstb vdd vss rx_dig_dff
Xs2 s3 ck ckb s2 s2b rstb vdd vss rx_dig_dff
Xs1 s2 ck ckb s1 s1b rstb vdd vss rx_dig_dff
Xs0 s1 ck ckb s0 s0b rstb vdd vss rx_dig_dff

* --- load mux and parallel register
* A load edge takes the shift register as it was before that edge (q0 the oldest, q3 the
* newest). The load flops' hold is a clock-to-q plus two NAND delays.
Xldb ld ldb vdd vss rx_dig_inv wn=0.64 wp=1.28   ; ldb for the four hold legs: 1.5x unit, 4 NAND inputs
Xa3 ld s3 a3 vdd vss rx_dig_nand2
Xb3 ldb q3 b3 vdd vss rx_dig_nand2
Xy3 a3 b3 y3 vdd vss rx_dig_nand2
Xo3 y3 ck ckb q3 o3b rstb vdd vss rx_dig_dff
Xa2 ld s2 a2 vdd vss rx_dig_nand2
Xb2 ldb q2 b2 vdd vss rx_dig_nand2
Xy2 a2 b2 y2 vdd vss rx_dig_nand2
Xo2 y2 ck ckb q2 o2b rstb vdd vss rx_dig_dff
Xa1 ld s1 a1 vdd vss rx_dig_nand2
Xb1 ldb q1 b1 vdd vss rx_dig_nand2
Xy1 a1 b1 y1 vdd vss rx_dig_nand2
Xo1 y1 ck ckb q1 o1b rstb vdd vss rx_dig_dff
Xa0 ld s0 a0 vdd vss rx_dig_nand2
Xb0 ldb q0 b0 vdd vss rx_dig_nand2
Xy0 a0 b0 y0 vdd vss rx_dig_nand2
Xo0 y0 ck ckb q0 o0b rstb vdd vss rx_dig_dff

* --- estimated wires
Cwck ck vss 8f                                   ; 40 um of ck rail along the eight flops
Cwckb ckb vss 8f                                 ; 40 um of ckb rail, the same
Cwld ld vss 4f                                   ; 20 um of ld along the four muxes
Cws3 s3 vss 2f                                   ; 10 um flop to flop (each shift net)
Cws2 s2 vss 2f
Cws1 s1 vss 2f
Cws0 s0 vss 2f
.ends rx_demux4

* rx_demux4: 1:4 demultiplexer of one phase, a 4-bit shift register on rising ck and a parallel
* output register that loads when ld (sampled on the same ck edge) is high.
* Ports: d ck ckb ld q3 q2 q1 q0 rstb vdd vss (all CMOS; rstb low clears every flop, q = 0).
* Both instances are clocked by ck0 (ck = ck0, ckb = ck0b): phase 0 takes d = d0 from the quad,
* phase 180 takes d = q of rx_retime (d180 retimed into the ck0 domain). ld from rx_ldgen.
*
* Shift order: d enters s3 and moves to s2, s1, s0, so s0 holds the oldest bit. At a load edge
* the output register takes the shift register as it was before that edge: q0 = oldest,
* q3 = newest of the four.
*
* Bit order of the word (ck0 edges E(n) at n ns; the load edge E(L)):
*   phase 0:   q(i) is d0 of the bit sampled at the ck0 edge E(L-5+i)    (i = 0..3)
*   phase 180: q(i) is d180 of the bit sampled at the ck180 edge E(L-5+i) - 500 ps
* so each ck0 cycle pairs the phase-180 bit with the phase-0 bit 500 ps after it, and the lane
* wires the 8-bit word with rxd[0] the earliest bit received:
*   rxd[2i] = q(i) of the phase-180 demux,  rxd[2i+1] = q(i) of the phase-0 demux
*   rxd[7:0] = {q3_0, q3_180, q2_0, q2_180, q1_0, q1_180, q0_0, q0_180}
* Bits are received in the order rxd[0], rxd[1], ... rxd[7]; the next word follows rxd[7].
*
* Per capture (the demux bench prints the minimum of each at the flops' pins): a shift flop's
* hold is its neighbour's clock-to-q; the load flops see the mux output, which moves a
* clock-to-q plus two NAND delays after the edge.
.include rx_dig_inv.spice
.include rx_dig_nand2.spice
.include rx_dig_dff.spice
.subckt rx_demux4 d ck ckb ld q3 q2 q1 q0 rstb vdd vss
* shift register
Xs3 d ck ckb s3 s3b rstb vdd vss rx_dig_dff
Xs2 s3 ck ckb s2 s2b rstb vdd vss rx_dig_dff
Xs1 s2 ck ckb s1 s1b rstb vdd vss rx_dig_dff
Xs0 s1 ck ckb s0 s0b rstb vdd vss rx_dig_dff
* load mux y = ld ? s : q, three NANDs a bit, and the parallel register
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
Cwck ck vss 8f                                   ; 40 um of ck rail along the eight flops
Cwckb ckb vss 8f                                 ; 40 um of ckb rail, the same
Cwld ld vss 4f                                   ; 20 um of ld along the four muxes
Cws3 s3 vss 2f                                   ; 10 um flop to flop (each shift net)
Cws2 s2 vss 2f
Cws1 s1 vss 2f
Cws0 s0 vss 2f
.ends rx_demux4

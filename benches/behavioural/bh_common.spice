************************************************************************************
* bh_common.spice        behavioural helpers for the stand-ins
************************************************************************************
* These never enter the landed lane.
.model bh_sw sw vt=0.9 vh=0 ron=50 roff=1e12
.model bh_swr sw vt=0.9 vh=0 ron=1 roff=1e12

* --- latch, transparent while en is high
* rstb low clears it, and the output is restored to the rails with a 20 ps RC edge.
.subckt bh_latch d en q rstb vdd vss
Eb db vss d vss 1
S1 db m en vss bh_sw
Cm m vss 10f
Er rn vss vdd rstb 1
S2 m vss rn vss bh_swr
Bq qi vss V = v(vdd)*0.5*(1+tanh(40*(v(m)-0.5*v(vdd))))
Rq qi q 1k
Cq q vss 20f
.ends bh_latch

* --- rising-edge flip-flop
.subckt bh_dff d ck q rstb vdd vss
Ek ckn vss vdd ck 1
Xm d ckn m vdd vdd vss bh_latch
Xs m ck q rstb vdd vss bh_latch
.ends bh_dff

* --- inverter, 20 ps edges
.subckt bh_inv a y vdd vss
Bq yi vss V = v(vdd)*0.5*(1-tanh(40*(v(a)-0.5*v(vdd))))
Rq yi y 1k
Cq y vss 20f
.ends bh_inv

************************************************************************************
* rx_thdac_inv.spice     minimum static inverter of the DAC code path
************************************************************************************
.subckt rx_thdac_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum: the code path is static, least load and area
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x for a mid-rail trip point
.ends rx_thdac_inv

************************************************************************************
* rx_dig_nand2.spice     static CMOS two-input NAND
************************************************************************************
.subckt rx_dig_nand2 a b y vdd vss
Xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                         ; two in series: 2x the 0.42 um unit so the fall matches an inverter
Xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                       ; as above
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                        ; one PMOS alone pulls up: 2x the NMOS unit for the hole mobility
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                        ; as above
.ends rx_dig_nand2

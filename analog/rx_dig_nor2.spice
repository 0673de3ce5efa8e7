************************************************************************************
* rx_dig_nor2.spice      static CMOS two-input NOR
************************************************************************************
.subckt rx_dig_nor2 a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                        ; one NMOS alone pulls down: the unit
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                        ; as above
Xp1 y a p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                         ; two PMOS in series: 2x the 0.84 um unit so the rise matches an inverter
Xp2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94                       ; as above
.ends rx_dig_nor2

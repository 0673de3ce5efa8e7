************************************************************************************
* rx_thdac_nor2.spice    static NOR2 of the DAC thermometer decoder
************************************************************************************
.subckt rx_thdac_nor2 a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum NMOS
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum NMOS
Xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ stack of two: 2x the inverter's PMOS
Xpb y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ stack of two: 2x the inverter's PMOS
.ends rx_thdac_nor2

************************************************************************************
* rx_thdac_nand2.spice   static NAND2 of the DAC thermometer decoder
************************************************************************************
.subckt rx_thdac_nand2 a b y vdd vss
Xna y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ stack of two: 2x minimum
Xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ stack of two: 2x minimum
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the inverter's PMOS
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the inverter's PMOS
.ends rx_thdac_nand2

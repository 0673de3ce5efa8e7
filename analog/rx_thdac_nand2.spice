* rx_thdac_nand2: static CMOS NAND2 of the threshold DAC's 2-bit thermometer decoder.
* Ports: a b (in), y = !(a & b), vdd, vss. Near-minimum devices: the code path is static.
.subckt rx_thdac_nand2 a b y vdd vss
Xna y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ stack of two: 2x minimum
Xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ stack of two: 2x minimum
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the inverter's PMOS
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ as the inverter's PMOS
* no wire load inside: its nets are a few um; the lines between gates are loaded where they
* run (rx_thdac)
.ends rx_thdac_nand2

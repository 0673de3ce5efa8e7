* rx_thdac_aoi21: static CMOS AND-OR-INVERT of the threshold DAC's thermometer decoder.
* Ports: a1 a2 b (in), y = !((a1 & a2) | b), vdd, vss. Near-minimum devices: static decoder.
.subckt rx_thdac_aoi21 a1 a2 b y vdd vss
Xna1 y a1 m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ a1-a2 stack of two: 2x minimum
Xna2 m a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ a1-a2 stack of two: 2x minimum
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ alone: minimum
Xpa1 n a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ in series with b: 2x
Xpa2 n a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ in series with b: 2x
Xpb y b n vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94   $ in series with a1|a2: 2x
* no wire load inside: its nets are a few um; the lines between gates are loaded where they
* run (rx_thdac_dec)
.ends rx_thdac_aoi21

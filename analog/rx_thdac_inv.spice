* rx_thdac_inv: static CMOS inverter of the threshold DAC's code path (the code bits'
* complements, the thermometer's second polarity). Ports: a (in), y (out), vdd, vss. Speed does
* not matter here (the DAC settles in 50 ns), so minimum devices: the least gate load on the
* logic's code lines and the least area.
.subckt rx_thdac_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum NMOS
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ 2x for a mid-rail trip point
* no wire load inside: its nets are a few um; the lines between gates are loaded where they
* run (rx_thdac)
.ends rx_thdac_inv

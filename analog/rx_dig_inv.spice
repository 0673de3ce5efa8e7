* rx_dig_inv: static CMOS inverter, the clock and logic cells' shared gate.
* Ports: a (in), y (out), vdd, vss. Sizes are set per instance (wn, wp in um, L = 0.15 um);
* the instance line gives the reason for each size. Junctions: 0.29 um of diffusion beyond
* the gate, ad = W*0.29, pd = 2*(W+0.29), one finger. No wire load inside: the nets it drives
* carry their estimated wires (Cw*) in the cell that places it.
.subckt rx_dig_inv a y vdd vss wn=0.42 wp=0.84
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ pull-down, wn set per instance (default 0.42 um, minimum)
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ pull-up, wp set per instance (default 0.84 um, 2x wn)
.ends rx_dig_inv

************************************************************************************
* rx_dig_inv.spice       static CMOS inverter, sized per instance
************************************************************************************
.subckt rx_dig_inv a y vdd vss wn=0.42 wp=0.84
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ pull-down, wn set per instance (default 0.42 um, minimum)
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ pull-up, wp set per instance (default 0.84 um, 2x wn)
.ends rx_dig_inv

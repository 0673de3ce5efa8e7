************************************************************************************
* rx_pad.spice           receiver input pad, ESD diodes and strap
************************************************************************************
.subckt rx_pad pad core vdd vss

* --- bond pad
Cwpad pad vss 45f   $ 60 x 60 um of metal 5 over field oxide: 30 fF of area (0.0084 fF/um2), 15 fF fringe

* --- ESD diodes
* The kit's _esd_v5 forms put 1.1 ohm outside a diode of 1.54 times the drawn area and have no
* internal node, whereas the plain diodes' 1e-9 ohm internal resistance spoils the operating point.
* The discharge is carried along the junction edge, so each diode is drawn as narrow stripes
* between well taps. The P+ junction's edge capacitance moves about 8% over the corners, against
* 12 to 18% for junction area, so the P+ stripes make up the pad's 200 fF. The pad stays at least
* 0.5 V inside either rail over the input range, and neither diode conducts.
Xdn  vss pad sky130_fd_pr__diode_pw2nd_05v5_esd_v5 area=21.25 perim=102.04   $ N+/p-well to vss: one 50.6 x 0.42 um stripe, the 102 um edge of the diode in the kit's minimum-ESD analog pad
Xdp1 pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd_v5 area=21.13 perim=101.44   $ P+/n-well to vdd: 50.3 x 0.42 um stripe, one contact row; four of them bring the pad to 200 fF at 0.9 V
Xdp2 pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd_v5 area=21.13 perim=101.44   $ as Xdp1
Xdp3 pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd_v5 area=21.13 perim=101.44   $ as Xdp1
Xdp4 pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd_v5 area=21.13 perim=101.44   $ as Xdp1

* --- strap to the core
Rstrap pad core sky130_fd_pr__res_generic_m3 w=4 l=75   $ 75 x 4 um of metal 3, about 0.9 ohm
Cwstrap core vss 15f   $ 75 um of 4 um wide metal 3 to the core, about 0.2 fF/um
.ends rx_pad

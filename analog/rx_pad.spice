************************************************************************************
* rx_pad.spice           receiver input pad, ESD diodes and strap
************************************************************************************
.subckt rx_pad pad core vdd vss

* --- bond pad
Cwpad pad vss 45f   $ 60 x 60 um of metal 5 over field oxide: 30 fF of area (0.0084 fF/um2), 15 fF fringe

* --- ESD diodes
* The kit's _esd forms are used because the plain diodes carry a 6e-10 ohm internal series
* resistance whose node spoils the operating point (doc/notes/frontend-diode-rs.md). The _esd
* form has 1.1 ohm outside a diode of 1.54 times the drawn area and no internal node. The pad
* stays at least 0.5 V inside either rail over the input range, and neither diode conducts.
Xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=49.4 perim=98    $ N+/p-well to vss: 48 x 1.03 um stripe, fills the 200 fF after the metal
Xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=65.6 perim=126   $ P+/n-well to vdd: 61 x 1.07 um stripe beside the pad: a short, wide discharge path

* --- strap to the core
Rstrap pad core sky130_fd_pr__res_generic_m3 w=4 l=75   $ 75 x 4 um of metal 3, about 0.9 ohm
Cwstrap core vss 15f   $ 75 um of 4 um wide metal 3 to the core, about 0.2 fF/um
.ends rx_pad

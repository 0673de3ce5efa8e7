* rx_pad: one receiver input pad: bond-pad metal, the kit's ESD diodes to both rails, and the
* strap to the core. Budget (architecture, blocks, ports and budgets): 200 fF total at 0.9 V
* bias, both diodes reverse-biased over the input range.
*
* Capacitance at the pad, tt, 1 GHz ac with the pad held at a dc bias (scratch run
* build/frontend/padc.sp): 201 fF at 0.9 V, 200 to 206 fF from 0.5 to 1.4 V. Of it:
*   bond pad metal (Cwpad)        45 fF
*   strap pad to core (Cwstrap)   15 fF
*   diode pad to vss (Xdn)        N+ in the p-well, reverse-biased by V(pad)
*   diode vdd to pad (Xdp)        P+ in the n-well, reverse-biased by vdd - V(pad)
*   the two diodes together       141 fF at 0.9 V
* The pad sits at vcm = 0.62*vdd (1.06 V at ss to 1.17 V at ff) and swings at most +-0.2 V a
* side (the transmitter's 800 mVppd into 100 ohm), so it stays at least 0.5 V inside either
* rail: neither diode conducts over the input range.
*
* Ports: pad (bond pad), core (to rx_term and rx_ctle), vdd, vss.

.subckt rx_pad pad core vdd vss
* Bond pad: 60 x 60 um on metal 5 with the stack below it, over field oxide:
* about 0.0084 fF/um2 of area (30 fF) plus its fringe (15 fF).
Cwpad pad vss 45f   $ 60 x 60 um bond pad, metal 5 to substrate

* ESD: one diode to each rail at the pad, sized to fill the 200 fF budget after the metal. Each
* is one long stripe beside the pad so the discharge path is short and wide. The kit's _esd
* forms are used: the plain diodes carry a 6e-10 ohm internal series resistance whose node
* spoils the operating point (doc/notes/frontend-diode-rs.md); the _esd form has 1.1 ohm outside
* a diode of 1.54 x the drawn area and no internal node.
Xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=49.4 perim=98    $ N+/p-well to vss: 48 x 1.03 um stripe
Xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=65.6 perim=126   $ P+/n-well to vdd: 61 x 1.07 um stripe

* Strap from the pad to the core input: 75 um of 4 um wide metal 3 and its capacitance.
Rstrap pad core sky130_fd_pr__res_generic_m3 w=4 l=75   $ 75 x 4 um of metal 3, about 0.9 ohm
Cwstrap core vss 15f   $ 75 um of 4 um wide metal 3 to the core, about 0.2 fF/um
.ends rx_pad

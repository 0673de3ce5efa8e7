************************************************************************************
* rx_sa_select.spice     select latch of one phase, with force mux
************************************************************************************
.subckt rx_sa_select apb amb dprev fen fval ck ckb d vdd vss

* --- force mux
* dprev can settle 60 ps before this phase's edge when the other phase decides late, and then
* stands 0.2 to 0.5 V short of its rail. The AOI22's devices on dprev are sized to switch sel
* from that level before a 20 mV decision of this phase arrives, and no wider, because they
* load the other phase's d (notes slicer-select-speed, slicer-select-late-dprev).
XPi1 fenb fen  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fenb inverter pull-up, 2x the NMOS: force mux, off the critical path
XNi1 fenb fen  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ fenb inverter pull-down, minimum: off the critical path
* AOI22
XNf1 selb fval nf1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ AOI22 fen & fval stack, 1 um NMOS: off the critical path
XNf2 nf1  fen  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ AOI22 fen & fval stack, 1 um NMOS, as Nf1
XNf3 selb dprev nf2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ AOI22 fenb & dprev stack, 1.5 um NMOS: dprev (later input) next to selb, pulls selb down from a dprev 0.3 V short of vdd
XNf4 nf2  fenb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ AOI22 fenb & dprev stack, 2 um NMOS: the stack's resistance, without loading dprev
* AOI22 pull-up
XPf1 selb fval pf1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ AOI22 pull-up (fval | fen), 3 um PMOS stack: the on device in series with dprev's
XPf2 selb fen  pf1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ AOI22 pull-up (fval | fen), 3 um, as Pf1
XPf3 pf1  dprev vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ AOI22 pull-up (dprev | fenb), 2.5 um PMOS stack, in series with the 3 um Pf2
XPf4 pf1  fenb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ AOI22 pull-up (dprev | fenb), 2 um: fenb is static in operation
* sel = not selb
XPi2 sel  selb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sel = not selb pull-up, 2 um: 2x the NMOS
XNi2 sel  selb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sel = not selb pull-down, 1 um: half the PMOS

* --- enables
* A clock edge reaches d through three stages (NAND, inverter, clocked inverter), which is the
* contamination delay that the demux's hold needs (50 ps or more).
XPg1 gpb  ck   vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND(ck, sel) pull-up on ck, 3 um: with 1 um the latch stayed open about 300 ps after ck fell at ss
XPg2 gpb  sel  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND(ck, sel) pull-up on sel, 3 um, as Pg1
XNg1 gpb  ck   ng1 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ NAND(ck, sel) stack on ck, 2.2 um NMOS: the widest that tier 2 holds
XNg2 ng1  sel  vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ NAND(ck, sel) stack on sel (early), 2.2 um, as Ng1
XPg3 gp   gpb  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gp = not gpb pull-up, 3 um: drives the 4 um Na1
XNg3 gp   gpb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gp = not gpb pull-down, 2 um
XPg4 gmb  ck   vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND(ck, selb) pull-up on ck, 3 um, matched to Pg1
XPg5 gmb  selb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND(ck, selb) pull-up on selb, 3 um, matched to Pg2
XNg4 gmb  ck   ng2 vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ NAND(ck, selb) stack on ck, 2.2 um, matched to Ng1
XNg5 ng2  selb vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ NAND(ck, selb) stack on selb (early), 2.2 um, matched to Ng2
XPg6 gm   gmb  vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm = not gmb pull-up, 3 um: drives the 4 um Nb1, matched to Pg3
XNg6 gm   gmb  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm = not gmb pull-down, 2 um, matched to Ng3

* --- clocked inverters onto d
* The late data passes a single gate, next to d, with the enables next to the rails. d carries
* about 30 fF (the demux input and 20 um, the other phase's force mux and 30 um, the keeper and
* these drains).
XPa1 pa   gpb  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ enable gpb next to vdd, 6 um PMOS stack: ~45 ps edges on d (~30 fF)
XPa2 d    apb  pa  vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ data apb next to d (late), 6 um PMOS stack: ~45 ps edges
XNa2 d    apb  na  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data apb next to d (late), 4 um NMOS stack: ~45 ps edges
XNa1 na   gp   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable gp next to vss, 4 um NMOS stack
XPb1 pb   gmb  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ enable gmb next to vdd, 6 um, matched to Pa1
XPb2 d    amb  pb  vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ data amb next to d (late), 6 um, matched to Pa2
XNb2 d    amb  nb  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ data amb next to d (late), 4 um, matched to Na2
XNb1 nb   gm   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable gm next to vss, 4 um, matched to Na1

* --- keeper
XPk0 db   d    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ db = not d pull-up, minimum: keeper loop only
XNk0 db   d    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ db = not d pull-down, minimum: keeper loop only
XPk1 pk   ck   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper enable, on while ck low, minimum W, L 0.3: weak
XPk2 d    db   pk  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper pull-up db -> d, minimum W, L 0.3: weak
XNk2 d    db   nk  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper pull-down db -> d, minimum W, L 0.3: weak
XNk1 nk   ckb  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper enable, on while ckb high (ck low), minimum W, L 0.3: weak
.ends rx_sa_select

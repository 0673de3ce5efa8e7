************************************************************************************
* rx_ctle.spice          source-degenerated CTLE, 3-bit MIM boost
************************************************************************************
.subckt rx_ctle inp inn vop von cal c2 c1 c0 ibias vdd vss

* --- input pair
* lvt because the input common mode is 0.62 vdd (1.06 V at ss). The regular device needs VGS
* 0.9 V at 1.4 mA with 0.3 V of body bias, which would leave the sources at 0.2 V and the tails
* no room.
Xm1 von inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ 17.5 mS at 1.39 mA (gm/Id 12.5): gm RL covers DC gain and boost
Xm2 vop inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ matched to Xm1

* --- neutralisers
* Source and drain both sit on the opposite output, so the half-width device's two overlaps
* cancel the input device's gate-drain overlap, in cal and as Miller capacitance in use. They
* are off at every bias. The cancellation is sharp, about 1 mVppd of cal residue per micron of
* width: 29.8 um keeps every corner under 0.6 mVppd, which 29.7, 30 and 30.3 um did not.
Xnp vop inp vop vss sky130_fd_pr__nfet_01v8_lvt w=29.8 l=0.15 ad=8.642 as=8.642 pd=60.18 ps=60.18   $ cancels Xm1's Cgd
Xnn von inn von vss sky130_fd_pr__nfet_01v8_lvt w=29.8 l=0.15 ad=8.642 as=8.642 pd=60.18 ps=60.18   $ cancels Xm2's Cgd

* --- loads
* Rcm carries only the common-mode current (2.8 mA). It sets the output common mode at about
* vdd - 0.6 V without entering the differential gain or the output pole.
Xrl1a t vop vss sky130_fd_pr__res_high_po w=5.73 l=8.59   $ RL leg, 560 ohm (0.12 mA/um): RL = 280 ohm a side
Xrl1b t vop vss sky130_fd_pr__res_high_po w=5.73 l=8.59   $ RL leg, 560 ohm
Xrl2a t von vss sky130_fd_pr__res_high_po w=5.73 l=8.59   $ RL leg, 560 ohm
Xrl2b t von vss sky130_fd_pr__res_high_po w=5.73 l=8.59   $ RL leg, 560 ohm
Xrc1 vdd t vss sky130_fd_pr__res_high_po w=5.73 l=3.93   $ Rcm leg, 296 ohm: Rcm = 74 ohm (2.8 mA over 4 legs)
Xrc2 vdd t vss sky130_fd_pr__res_high_po w=5.73 l=3.93   $ Rcm leg
Xrc3 vdd t vss sky130_fd_pr__res_high_po w=5.73 l=3.93   $ Rcm leg
Xrc4 vdd t vss sky130_fd_pr__res_high_po w=5.73 l=3.93   $ Rcm leg

* --- degeneration
* Rs carries no dc current because the tails are split.
Xrs s1 s2 vss sky130_fd_pr__res_high_po w=5.73 l=7.88   $ Rs, 520 ohm: B = 1 + gm Rs/2 = 5.5

* --- boost capacitors
* With the node's parasitics the fixed part sets code 0 at 1.2 to 1.5 dB (ss to tt). A fixed
* 0.69 pF gave 2.4 dB at ss but left the ss span at 5.9 dB (doc/notes/frontend-ctle-span-ss.md).
Xcf1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85   $ fixed, 0.45 pF
Xcf2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85   $ fixed, 0.45 pF
* c0
Xc0p s1 a0p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c0 unit, 18.4 x 18.4 um: 0.69 pF
Xc0n s2 a0n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c0 unit
Xs0p a0p c0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ c0 switch, Ron ~20 ohm: Ron Cx = 14 ps (doubling it adds 0.3 dB at code 7, ss)
Xs0n a0n c0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ c0 switch
* c1
Xc1p1 s1 a1p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c1 unit 1 of 2
Xc1p2 s1 a1p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c1 unit 2 of 2
Xc1n1 s2 a1n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c1 unit 1 of 2
Xc1n2 s2 a1n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c1 unit 2 of 2
Xs1p a1p c1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ c1 switch, twice c0's: the same Ron Cx
Xs1n a1n c1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ c1 switch
* c2
Xc2p1 s1 a2p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 1 of 4
Xc2p2 s1 a2p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 2 of 4
Xc2p3 s1 a2p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 3 of 4
Xc2p4 s1 a2p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 4 of 4
Xc2n1 s2 a2n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 1 of 4
Xc2n2 s2 a2n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 2 of 4
Xc2n3 s2 a2n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 3 of 4
Xc2n4 s2 a2n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 4 of 4
Xs2p a2p c2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ c2 switch, four times c0's
Xs2n a2n c2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ c2 switch

* --- bias
* At ss the tails have only 0.30 V and sit near triode (1.26 mA against 1.39 at tt).
Xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ reference diode, 100 uA; L 0.5 for the mirror's output resistance
Xmt1 s1 nbm vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58   $ tail, 14 units, 1.4 mA
Xmt2 s2 nbm vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58   $ tail, 14 units, 1.4 mA
Xmtd sd ibias vss vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 ad=30.16 as=30.16 pd=208.58 ps=208.58   $ dummy tail, 26 units: cal CM +23 / +4 / +26 mV of normal at tt / ss / ff (28 gave -28 / -65)

* --- calibration steering
* In cal the main tails' gate line is pulled to vss and the main sources to vdd, which holds the
* pair hard off while its gates swing around 1.1 V. No switch sits on vop or von because only
* bias lines and source nodes are switched.
Xical calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cal inverter, minimum
Xicaln calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ cal inverter, minimum
Xpass ibias calb nbm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ passes the bias to the main tails when cal = 0
Xoff nbm cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ turns the main tails off when cal = 1
Xpu1 s1 calb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds s1 at vdd in cal: main pair hard off
Xpu2 s2 calb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds s2 at vdd in cal

* --- dummy pair
* In cal it carries the dummy tail's current, split equally between the loads, and holds the
* output within 20 mV of its normal common mode. Its mismatch is the output's offset in cal,
* which the slicer trim takes for zero.
Xd1 vop cal sd vss sky130_fd_pr__nfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ dummy, 1.3 mA in cal; 14/0.35 for 3.4x the area of 10/0.15 (6 mV sigma, note offset-ctle-cal-offset)
Xd2 von cal sd vss sky130_fd_pr__nfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ dummy, matched to Xd1

* --- estimated wire loads
Cwinp inp vss 6f    $ 30 um from rx_term to the gates
Cwinn inn vss 6f    $ 30 um
Cwop vop vss 8f     $ 40 um of output inside the block, to its pin
Cwon von vss 8f     $ 40 um
Cws1 s1 vss 4f      $ 20 um source strap to Rs and the capacitor bank
Cws2 s2 vss 4f      $ 20 um
Cwnb nbm vss 20f    $ 100 um of tail bias line
.ends rx_ctle

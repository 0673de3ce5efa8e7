* rx_ctle: continuous-time linear equaliser. Source-degenerated NMOS pair with split tails, a
* kit-poly degeneration resistor Rs between the sources and binary-weighted MIM capacitors from
* each source to vss, each section in series with an NMOS switch driven by c2 c1 c0.
* Budget (architecture, blocks, ports and budgets): code 0 peaks about 2 dB at 1 GHz over DC,
* code 7 >= 10 dB; DC gain -3..+3 dB; second pole >= 3 GHz; output CM 1.05..1.35 V; <= 3 mA;
* cal = 1 steers the tail current into a dummy pair (design review, R2) with >= 50 dB rejection.
*
* Half circuit, small signal (gm of the input device, RL the load, Rs/2 and Cx = the source
* node's capacitance to vss for the code, CL the output node's):
*   H(s) = gm RL / (1 + gm Rs/2) * (1 + s Rs/2 Cx) / (1 + s Rs/2 Cx / (1 + gm Rs/2)) / (1 + s RL CL)
* so the boost is B = 1 + gm Rs/2, the zero sits at 1/(2 pi Rs/2 Cx) and the DC gain is
* gm RL / B. Operating point at tt: 1.39 mA a side, gm = 17.5 mS, RL = 280 ohm, Rs = 520 ohm:
* B = 5.5 (14.8 dB). What reaches 1 GHz is less: the output pole (2.2 GHz at tt) and the input
* device's own output resistance (0.8 kohm at L = 0.15 um, no longer boosted by the degeneration
* once Cx shorts Rs) take about 4 dB. Cx: code 0 is the fixed 0.45 pF MIM plus the node's
* parasitics (tail and input-device junctions, switch drains through their MIM); each LSB adds
* 0.69 pF a side.
*
* Figures (ctle bench; signoff sim signoff/luavel.toml ctle --corner tt / ss / ff):
*   DC gain -1.74 / +0.06 / -2.52 dB; peaking at 1 GHz, code 0 1.51 / 1.23 / 1.01 dB,
*   code 7 10.29 / 8.26 / 10.11 dB, rising at every code; output CM 1.204 / 1.067 / 1.374 V;
*   2.79 / 2.52 / 2.89 mA; output pole 2.19 / 1.79 / 2.69 GHz; cal 0.52 / 0.23 / 0.41 mVppd
*   out for 800 / 866 / 732 mVppd in. Unmet budgets (doc/notes/frontend-ctle-budgets.md): code 7
*   at ss, the second pole, the output CM at ff.
*
* Load: RL = 280 ohm a side from a shared node t, and Rcm = 74 ohm from vdd to t. Rcm carries
* only the common-mode current (2.8 mA), so it sets the output CM (vdd - 1.4 mA * 280 -
* 2.8 mA * 74 = vdd - 0.6 V) without entering the differential gain or the output pole.
*
* Calibration (cal = 1): the two main tails' gate line nbm is pulled to vss and the dummy pair
* (gates on cal) carries the dummy tail's current, split equally between the two loads: the
* output stays near its CM (within 20 mV at every corner) with no signal path, and no switch
* sits on vop/von. The main pair's sources are pulled to vdd so the pair is hard off (its gates
* swing around 1.1 V). What feeds through is the main pair's gate-drain overlap: the cross-coupled
* neutralisers Xnp/Xnn (same L, half the width, source and drain on the opposite output: the
* same overlap) cancel it, and they also cancel the pair's Miller capacitance in normal use.
* The cancellation is sharp: 1 um of neutraliser width moves the cal residue by about 1 mVppd.
*
* Ports: inp inn (from rx_term, at vcm = 0.62*vdd), vop von (to the slicer quad; vop - von is in
* phase with inp - inn), cal, c2 c1 c0 (CMOS, c2 is the MSB), ibias (100 uA sunk into the pin),
* vdd, vss.

.subckt rx_ctle inp inn vop von cal c2 c1 c0 ibias vdd vss
* --- input pair: lvt because the input CM is only 0.62*vdd (1.06 V at ss); with the regular
* device's threshold (VGS 0.9 V at 1.4 mA and 0.3 V of body bias) the sources would sit at
* 0.2 V and leave the tails no room. W = 60 um: gm 17.5 mS at 1.39 mA (gm/Id 12.5), so that
* gm RL covers both the DC gain and B with RL small enough for the output pole.
Xm1 von inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ input device, 17.5 mS
Xm2 vop inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58   $ input device, 17.5 mS

* --- neutralisers: gate on one input, source and drain on the other output; half width, so
* its two overlaps equal the input device's one gate-drain overlap. Off at every bias. 29.8 um
* rather than 30 (scratch runs of the cal transient at ss: 0.12 mVppd at 29.7 um, 0.78 at 30,
* 1.46 at 30.3; at tt 0.77, 0.20, 0.45): 29.8 keeps every corner under 0.6 mVppd.
Xnp vop inp vop vss sky130_fd_pr__nfet_01v8_lvt w=29.8 l=0.15 ad=8.642 as=8.642 pd=60.18 ps=60.18   $ cancels Xm1's Cgd
Xnn von inn von vss sky130_fd_pr__nfet_01v8_lvt w=29.8 l=0.15 ad=8.642 as=8.642 pd=60.18 ps=60.18   $ cancels Xm2's Cgd

* --- loads: RL = 2 legs of 560 ohm (5.73 um wide, 0.12 mA/um each) a side; Rcm = 4 legs of 296
* (head 58.7 ohm + body 325 ohm/sq each, at tt)
Xrl1a t vop vss sky130_fd_pr__res_high_po w=5.73 l=8.59   $ RL leg, 560 ohm
Xrl1b t vop vss sky130_fd_pr__res_high_po w=5.73 l=8.59   $ RL leg, 560 ohm
Xrl2a t von vss sky130_fd_pr__res_high_po w=5.73 l=8.59   $ RL leg, 560 ohm
Xrl2b t von vss sky130_fd_pr__res_high_po w=5.73 l=8.59   $ RL leg, 560 ohm
Xrc1 vdd t vss sky130_fd_pr__res_high_po w=5.73 l=3.93   $ Rcm leg, 296 ohm (2.8 mA over 4 legs)
Xrc2 vdd t vss sky130_fd_pr__res_high_po w=5.73 l=3.93   $ Rcm leg
Xrc3 vdd t vss sky130_fd_pr__res_high_po w=5.73 l=3.93   $ Rcm leg
Xrc4 vdd t vss sky130_fd_pr__res_high_po w=5.73 l=3.93   $ Rcm leg

* --- degeneration: Rs = 520 ohm between the sources (no dc current: the tails are split)
Xrs s1 s2 vss sky130_fd_pr__res_high_po w=5.73 l=7.88   $ Rs, 520 ohm: B = 1 + gm Rs/2 = 5.5

* --- boost capacitors: MIM from each source to a switched node, unit 18.4 x 18.4 um (0.69 pF)
* Fixed part: with the node's parasitics it sets code 0 at 1.2..1.5 dB (ss..tt); 0.69 pF here
* gave 2.4 dB at ss but left the ss span at 5.9 dB (doc/notes/frontend-ctle-span-ss.md).
Xcf1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85   $ fixed, 0.45 pF
Xcf2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85   $ fixed, 0.45 pF
* c0: one unit a side, switch W = 12 um (Ron about 20 ohm: Ron Cx = 14 ps, a zero far above
* 1 GHz; doubling every switch adds only 0.3 dB to code 7 at ss)
Xc0p s1 a0p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c0 unit
Xc0n s2 a0n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c0 unit
Xs0p a0p c0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ c0 switch, Ron ~20 ohm
Xs0n a0n c0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ c0 switch
* c1: two units a side, switch twice as wide (same Ron Cx)
Xc1p1 s1 a1p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c1 unit 1 of 2
Xc1p2 s1 a1p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c1 unit 2 of 2
Xc1n1 s2 a1n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c1 unit 1 of 2
Xc1n2 s2 a1n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c1 unit 2 of 2
Xs1p a1p c1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ c1 switch
Xs1n a1n c1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ c1 switch
* c2: four units a side, switch four times as wide
Xc2p1 s1 a2p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 1 of 4
Xc2p2 s1 a2p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 2 of 4
Xc2p3 s1 a2p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 3 of 4
Xc2p4 s1 a2p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 4 of 4
Xc2n1 s2 a2n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 1 of 4
Xc2n2 s2 a2n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 2 of 4
Xc2n3 s2 a2n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 3 of 4
Xc2n4 s2 a2n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4   $ c2 unit 4 of 4
Xs2p a2p c2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ c2 switch
Xs2n a2n c2 vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58   $ c2 switch

* --- bias: 100 uA into a diode of one unit (4 um / 0.5 um); L = 0.5 um for the mirror's output
* resistance. Tails 14 units (1.39 mA at tt; 1.26 mA at ss, where the tails have only 0.30 V
* and are near triode) each; dummy tail 26 units: its drain sits higher than the main tails', so
* 26 units give the cal CM within +23 / +4 / +26 mV of the normal CM at tt / ss / ff with the
* 14/0.35 um dummy pair (28 gave -28 / -65 mV at tt / ss with the earlier 10/0.15 um pair).
Xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ reference diode, 100 uA
Xmt1 s1 nbm vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58   $ tail, 14 units, 1.4 mA
Xmt2 s2 nbm vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58   $ tail, 14 units, 1.4 mA
Xmtd sd ibias vss vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 ad=30.16 as=30.16 pd=208.58 ps=208.58   $ dummy tail, 26 units

* --- calibration steering (static: only bias lines and source nodes are switched)
Xical calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cal inverter, minimum
Xicaln calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ cal inverter, minimum
Xpass ibias calb nbm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ passes the bias to the main tails when cal = 0
Xoff nbm cal vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ turns the main tails off when cal = 1
Xpu1 s1 calb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds s1 at vdd in cal: main pair hard off
Xpu2 s2 calb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ holds s2 at vdd in cal
* dummy pair: on only in cal (gates on cal), drains split equally between the loads. Its mismatch
* is the output's offset in cal, which the trim takes for zero: at 10/0.15 um it was 6 mV sigma
* (note offset-ctle-cal-offset); 14/0.35 um gives 3.4 times the area and a larger overdrive
Xd1 vop cal sd vss sky130_fd_pr__nfet_01v8 w=14 l=0.35 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ dummy, about 1.3 mA in cal; 14/0.35: cal CM within +26 mV of normal at every corner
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

Luavel slicer bench: decision time, contamination delay, kickback and threshold gain of rx_slicer_quad

* The quad as the lane uses it: the CTLE output drives inp/inn through its load (about 350 ohm a
* side, 80 fF of its own drain and wire at the pin), the four rx_thdac outputs drive the threshold
* pins through 350 ohm (the DAC's output sits on a replica of the CTLE load; 20 fF of wire each),
* rx_clkbuf's last stages drive the clocks (two kit inverters per clock, 5/2.5 and 20/10 um, from
* a 50 ps ideal edge behind 50 ohm: 20-80% edges of about 54 ps at the pins at ss, the clock
* buffer's 60 ps budget), and each of d0/d180 carries rx_demux4's input
* latch (5 fF) and 20 um of wire (4 fF); the other select latch is inside the quad.
*
* Part 1 (1..22.5 ns), loop closed: slicer thresholds +-100 mV (0 = A0+ +100, 1 = A0- -100,
* 2 = A1+ +100, 3 = A1- -100). The input steps 250 ps before each sampling edge (ck0 rises at
* 1, 2, 3 .. ns, ck180 at 1.5, 2.5 ..). Each of eight cases sets the phase's previous decision
* to the opposite of the expected one and the other phase's bit to the wanted select with
* +-300 mV bits, then puts the input 20 mV past the selected threshold:
*   +120 mV over +100 (1), +80 under +100 (0), -80 over -100 (1), -120 under -100 (0),
* once on each phase. Two more cases (15.5..19 ns) leave A+ and A- disagreeing (0 mV), then flip
* the select, so the latch passes the other slicer's old decision at its clock edge: the
* contamination delay. 19.5..22.5 ns holds 0 mVd still for the kickback.
* Part 2 (22.5..83.3 ns): both phases forced to their "+" slicer (f0en = f1en = 1, fval = 1);
* the input ramps +70 -> +130 mV with th0 = th2 = +100 mV, then -130 -> -70 mV with -100 mV
* (2 mV a decision): the trip points' distance over the thresholds' is the threshold gain.
*
* slicer_post reads slicer.txt and prints tdec_ps (worst of both signs), tdec_pos_ps,
* tdec_neg_ps, tcd_ps, kickback_mvd and threshold_gain.

.param vcm = 1.2
.param th = 0.1
.param rs = 350

Xdut inp inn t0p t0n t1p t1n t2p t2n t3p t3n ck0 ck0b ck180 ck180b f0en f0val f1en f1val d0 d180
+ vdd 0 rx_slicer_quad

Vdd vdd 0 {vdd}

* --- data input: CTLE output as a Thevenin source, 350 ohm a side
Vcm cm 0 {vcm}
Vinp srcp cm PWL(
+ 0n -150m 1.22n -150m 1.28n -150m 1.72n -150m 1.78n -150m 2.22n -150m 2.28n -150m 2.72n -150m
+ 2.78n -150m 3.22n -150m 3.28n 150m 3.72n 150m 3.78n 60m 4.22n 60m 4.28n -150m 4.72n -150m
+ 4.78n 150m 5.22n 150m 5.28n 60m 5.72n 60m 5.78n 150m 6.22n 150m 6.28n 150m 6.72n 150m
+ 6.78n 40m 7.22n 40m 7.28n 150m 7.72n 150m 7.78n 150m 8.22n 150m 8.28n 40m 8.72n 40m
+ 8.78n -150m 9.22n -150m 9.28n -150m 9.72n -150m 9.78n -40m 10.22n -40m 10.28n -150m
+ 10.72n -150m 10.78n -150m 11.22n -150m 11.28n -40m 11.72n -40m 11.78n 150m 12.22n 150m
+ 12.28n -150m 12.72n -150m 12.78n -60m 13.22n -60m 13.28n 150m 13.72n 150m 13.78n -150m
+ 14.22n -150m 14.28n -60m 14.72n -60m 14.78n 150m 15.22n 150m 15.28n 0m 15.72n 0m
+ 15.78n -150m 16.22n -150m 16.28n 150m 16.72n 150m 16.78n 150m 17.22n 150m 17.28n 150m
+ 17.72n 150m 17.78n 0m 18.22n 0m 18.28n -150m 18.72n -150m 18.78n 150m 19.22n 150m 19.28n 0m
+ 19.72n 0m 19.78n 0m 20.22n 0m 20.28n 0m 20.72n 0m 20.78n 0m 21.22n 0m 21.28n 0m 21.72n 0m
+ 21.78n 0m 22.22n 0m 22.28n 35m 52.28n 65m 53.25n 65m 53.31n -65m 83.31n -35m)
Vinn srcn cm PWL(
+ 0n 150m 1.22n 150m 1.28n 150m 1.72n 150m 1.78n 150m 2.22n 150m 2.28n 150m 2.72n 150m
+ 2.78n 150m 3.22n 150m 3.28n -150m 3.72n -150m 3.78n -60m 4.22n -60m 4.28n 150m 4.72n 150m
+ 4.78n -150m 5.22n -150m 5.28n -60m 5.72n -60m 5.78n -150m 6.22n -150m 6.28n -150m
+ 6.72n -150m 6.78n -40m 7.22n -40m 7.28n -150m 7.72n -150m 7.78n -150m 8.22n -150m 8.28n -40m
+ 8.72n -40m 8.78n 150m 9.22n 150m 9.28n 150m 9.72n 150m 9.78n 40m 10.22n 40m 10.28n 150m
+ 10.72n 150m 10.78n 150m 11.22n 150m 11.28n 40m 11.72n 40m 11.78n -150m 12.22n -150m
+ 12.28n 150m 12.72n 150m 12.78n 60m 13.22n 60m 13.28n -150m 13.72n -150m 13.78n 150m
+ 14.22n 150m 14.28n 60m 14.72n 60m 14.78n -150m 15.22n -150m 15.28n -0m 15.72n -0m
+ 15.78n 150m 16.22n 150m 16.28n -150m 16.72n -150m 16.78n -150m 17.22n -150m 17.28n -150m
+ 17.72n -150m 17.78n -0m 18.22n -0m 18.28n 150m 18.72n 150m 18.78n -150m 19.22n -150m
+ 19.28n -0m 19.72n -0m 19.78n -0m 20.22n -0m 20.28n -0m 20.72n -0m 20.78n -0m 21.22n -0m
+ 21.28n -0m 21.72n -0m 21.78n -0m 22.22n -0m 22.28n -35m 52.28n -65m 53.25n -65m 53.31n 65m
+ 83.31n 35m)
Rinp srcp inp {rs}
Rinn srcn inn {rs}
Cinp inp 0 80f   $ CTLE drain and output wire at the pin
Cinn inn 0 80f

* --- thresholds through the DAC's output impedance; th0 and th2 flip to -th for the second ramp
Vt0p s0p 0 PWL(0 {vcm+th/2} 53.25n {vcm+th/2} 53.31n {vcm-th/2})
Vt0n s0n 0 PWL(0 {vcm-th/2} 53.25n {vcm-th/2} 53.31n {vcm+th/2})
Vt1p s1p 0 {vcm-th/2}
Vt1n s1n 0 {vcm+th/2}
Vt2p s2p 0 PWL(0 {vcm+th/2} 53.25n {vcm+th/2} 53.31n {vcm-th/2})
Vt2n s2n 0 PWL(0 {vcm-th/2} 53.25n {vcm-th/2} 53.31n {vcm+th/2})
Vt3p s3p 0 {vcm-th/2}
Vt3n s3n 0 {vcm+th/2}
Rt0p s0p t0p {rs}
Rt0n s0n t0n {rs}
Rt1p s1p t1p {rs}
Rt1n s1n t1n {rs}
Rt2p s2p t2p {rs}
Rt2n s2n t2n {rs}
Rt3p s3p t3p {rs}
Rt3n s3n t3n {rs}
Ct0p t0p 0 20f
Ct0n t0n 0 20f
Ct1p t1p 0 20f
Ct1n t1n 0 20f
Ct2p t2p 0 20f
Ct2n t2n 0 20f
Ct3p t3p 0 20f
Ct3n t3n 0 20f

* --- force pins from the logic (CMOS through 1 kohm, 60 ps edges): forced from 22.2 ns
Vf0en sf0en 0 PWL(0 0 22.17n 0 22.23n {vdd})
Vf1en sf1en 0 PWL(0 0 22.17n 0 22.23n {vdd})
Vfval sfval 0 {vdd}
Rf0en sf0en f0en 1k
Rf1en sf1en f1en 1k
Rf0v  sfval f0val 1k
Rf1v  sfval f1val 1k

* --- clocks: rx_clkbuf's last two stages; ideal 1 GHz edges of 50 ps behind 50 ohm
Vc0  c0  0 PULSE(0 {vdd} 0.94n 50p 50p 450p 1n)
Vc0b c0b 0 PULSE({vdd} 0 0.94n 50p 50p 450p 1n)
Vc1  c1  0 PULSE(0 {vdd} 1.44n 50p 50p 450p 1n)
Vc1b c1b 0 PULSE({vdd} 0 1.44n 50p 50p 450p 1n)
Xb0  c0  ck0    vdd 0 clkdrv
Xb0b c0b ck0b   vdd 0 clkdrv
Xb1  c1  ck180  vdd 0 clkdrv
Xb1b c1b ck180b vdd 0 clkdrv

.subckt clkdrv a y vdd vss
Rs a a1 50
XP1 y1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN1 y1 a1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2 y  y1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2 y  y1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends clkdrv

* --- decision loads: rx_demux4's input latch and 20 um of wire
Cd0   d0   0 9f
Cd180 d180 0 9f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 83.4n 0 5p
let ck0 = v(ck0)
let ck180 = v(ck180)
let d0 = v(d0)
let d180 = v(d180)
let vin_src = v(srcp) - v(srcn)
let vin_pin = v(inp) - v(inn)
let th0 = v(s0p) - v(s0n)
let th1 = v(s1p) - v(s1n)
let th2 = v(s2p) - v(s2n)
let th3 = v(s3p) - v(s3n)
let f0en = v(f0en)
let f0val = v(f0val)
let f1en = v(f1en)
let f1val = v(f1val)
wrdata slicer.txt ck0 ck180 d0 d180 vin_src vin_pin th0 th1 th2 th3 f0en f0val f1en f1val
.endc
.end

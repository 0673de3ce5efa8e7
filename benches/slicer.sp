Luavel slicer bench: decision time, contamination delay, kickback and threshold gain of rx_slicer_quad
************************************************************************************
* slicer.sp              the quad in its bank, thresholds from rx_thdac
************************************************************************************
* the bank is a level above the listed cells
.include $ROOT/analog/rx_slicer_bank.spice

.param vcm = 1.2
.param ch = 41
.param thp = 0.1
.param thm = -0.1
.param rs = 350
.param tck = 0.73n   $ puts ck0 at the quad on whole nanoseconds at ss (rx_clkbuf delay)

* --- device under test
* The bank's own DACs drive the thresholds (12.7 kohm and about 330 fF a side), and the
* kickback into them is the real one.
Xbank inp inn
+ s0c8 s0c7 s0c6 s0c5 s0c4 s0c3 s0c2 s0c1 s0c0
+ s1c8 s1c7 s1c6 s1c5 s1c4 s1c3 s1c2 s1c1 s1c0
+ s2c8 s2c7 s2c6 s2c5 s2c4 s2c3 s2c2 s2c1 s2c0
+ s3c8 s3c7 s3c6 s3c5 s3c4 s3c3 s3c2 s3c1 s3c0
+ ib0 ib1 ib2 ib3 ck0 ck0b ck180 ck180b f0en f0val f1en f1val d0 d180 vddd vdd 0 rx_slicer_bank

Vdd  vdd  0 {vdd}
Vddd vddd 0 {vdd}

* --- data input through the CTLE's output impedance
* The source sits at the CTLE's own output common mode (vcm, from the reference CTLE below)
* because the DAC's output sits at its replica of it and the aux pair's gm against the main
* pair's follows the difference.
Vcm cm 0 {vcm}

* input pattern
* Until 33.7 ns the loop is closed and the input steps 250 ps before each sampling edge. Until
* 15 ns eight cases each set the phase's previous decision opposite to the expected one, select a
* slicer with a 150 mVd bit of the other phase and put the input 20 mV past its threshold. Two
* more (15.5 to 19 ns) leave A+ and A- disagreeing and flip the select, for the contamination
* delay, and 19.5 to 22.5 ns hold 0 mVd for the kickback. From 23.3 to 32.2 ns every bit is
* 20 mV past the threshold that the bit before it selects, with the decisions 101101001101101001.
* Four of them, one of each sign on each phase, follow a late decision of the other phase that
* moves their select, and lie between the two thresholds, so the slicer that was selected before
* decides the other way. From 33.7 ns both phases are forced, first to their "+" slicer while
* the input ramps 30 mV either side of thp, then to their "-" slicer around thm, 2 mV a decision.
Vinp srcp cm PWL(
+ 0n -150m 1.22n -150m 1.28n -150m 1.72n -150m 1.78n -150m 2.22n -150m 2.28n -150m 2.72n -150m
+ 2.78n -150m 3.22n -150m 3.28n 150m 3.72n 150m 3.78n {(thp+0.02)/2} 4.22n {(thp+0.02)/2} 4.28n -150m 4.72n -150m
+ 4.78n 150m 5.22n 150m 5.28n {(thp+0.02)/2} 5.72n {(thp+0.02)/2} 5.78n 150m 6.22n 150m 6.28n 150m 6.72n 150m
+ 6.78n {(thp-0.02)/2} 7.22n {(thp-0.02)/2} 7.28n 150m 7.72n 150m 7.78n 150m 8.22n 150m 8.28n {(thp-0.02)/2} 8.72n {(thp-0.02)/2}
+ 8.78n -150m 9.22n -150m 9.28n -150m 9.72n -150m 9.78n {(thm+0.02)/2} 10.22n {(thm+0.02)/2} 10.28n -150m
+ 10.72n -150m 10.78n -150m 11.22n -150m 11.28n {(thm+0.02)/2} 11.72n {(thm+0.02)/2} 11.78n 150m 12.22n 150m
+ 12.28n -150m 12.72n -150m 12.78n {(thm-0.02)/2} 13.22n {(thm-0.02)/2} 13.28n 150m 13.72n 150m 13.78n -150m
+ 14.22n -150m 14.28n {(thm-0.02)/2} 14.72n {(thm-0.02)/2} 14.78n 150m 15.22n 150m 15.28n 0m 15.72n 0m
+ 15.78n -150m 16.22n -150m 16.28n 150m 16.72n 150m 16.78n 150m 17.22n 150m 17.28n 150m
+ 17.72n 150m 17.78n 0m 18.22n 0m 18.28n -150m 18.72n -150m 18.78n 150m 19.22n 150m 19.28n 0m
+ 19.72n 0m 19.78n 0m 20.22n 0m 20.28n 0m 20.72n 0m 20.78n 0m 21.22n 0m 21.28n 0m 21.72n 0m
+ 21.78n 0m 22.22n 0m
+ 22.28n {0.15/2} 22.72n {0.15/2} 22.78n {0.14/2} 23.22n {0.14/2} 23.28n {(thp+0.02)/2}
+ 23.72n {(thp+0.02)/2} 23.78n {(thp-0.02)/2} 24.22n {(thp-0.02)/2} 24.28n {(thm+0.02)/2}
+ 24.72n {(thm+0.02)/2} 24.78n {(thp+0.02)/2} 25.22n {(thp+0.02)/2} 25.28n {(thp-0.02)/2}
+ 25.72n {(thp-0.02)/2} 25.78n {(thm+0.02)/2} 26.22n {(thm+0.02)/2} 26.28n {(thp-0.02)/2}
+ 26.72n {(thp-0.02)/2} 26.78n {(thm-0.02)/2} 27.22n {(thm-0.02)/2} 27.28n {(thm+0.02)/2}
+ 27.72n {(thm+0.02)/2} 27.78n {(thp+0.02)/2} 28.22n {(thp+0.02)/2} 28.28n {(thp-0.02)/2}
+ 28.72n {(thp-0.02)/2} 28.78n {(thm+0.02)/2} 29.22n {(thm+0.02)/2} 29.28n {(thp+0.02)/2}
+ 29.72n {(thp+0.02)/2} 29.78n {(thp-0.02)/2} 30.22n {(thp-0.02)/2} 30.28n {(thm+0.02)/2}
+ 30.72n {(thm+0.02)/2} 30.78n {(thp-0.02)/2} 31.22n {(thp-0.02)/2} 31.28n {(thm-0.02)/2}
+ 31.72n {(thm-0.02)/2} 31.78n {(thm+0.02)/2} 32.22n {(thm+0.02)/2} 32.28n {0.15/2} 32.72n {0.15/2}
+ 32.78n {-0.15/2} 33.22n {-0.15/2}
+ 33.28n 0m 33.72n 0m 33.78n {(thp-0.03)/2} 63.78n {(thp+0.03)/2} 64.75n {(thp+0.03)/2} 64.81n {(thm-0.03)/2}
+ 94.81n {(thm+0.03)/2})
Vinn srcn cm PWL(
+ 0n 150m 1.22n 150m 1.28n 150m 1.72n 150m 1.78n 150m 2.22n 150m 2.28n 150m 2.72n 150m
+ 2.78n 150m 3.22n 150m 3.28n -150m 3.72n -150m 3.78n {-(thp+0.02)/2} 4.22n {-(thp+0.02)/2} 4.28n 150m 4.72n 150m
+ 4.78n -150m 5.22n -150m 5.28n {-(thp+0.02)/2} 5.72n {-(thp+0.02)/2} 5.78n -150m 6.22n -150m 6.28n -150m
+ 6.72n -150m 6.78n {-(thp-0.02)/2} 7.22n {-(thp-0.02)/2} 7.28n -150m 7.72n -150m 7.78n -150m 8.22n -150m 8.28n {-(thp-0.02)/2}
+ 8.72n {-(thp-0.02)/2} 8.78n 150m 9.22n 150m 9.28n 150m 9.72n 150m 9.78n {-(thm+0.02)/2} 10.22n {-(thm+0.02)/2} 10.28n 150m
+ 10.72n 150m 10.78n 150m 11.22n 150m 11.28n {-(thm+0.02)/2} 11.72n {-(thm+0.02)/2} 11.78n -150m 12.22n -150m
+ 12.28n 150m 12.72n 150m 12.78n {-(thm-0.02)/2} 13.22n {-(thm-0.02)/2} 13.28n -150m 13.72n -150m 13.78n 150m
+ 14.22n 150m 14.28n {-(thm-0.02)/2} 14.72n {-(thm-0.02)/2} 14.78n -150m 15.22n -150m 15.28n -0m 15.72n -0m
+ 15.78n 150m 16.22n 150m 16.28n -150m 16.72n -150m 16.78n -150m 17.22n -150m 17.28n -150m
+ 17.72n -150m 17.78n -0m 18.22n -0m 18.28n 150m 18.72n 150m 18.78n -150m 19.22n -150m
+ 19.28n -0m 19.72n -0m 19.78n -0m 20.22n -0m 20.28n -0m 20.72n -0m 20.78n -0m 21.22n -0m
+ 21.28n -0m 21.72n -0m 21.78n -0m 22.22n -0m
+ 22.28n {-0.15/2} 22.72n {-0.15/2} 22.78n {-0.14/2} 23.22n {-0.14/2} 23.28n {-(thp+0.02)/2}
+ 23.72n {-(thp+0.02)/2} 23.78n {-(thp-0.02)/2} 24.22n {-(thp-0.02)/2} 24.28n {-(thm+0.02)/2}
+ 24.72n {-(thm+0.02)/2} 24.78n {-(thp+0.02)/2} 25.22n {-(thp+0.02)/2} 25.28n {-(thp-0.02)/2}
+ 25.72n {-(thp-0.02)/2} 25.78n {-(thm+0.02)/2} 26.22n {-(thm+0.02)/2} 26.28n {-(thp-0.02)/2}
+ 26.72n {-(thp-0.02)/2} 26.78n {-(thm-0.02)/2} 27.22n {-(thm-0.02)/2} 27.28n {-(thm+0.02)/2}
+ 27.72n {-(thm+0.02)/2} 27.78n {-(thp+0.02)/2} 28.22n {-(thp+0.02)/2} 28.28n {-(thp-0.02)/2}
+ 28.72n {-(thp-0.02)/2} 28.78n {-(thm+0.02)/2} 29.22n {-(thm+0.02)/2} 29.28n {-(thp+0.02)/2}
+ 29.72n {-(thp+0.02)/2} 29.78n {-(thp-0.02)/2} 30.22n {-(thp-0.02)/2} 30.28n {-(thm+0.02)/2}
+ 30.72n {-(thm+0.02)/2} 30.78n {-(thp-0.02)/2} 31.22n {-(thp-0.02)/2} 31.28n {-(thm-0.02)/2}
+ 31.72n {-(thm-0.02)/2} 31.78n {-(thm+0.02)/2} 32.22n {-(thm+0.02)/2} 32.28n {-0.15/2}
+ 32.72n {-0.15/2} 32.78n {--0.15/2} 33.22n {--0.15/2}
+ 33.28n -0m 33.72n -0m 33.78n {-(thp-0.03)/2} 63.78n {-(thp+0.03)/2} 64.75n {-(thp+0.03)/2} 64.81n {-(thm-0.03)/2}
+ 94.81n {-(thm+0.03)/2})
Rinp srcp inp {rs}
Rinn srcn inn {rs}
Cinp inp 0 80f   $ CTLE drain and output wire at the pin
Cinn inn 0 80f

* --- reference CTLE at code 0
* quiet and out of the signal path, for its output common mode at the op
Xrterm rtp rtn rvcm vdd 0 rx_term
Xrctle rtp rtn rop ron 0 0 0 0 ribias vddc 0 rx_ctle
Vddc vddc 0 {vdd}
Ibc  vddc ribias 100u     $ bench reference, Norton
Rbc  vddc ribias 1Meg
Crop rop 0 150f           $ the quad's input load, as in the ctle bench
Cron ron 0 150f

* --- DAC codes and bench references
* Codes +ch on the "+" slicers and -ch on the "-" slicers, with ch set in the control block for
* about +-100 mV at the corner's LSB.
Xcode0 s0c8 s0c7 s0c6 s0c5 s0c4 s0c3 s0c2 s0c1 s0c0 vdd 0 code9 c={ch}
Xcode1 s1c8 s1c7 s1c6 s1c5 s1c4 s1c3 s1c2 s1c1 s1c0 vdd 0 code9 c={-ch}
Xcode2 s2c8 s2c7 s2c6 s2c5 s2c4 s2c3 s2c2 s2c1 s2c0 vdd 0 code9 c={ch}
Xcode3 s3c8 s3c7 s3c6 s3c5 s3c4 s3c3 s3c2 s3c1 s3c0 vdd 0 code9 c={-ch}
Ib0 vddd ib0 100u
Rb0 vddd ib0 1Meg
Ib1 vddd ib1 100u
Rb1 vddd ib1 1Meg
Ib2 vddd ib2 100u
Rb2 vddd ib2 1Meg
Ib3 vddd ib3 100u
Rb3 vddd ib3 1Meg

* a signed 9-bit code as static CMOS levels behind 1 kohm (two's complement, b8 the sign)
.subckt code9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vdd vss c=0
.param u = {c + 512 - 512*floor((c + 512)/512)}
V8 s8 vss {vdd*(floor(u/256) - 2*floor(u/512))}
V7 s7 vss {vdd*(floor(u/128) - 2*floor(u/256))}
V6 s6 vss {vdd*(floor(u/64) - 2*floor(u/128))}
V5 s5 vss {vdd*(floor(u/32) - 2*floor(u/64))}
V4 s4 vss {vdd*(floor(u/16) - 2*floor(u/32))}
V3 s3 vss {vdd*(floor(u/8) - 2*floor(u/16))}
V2 s2 vss {vdd*(floor(u/4) - 2*floor(u/8))}
V1 s1 vss {vdd*(floor(u/2) - 2*floor(u/4))}
V0 s0 vss {vdd*(u - 2*floor(u/2))}
R8 s8 b8 1k
R7 s7 b7 1k
R6 s6 b6 1k
R5 s5 b5 1k
R4 s4 b4 1k
R3 s3 b3 1k
R2 s2 b2 1k
R1 s1 b1 1k
R0 s0 b0 1k
.ends code9

* --- force pins behind 1 kohm
* forced from 33.7 ns, to the "-" slicers from 64.75 ns
Vf0en sf0en 0 PWL(0 0 33.67n 0 33.73n {vdd})
Vf1en sf1en 0 PWL(0 0 33.67n 0 33.73n {vdd})
Vfval sfval 0 PWL(0 {vdd} 64.72n {vdd} 64.78n 0)
Rf0en sf0en f0en 1k
Rf1en sf1en f1en 1k
Rf0v  sfval f0val 1k
Rf1v  sfval f1val 1k

* --- clocks, dividers and demux, as in rx_lane
* rx_clkbuf from two complementary 1 GHz phases through 50 ohm with 50 ps edges. Its outputs and
* d0, d180 carry the lane's dividers, load generator, retiming latch, demuxes and wires.
Vc0   c0s 0 PULSE(0 {vdd} {tck} 50p 50p 450p 1n)
Vc180 c1s 0 PULSE(0 {vdd} {tck + 0.5n} 50p 50p 450p 1n)
Rc0   c0s ck0_in 50
Rc180 c1s ck180_in 50
Xclk  ck0_in ck180_in ck0 ck0b ck180 ck180b vdd 0 rx_clkbuf
Vrst  rsts 0 PWL(0 0 0.5n 0 0.6n {vdd})
Rrst  rsts rstb 200
Xdiv1 ck0 ck0b ck500 ck500b rstb vdd 0 rx_div2
Xdiv2 ck500 ck500b ck250 ck250b rstb vdd 0 rx_div2
Xldg  ck0 ck0b ck500 ck250 ld rstb vdd 0 rx_ldgen
Cw250 ck250 0 20f     $ 100 um to the logic's clock pin
Cwd0   d0 0 6f        $ 30 um from the quad to the phase-0 demux
Cwd180 d180 0 6f      $ 30 um from the quad to the retiming latch
Xrt   d180 ck0 ck0b d180r vdd 0 rx_retime
Xdm0  d0 ck0 ck0b ld q7 q5 q3 q1 rstb vdd 0 rx_demux4
Xdm1  d180r ck0 ck0b ld q6 q4 q2 q0 rstb vdd 0 rx_demux4
Cw180r d180r 0 4f     $ 20 um from the retiming latch to its demux
Cq0 q0 0 20f          $ 100 um to the logic, each bit
Cq1 q1 0 20f
Cq2 q2 0 20f
Cq3 q3 0 20f
Cq4 q4 0 20f
Cq5 q5 0 20f
Cq6 q6 0 20f
Cq7 q7 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the input's common mode from the CTLE; the codes for about +-100 mV at this corner; the
* input's levels from the DAC outputs
op
let x = (v(rop) + v(ron)) / 2
alterparam vcm = $&x
let y = 1e3 * x
echo "vcm_mv = $&y"
reset
op
let tp = (v(xbank.th0p) - v(xbank.th0n) + v(xbank.th2p) - v(xbank.th2n)) / 2
let c = floor(41 * 0.1 / tp + 0.5)
alterparam ch = $&c
reset
op
let tp = (v(xbank.th0p) - v(xbank.th0n) + v(xbank.th2p) - v(xbank.th2n)) / 2
let tm = (v(xbank.th1p) - v(xbank.th1n) + v(xbank.th3p) - v(xbank.th3n)) / 2
let x = tp * 1e3
echo "thp_mv = $&x"
let x = tm * 1e3
echo "thm_mv = $&x"
echo "code_h = $&c"
alterparam thp = $&tp
alterparam thm = $&tm
reset
save ck0 ck180 d0 d180 srcp srcn inp inn f0en f0val f1en f1val xbank.th0p xbank.th0n xbank.th1p xbank.th1n xbank.th2p xbank.th2n xbank.th3p xbank.th3n
tran 2p 94.9n 0 5p
let ck0 = v(ck0)
let ck180 = v(ck180)
let d0 = v(d0)
let d180 = v(d180)
let vin_src = v(srcp) - v(srcn)
let vin_pin = v(inp) - v(inn)
let th0 = v(xbank.th0p) - v(xbank.th0n)
let th1 = v(xbank.th1p) - v(xbank.th1n)
let th2 = v(xbank.th2p) - v(xbank.th2n)
let th3 = v(xbank.th3p) - v(xbank.th3n)
let f0en = v(f0en)
let f0val = v(f0val)
let f1en = v(f1en)
let f1val = v(f1val)
wrdata slicer.txt ck0 ck180 d0 d180 vin_src vin_pin th0 th1 th2 th3 f0en f0val f1en f1val
.endc
.end

* rx_sa_strongarm: StrongARM comparator with an aux threshold pair in parallel with the main pair.
*
* ck high evaluates, ck low resets (xp, xn, p, q precharged to vdd). The aux pair is equal to the
* main pair and shares its tail, so the drain currents differ by gm*((inp - inn) - (thp - thn)):
* xn falls (and xp stays high) when (inp - inn) > (thp - thn), i.e. the decision 1 is xn low.
* Inputs sit at 1.05..1.35 V (CTLE output and DAC replica), so NMOS input pairs.
*
* Ports: inp inn   data input (CTLE output)
*        thp thn   threshold from rx_thdac; thp goes to the q side so that it subtracts
*        ck        evaluate while high (CMOS, from rx_clkbuf)
*        xp xn     outputs, both high in reset; xn low = 1, xp low = 0 (to the SR latch)
.subckt rx_sa_strongarm inp inn thp thn ck xp xn vdd vss
* tail: on while ck high; wide and short so that it does not limit the integration current at
* the lowest input common mode (1.05 V at ss: 441 ps with 8 um, 385 ps with 16 um on the schematic
* with estimated wires; note layout-quad-decision-time for the extracted quad)
XMt  tail ck   vss  vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ tail, 32 um, L min: the drawn quad's wiring needs the current (note layout-quad-decision-time)
* main pair: W*L = 2.4 um2 a device keeps its Vt sigma near 2.7 mV (Avt 3.36 mV*um and the
* kit's small-device factors); a Vt step on one input device moves the trip by 0.94 of it, so
* the four input devices give about 5 mV input-referred; L = 0.3 rather than 0.15 for matching
* at the same area with less drain capacitance on p and q
XM1  p    inp  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ main pair, 8 x 0.3 = 2.4 um2: Vt sigma ~2.7 mV, L 0.3 for less cap on p
XM2  q    inn  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ main pair, 8 x 0.3, matched to M1
* aux pair, equal to the main pair (threshold gain near 1 at the same common mode)
XM1a p    thn  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ aux pair (thn), equal to M1: threshold gain near 1
XM2a q    thp  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ aux pair (thp), equal to M2: threshold gain near 1
* no kickback dummies: four gate-to-drain dummies (half of M1, drain tied to source) took the
* kickback at the input from 23 to about 14 mVd, but on the drawn quad they cost 78 ps of decision
* time at ss (note layout-quad-decision-time); the kick at the thresholds is common mode once p
* and q have both fallen
* NMOS latch pair: a Vt step here moves the trip by 0.44 of it (offset bench with a 10 mV gate
* step, tt), so at 4 um (6.9 mV a device) it added 4.3 mV of offset sigma; 8 um (4.5 mV a
* device) brings that to 2.8 mV for 10 ps at ss. L min for regeneration speed
XM3  xn   xp   p    vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NMOS latch, 8 um (4.5 mV a device): 2.8 mV offset sigma, L min for speed
XM4  xp   xn   q    vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NMOS latch, 8 um, L min, matched to M3
* PMOS latch pair: restores the losing side to vdd; it turns on only late in the regeneration,
* so its mismatch hardly reaches the input (a 10 mV gate step moved the trip by < 0.3 mV) and
* minimum L with 3 um keeps xp/xn light
XM5  xn   xp   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS latch, 3 um L min: on late, little offset, keeps xn light
XM6  xp   xn   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS latch, 3 um L min, matched to M5
* reset switches: precharge the outputs and p/q within the 500 ps low phase. Each evaluation
* discharges xp/xn, p/q and the tail (about 100 fF a side), and at ss 125 C the tail switch's
* leakage keeps drawing on p/q through the input pair; with 1.5 um switches xn was still 50 mV
* low at the next edge after a 1 and p/q reached only 1.56 V, which gave 13 mV of hysteresis at
* ss (doc/notes/slicer-reset-memory). 3 um on all four: 1.3 mV.
XR1  xn   ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset xn, 3 um: 1.3 mV hysteresis at ss (13 mV with 1.5 um)
XR2  xp   ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset xp, 3 um, as R1
XR3  p    ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset p, 3 um, as R1
XR4  q    ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset q, 3 um, as R1
.ends rx_sa_strongarm

************************************************************************************
* rx_sa_strongarm.spice  StrongARM comparator with aux threshold pair
************************************************************************************
.subckt rx_sa_strongarm inp inn thp thn ck xp xn vdd vss

* --- tail
* Wide and short so that it does not limit the integration current at the lowest input common
* mode (1.05 V at ss), where 8 um gave 441 ps and 16 um 385 ps on the schematic.
XMt  tail ck   vss  vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ tail, 32 um, L min: the drawn quad's wiring needs the current (note layout-quad-decision-time)

* --- main pair
* NMOS because the inputs sit at 1.05 to 1.35 V. A Vt step on one input device moves the trip
* by 0.94 of it, and the four input devices give about 5 mV input-referred.
XM1  p    inp  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ main pair, 8 x 0.3 = 2.4 um2: Vt sigma ~2.7 mV, L 0.3 for less cap on p
XM2  q    inn  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ main pair, 8 x 0.3, matched to M1

* --- aux threshold pair
* It shares the tail, and the drain currents differ by gm ((inp - inn) - (thp - thn)). thp goes
* to the q side so that it subtracts, and xn falls for a 1.
XM1a p    thn  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ aux pair (thn), equal to M1: threshold gain near 1
XM2a q    thp  tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ aux pair (thp), equal to M2: threshold gain near 1
* No kickback dummies. Four gate-to-drain dummies took the kickback at the input from 23 to about
* 14 mVd, but on the drawn quad they cost 78 ps of decision time at ss (note
* layout-quad-decision-time). The kick at the thresholds is common mode once p and q have both
* fallen.

* --- NMOS latch
* A Vt step here moves the trip by 0.44 of it (offset bench, 10 mV gate step, tt). At 4 um
* (6.9 mV a device) the pair added 4.3 mV of offset sigma. 8 um brings it to 2.8 mV at a cost
* of 10 ps at ss.
XM3  xn   xp   p    vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NMOS latch, 8 um (4.5 mV a device): 2.8 mV offset sigma, L min for speed
XM4  xp   xn   q    vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ NMOS latch, 8 um, L min, matched to M3

* --- PMOS latch
* It turns on only late in the regeneration, and its mismatch hardly reaches the input (a 10 mV
* gate step moved the trip by less than 0.3 mV).
XM5  xn   xp   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS latch, 3 um L min: on late, little offset, keeps xn light
XM6  xp   xn   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ PMOS latch, 3 um L min, matched to M5

* --- resets
* At ss and 125 C the tail switch's leakage keeps drawing on p and q through the input pair.
* With 1.5 um switches xn was still 50 mV low at the next edge after a 1 and p and q reached only
* 1.56 V, which gave 13 mV of hysteresis (doc/notes/slicer-reset-memory).
XR1  xn   ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset xn, 3 um: 1.3 mV hysteresis at ss (13 mV with 1.5 um)
XR2  xp   ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset xp, 3 um, as R1
XR3  p    ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset p, 3 um, as R1
XR4  q    ck   vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reset q, 3 um, as R1
.ends rx_sa_strongarm

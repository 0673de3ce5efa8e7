************************************************************************************
* rx_thdac.spice         signed 9-bit current-steering threshold DAC
************************************************************************************
.include rx_thdac_inv.spice
.include rx_thdac_nand2.spice
.include rx_thdac_nor2.spice
.include rx_thdac_cell.spice

.subckt rx_thdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias vthp vthn vdd vss

* --- bias
* IREF is divided by 32 twice, through a PMOS fold into a unit diode of 32 cell units, which
* saves the 8000 um2 diode that a direct mirror at Iu's density would need. The fold's
* mismatch sets the LSB's sigma, and its devices are large and run at VGS - Vt near 0.3 V for
* about 1% sigma on Iu in all.
Xmr ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=32 m=32   $ reference diode, 32 units of 3.1 uA; 9 um2 and VGS - Vt near 0.3 V: 0.7% sigma on Xmd's share
Xmd nb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ one unit: IREF/32 = 3.1 uA
Xp0 nb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ PMOS diode, 3.1 uA; W/L = 1 keeps VSG near 1.2 V so nb1 leaves Xmd saturated at ss; 64 um2 for 0.6% sigma
Xp1 vbn nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ PMOS mirror 1:1, 3.1 uA into the unit diode, matched to Xp0
Xmu ncd vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32   $ unit diode, 32 units of the cells' sink (lu = 16): Iu = 3.1 uA / 32
Xmuc vbn vbc ncd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the cells' cascode, 0.125 um a unit as in the cells: the diode sees the sinks' VDS, so Iu holds over corners
* vbc sits about 0.3 V over the cascodes' VGS (1.0 V at ss). The sinks keep 0.3 V of VDS and
* the switch node needs only about 0.45 V, below the lowest output (0.63 V at ss, code -256).
Xp2 vbc nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the same W/L, about 3.1 uA into the cascode bias diode (its accuracy does not matter)
Xmc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ cascode bias diode: vbc near 1.0 V at ss

* --- code path
* The gates are minimum and few because ngspice evaluates them at every time point of the lane,
* although the code never moves in data mode. An earlier 4-to-15 decoder had 156 FETs.
Xi8  code8 u8 vdd vss rx_thdac_inv          $ u8 = !code8 = t2 (t2b is code8 itself)
Xg1  u8 code7 t1b vdd vss rx_thdac_nor2     $ t1b = !(u8 | u7)
Xo1  t1b t1 vdd vss rx_thdac_inv            $ t1 = u8 | u7
Xg3  u8 code7 t3b vdd vss rx_thdac_nand2    $ t3b = !(u8 & u7)
Xo3  t3b t3 vdd vss rx_thdac_inv            $ t3 = u8 & u7
Xi6  code6 q6b vdd vss rx_thdac_inv         $ onb of the 64-unit cell
Xi5  code5 q5b vdd vss rx_thdac_inv
Xi4  code4 q4b vdd vss rx_thdac_inv
Xi3  code3 q3b vdd vss rx_thdac_inv
Xi2  code2 q2b vdd vss rx_thdac_inv
Xi1  code1 q1b vdd vss rx_thdac_inv
Xi0  code0 q0b vdd vss rx_thdac_inv

* --- steering cells
* u[8:7] of the offset-binary count drive three 128-unit cells as a thermometer and u[6:0] the
* binary cells. Every carry into the upper bits is then 128 units against 127, never 256
* against 255, and the DNL sigma there is about 0.26 LSB instead of 0.36. Sign-sign LMS walks
* the code and needs the transfer monotonic under mismatch.
Xt1  t1    t1b   vthp vthn vbn vbc vss rx_thdac_cell n=128 lu=16
Xt2  u8    code8 vthp vthn vbn vbc vss rx_thdac_cell n=128 lu=16
Xt3  t3    t3b   vthp vthn vbn vbc vss rx_thdac_cell n=128 lu=16
Xb6  code6 q6b   vthp vthn vbn vbc vss rx_thdac_cell n=64 lu=16
Xb5  code5 q5b   vthp vthn vbn vbc vss rx_thdac_cell n=32 lu=16
Xb4  code4 q4b   vthp vthn vbn vbc vss rx_thdac_cell n=16 lu=16
Xb3  code3 q3b   vthp vthn vbn vbc vss rx_thdac_cell n=8 lu=16
Xb2  code2 q2b   vthp vthn vbn vbc vss rx_thdac_cell n=4 lu=16
Xb1  code1 q1b   vthp vthn vbn vbc vss rx_thdac_cell n=2 lu=16
Xb0  code0 q0b   vthp vthn vbn vbc vss rx_thdac_cell n=1 lu=16

* --- fixed unit
* The fixed unit on vthp makes code 0 exactly 0 V. Its cascode's drain sits a switch's drop
* (under 0.1 V) above where an on switch's source would be, which the cascode's output
* resistance turns into well under 1 nA.
Xcsx ncx vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ one unit sink, as in the cells (lu = 16)
Xccx vthp vbc ncx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ its cascode, the cells' smallest

* --- load
* The load is a replica of the CTLE's, scaled in impedance and fed from IREF, and the step then
* follows the CTLE's swing over the res_high_po corners and temperature. The total current is
* constant and holds the common mode at vdd - 0.60 V at every code. Rc still matches an earlier
* cut of the CTLE's load (0.602 V of drop against 0.595 V now), and the two measured common
* modes differ by about 1 mV at tt. Ro is set for 2.46 mV at tt rather than 2.5 mV, which puts
* ss and ff equally far (17.5%) from 2.5 mV.
Xrc vdd vtop vss sky130_fd_pr__res_high_po w=1.41 l=23.41   $ Rc = 5.68 kohm: CM at vdd - 0.60 V
Xrp vtop vthp vss sky130_fd_pr__res_high_po w=1.41 l=53.87  $ Ro = 12.7 kohm: LSB = 2 Iu Ro = 2.46 mV at tt, 2.0..3.0 mV at ff..ss
Xrn vtop vthn vss sky130_fd_pr__res_high_po w=1.41 l=53.87  $ Ro, matched to Xrp

* --- hold capacitors
* The capacitors go from each output to vss rather than across the outputs because the aux
* pair's tail kicks the common mode every clock (note dac-cm-kickback).
Xcp vthp vss sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58   $ Cp = 275 fF at 2 fF/um2: about 4 ns differential at tt, 5 ns at ss
Xcn vthn vss sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58   $ Cn = 275 fF, matched

* --- estimated wire loads
Cwvbn vbn vss 40f     $ 200 um of unit gate line along the 11 cells' 513 units of 8 um2 (their gates add ~40 pF)
Cwvbc vbc vss 40f     $ 200 um of cascode gate line along the same cells
Cwp vthp vss 8f       $ 40 um of output bus along the cells' switch drains to the pin
Cwn vthn vss 8f       $ 40 um, matched
Cwtop vtop vss 4f     $ 20 um between the three resistors
Cwnb1 nb1 vss 2f      $ 10 um in the bias branch
Cwncx ncx vss 1f      $ 5 um from the fixed unit to its cascode
* switch lines, about 40 um from the gates at the pins to the cells
Cwc8 code8 vss 8f
Cwc7 code7 vss 4f     $ 20 um: code7 drives only the two gates
Cwc6 code6 vss 8f
Cwc5 code5 vss 8f
Cwc4 code4 vss 8f
Cwc3 code3 vss 8f
Cwc2 code2 vss 8f
Cwc1 code1 vss 8f
Cwc0 code0 vss 8f
Cwu8 u8 vss 8f
Cwt1 t1 vss 8f
Cwt1b t1b vss 8f
Cwt3 t3 vss 8f
Cwt3b t3b vss 8f
Cwq6b q6b vss 8f
Cwq5b q5b vss 8f
Cwq4b q4b vss 8f
Cwq3b q3b vss 8f
Cwq2b q2b vss 8f
Cwq1b q1b vss 8f
Cwq0b q0b vss 8f
.ends rx_thdac

* rx_thdac: signed 9-bit threshold DAC (two's complement, code8 is the sign: -256..+255) for one
* slicer's aux pair. Budget (architecture, rx_thdac row; design review, R1 and R8): LSB 2.5 mV
* +-20% at the slicer, range >= +-400 mV at the smallest LSB, monotonic, settled in 50 ns after
* a code change, about 0.3 mW.
*
*   vthp - vthn = code * LSB,   LSB = 2 * Iu * Ro,   Iu = IREF / 1024,   Ro = 12.7 kohm
*
* Current steering into a replica of the CTLE's load. 513 unit sinks of Iu (98 nA at IREF =
* 100 uA) hang from one gate line; the code steers each cell's units into vthn (raising
* vthp - vthn) or into vthp. A fixed unit always on the vthp side makes code 0 exactly 0:
* with u = c + 256 units on vthn and 511 - u + 1 on vthp, vthp - vthn = 2 c Iu Ro.
*
* Segmentation (release 1: cut for the lane's run time). The two upper bits of the offset-binary
* count u (u8 = !code8, u7 = code7) drive three equal cells of 128 units as a thermometer,
* t_j = (u[8:7] >= j):
*   t1 = u8 | u7        t2 = u8        t3 = u8 & u7
* and the seven lower bits drive binary cells of 64 .. 1 units directly. Every carry into the
* upper bits is then a 128-unit cell against the 127 units of the binary part, never 256 against
* 255: with the unit's 1.6% sigma (rx_thdac_cell: 0.5/16, 8 um2) the DNL sigma there is about
* 0.26 LSB instead of 0.36 LSB, which keeps the transfer monotonic under mismatch (sign-sign LMS
* walks the code). The units grew from 0.5/8 to 0.5/16 (4.1e3 um2 of array) to pay for the
* larger carries: with 0.5/8 the same six mismatch runs at tt reached 1.28 LSB of DNL.
* The decoder is one inverter, a NOR2 and a NAND2 with an inverter each; each binary cell's
* switch pair takes its pin (on) and one inverter of it (onb). The first release had fifteen
* 32-unit cells behind a 4-to-15 decoder: 227 FETs, 156 of them in the decoder, which ngspice
* evaluates at every time point of the lane although the code never moves in data mode. This
* one has 78 FETs flattened (bias 8, code path 28, cells 40, fixed unit 2), every cell's unit
* sinks one m-multiplied device. Ro is set for 2.46 mV at tt rather than 2.5 mV: the
* resistor's corners (sheet +-14%, and 125 C or -40 C) then put ss and ff equally far from
* 2.5 mV (+-17.5%), inside the +-20%.
*
* Load: the same structure as the CTLE's load (rx_ctle: RL = 280 ohm a side from a shared node,
* Rcm = 74 ohm from vdd to it, 1.39 mA tails from about 14 x IREF), scaled in impedance: Ro from the
* shared node vtop to each output, Rc from vdd to vtop, all sky130_fd_pr__res_high_po, fed by a
* current that is IREF through a mirror. Both the step (Iu Ro) and the CTLE's swing (gm RL,
* gm from a tail set by IREF) then move with the kit's res_high_po sheet over corners and
* temperature. The output CM copies the CTLE's: the total current 513 Iu = 0.501 IREF is
* constant, so
*   vdd - CM = 0.501 IREF (Rc + Ro/2)  =  0.602 V at tt
* gives Rc = 5.68 kohm: the CM sits at vdd - 0.60 V (1.20 V at tt) whatever the code. The CTLE's
* drop, IREF (13.9 x 280 + 27.8 x 74) = 0.595 V, was 0.602 V in an earlier cut of its load (250 and
* 90 ohm); the two measured common modes differ by about 1 mV at tt (dac bench 1.203 V, ctle bench
* 1.204 V), which is why Rc was left as it is.
*
* Cells: each cell's sinks sit under one cascode (gate vbc), so the switch node, which follows
* whichever output takes the current, neither moves the sinks' drains nor kicks vbn through
* their overlap; the unit diode is cascoded the same way, so it sees the sinks' VDS.
*
* Settling and kickback: each output has Ro and a 275 fF MIM to vss (with the aux gates, wire,
* switch drains and the resistor's own capacitance about 330 fF): a differential time constant
* near 4 ns at tt, 30 ns to 1/2 LSB after a full-scale step. The caps to vss rather than one
* across the outputs because the aux pair's tail kicks the common mode every clock (see the
* note dac-cm-kickback): they hold both the difference and the common mode.
*
* Power: IREF (from the bench or lane reference, drawn from this block's vdd) 100 uA, three
* 3.1 uA mirror legs, the DAC 50 uA: about 160 uA, 0.29 mW at 1.8 V. The code path is static.
*
* Measured (benches/dac.sp, `signoff sim signoff/luavel.toml dac --corner tt|ss|ff`, schematic):
*                  tt       ss       ff
*   lsb_mv         2.462    2.932    2.064      (2.5 mV +-20%: 2.0 .. 3.0)
*   range_pos_mv   627.8    747.7    526.3      range_neg_mv -630.3 / -750.7 / -528.4
*   dnl_max_lsb    0.069    0.057    0.084      inl_max_lsb 0.069 / 0.087 / 0.078; monotonic
*   out_cm_v       1.203    1.000    1.389      (the CTLE's replica: vdd - 0.60 V x R's corner)
*   p_uw           290      274      305        (idd_ua 161.0 / 160.4 / 161.5)
*   settle_ns      27.5     39.1     21.7       (worst code change = the full-scale step)
* With the kit's mismatch (six seeds at tt, scratch): dnl_max_lsb 0.15 .. 0.73 (the most negative
* step -0.44 LSB), inl_max_lsb 0.17 .. 0.62, lsb_mv 2.42 .. 2.50, monotonic in all six; see the
* notes dac-lane-cost and dac-lsb-mismatch.
*
* Ports: code8 .. code0 (CMOS, from the logic; code8 and code6..code0 each see one minimum
* inverter and one minimum switch gate, code7 a NOR2 and a NAND2 input), ibias (100 uA sunk into
* the pin), vthp vthn (to the slicer's aux pair thNp/thNn), vdd, vss.
.include rx_thdac_inv.spice
.include rx_thdac_nand2.spice
.include rx_thdac_nor2.spice
.include rx_thdac_cell.spice

.subckt rx_thdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias vthp vthn vdd vss
* --- bias: IREF into a diode of 32 units, 1/32 of it folded by a PMOS mirror into the unit
* diode of 32 units of the cells' unit sink. Iu = IREF / 32 / 32 = IREF / 1024. Folding
* saves the 1024-unit diode (8000 um2) that a direct mirror at Iu's density would need; the
* three folded legs cost 9.4 uA. The fold's mismatch sets the LSB's sigma, so its devices are
* large and run at VGS - Vt near 0.3 V: about 1% sigma on Iu in all (0.7% Xmr/Xmd, 0.6% the
* PMOS pair, 0.6% the unit diode against the cells).
Xmr ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=32 m=32   $ reference diode, 32 units of 3.1 uA; 9 um2 and VGS - Vt near 0.3 V: 0.7% sigma on Xmd's share
Xmd nb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ one unit: IREF/32 = 3.1 uA
Xp0 nb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ PMOS diode, 3.1 uA; W/L = 1 keeps VSG near 1.2 V so nb1 leaves Xmd saturated at ss; 64 um2 for 0.6% sigma
Xp1 vbn nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ PMOS mirror 1:1, 3.1 uA into the unit diode, matched to Xp0
Xmu ncd vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32   $ unit diode, 32 units of the cells' sink (lu = 16): Iu = 3.1 uA / 32
Xmuc vbn vbc ncd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the cells' cascode, 0.125 um a unit as in the cells: the diode sees the sinks' VDS, so Iu holds over corners
* cascode gate: a third PMOS leg's 3.1 uA into a diode of W/L = 1/6 sets vbc about 0.3 V over
* the cascodes' VGS (1.0 V at ss), so the sinks keep 0.3 V of VDS, and the switch node needs
* only about 0.45 V, below the lowest output (0.63 V at ss, code -256).
Xp2 vbc nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the same W/L, about 3.1 uA into the cascode bias diode (its accuracy does not matter)
Xmc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ cascode bias diode: vbc near 1.0 V at ss

* --- code path: u8 = !code8; the thermometer of u[8:7] in both polarities; the binary bits'
* complements. Minimum static gates: nothing here moves in data mode, and 50 ns is slow.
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

* --- steering cells: three thermometer cells of 128 units (u[8:7]), seven binary cells (u[6:0])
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
* the fixed unit on vthp (code 0 -> 0 V): a unit sink and its cascode, no switch; the
* cascode's drain sits on vthp as an on switch's source would, a switch's drop (< 0.1 V)
* above, which the cascode's output resistance turns into well under 1 nA
Xcsx ncx vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ one unit sink, as in the cells (lu = 16)
Xccx vthp vbc ncx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ its cascode, the cells' smallest

* --- load: replica of the CTLE's load (see the header), res_high_po 1.41 um wide
Xrc vdd vtop vss sky130_fd_pr__res_high_po w=1.41 l=23.41   $ Rc = 5.68 kohm: CM at vdd - 0.60 V
Xrp vtop vthp vss sky130_fd_pr__res_high_po w=1.41 l=53.87  $ Ro = 12.7 kohm: LSB = 2 Iu Ro = 2.46 mV at tt, 2.0..3.0 mV at ff..ss
Xrn vtop vthn vss sky130_fd_pr__res_high_po w=1.41 l=53.87  $ Ro, matched to Xrp
* --- hold capacitors, one from each output to vss: differential time constant near 4 ns at
* tt, 5 ns at ss (settling), and they hold the common mode too, which the aux pair's tail kicks
* every clock (see the header); 275 fF of MIM at 2 fF/um2 each
Xcp vthp vss sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58   $ Cp = 275 fF
Xcn vthn vss sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58   $ Cn = 275 fF, matched

* --- estimated wire loads (about 0.2 fF/um)
Cwvbn vbn vss 40f     $ 200 um of unit gate line along the 11 cells' 513 units of 8 um2 (their gates add ~40 pF)
Cwvbc vbc vss 40f     $ 200 um of cascode gate line along the same cells
Cwp vthp vss 8f       $ 40 um of output bus along the cells' switch drains to the pin
Cwn vthn vss 8f       $ 40 um, matched
Cwtop vtop vss 4f     $ 20 um between the three resistors
Cwnb1 nb1 vss 2f      $ 10 um in the bias branch
Cwncx ncx vss 1f      $ 5 um from the fixed unit to its cascode
* the switch lines run about 40 um from the gates at the pins to the cells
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

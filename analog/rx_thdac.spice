* rx_thdac: signed 9-bit threshold DAC (two's complement, code8 is the sign: -256..+255) for one
* slicer's aux pair. Budget (architecture, rx_thdac row; design review, R1 and R8): LSB 2.5 mV
* +-20% at the slicer, range >= +-400 mV at the smallest LSB, monotonic, settled in 50 ns after
* a code change, about 0.3 mW.
*
*   vthp - vthn = code * LSB,   LSB = 2 * Iu * Ro,   Iu = IREF / 1024,   Ro = 12.8 kohm
*
* Current steering into a replica of the CTLE's load. 513 unit sinks of Iu (98 nA at IREF =
* 100 uA) hang from one gate line; the code steers each cell's units into vthn (raising
* vthp - vthn) or into vthp. A fixed unit always on the vthp side makes code 0 exactly 0:
* with u = c + 256 units on vthn and 511 - u + 1 on vthp, vthp - vthn = 2 c Iu Ro.
* Full scale -640.0 .. +637.5 mV at tt. The upper four bits of u drive fifteen 32-unit cells
* as a thermometer, the lower five binary cells (rx_thdac_dec, rx_thdac_cell).
*
* Load: the same structure as the CTLE's load (rx_ctle: RL = 250 ohm a side from a shared node,
* Rcm = 90 ohm from vdd to it, 1.4 mA tails from 14 x IREF), scaled in impedance: Ro from the
* shared node vtop to each output, Rc from vdd to vtop, all sky130_fd_pr__res_high_po, fed by a
* current that is IREF through a mirror. Both the step (Iu Ro) and the CTLE's swing (gm RL,
* gm from a tail set by IREF) then move with the kit's res_high_po sheet over corners and
* temperature. The output CM copies the CTLE's: the total current 513 Iu = 0.501 IREF is
* constant, so
*   vdd - CM = 0.501 IREF (Rc + Ro/2)  =  IREF (14 x 250 + 28 x 90) = 0.602 V at tt
* gives Rc = 5.62 kohm: the CM sits at vdd - 0.60 V (1.20 V at tt) whatever the code.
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
* 6.25 uA mirror legs, the DAC 50 uA: about 169 uA, 0.30 mW at 1.8 V. The decoder is static.
*
* Measured (benches/dac.sp, `signoff sim signoff/luavel.toml dac --corner tt|ss|ff`, schematic):
*                  tt       ss       ff
*   lsb_mv         2.459    2.938    2.062      (2.5 mV +-20%: 2.0 .. 3.0)
*   range_pos_mv   627.1    749.2    525.7      range_neg_mv -629.6 / -752.2 / -527.8
*   dnl_max_lsb    0.012    0.018    0.019      inl_max_lsb 0.015 / 0.028 / 0.015; monotonic
*   out_cm_v       1.209    1.005    1.394      (the CTLE's replica: vdd - 0.60 V x R's corner)
*   p_uw           303      288      319
*   settle_ns      29.4     40.4     21.2       (worst code change = the full-scale step)
* With mismatch (scratch runs of the tt deck with the kit's mismatch on, build/dac/mc/): see the
* note dac-mismatch.
*
* Ports: code8 .. code0 (CMOS, from the logic), ibias (100 uA sunk into the pin), vthp vthn (to
* the slicer's aux pair thNp/thNn), vdd, vss.
.include rx_thdac_inv.spice
.include rx_thdac_nand2.spice
.include rx_thdac_nor2.spice
.include rx_thdac_aoi21.spice
.include rx_thdac_cell.spice
.include rx_thdac_dec.spice

.subckt rx_thdac code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias vthp vthn vdd vss
* --- bias: IREF into a diode of 16 units, 1/16 of it folded by a PMOS mirror into the unit
* diode of 64 units of the cells' unit sink. Iu = IREF / 16 / 64 = IREF / 1024. Folding
* saves the 1024-unit diode (4000 um2) that a direct mirror at Iu's density would need.
Xmr ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.363 as=0.363 pd=3.08 ps=3.08 mult=16 m=16   $ reference diode, 16 units, 6.25 uA each; L = 2 for ratio accuracy
Xmd nb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one unit: IREF/16 = 6.25 uA
Xp0 nb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ PMOS diode, 6.25 uA; W/L = 2 keeps VSG near 1.1 V so nb1 leaves Xmd saturated at ss
Xp1 vbn nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ PMOS mirror 1:1, 6.25 uA into the unit diode
Xmu ncd vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64 m=64   $ unit diode, 64 units of the cells' sink: Iu = 6.25 uA / 64
Xmuc vbn vbc ncd vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ the cells' cascode, 0.125 um a unit as in the cells: the diode sees the sinks' VDS, so Iu holds over corners
* cascode gate: a third PMOS leg's 6.25 uA into a diode of W/L = 1 sets vbc near Vt + 0.25 V
* (0.75 V at tt): the cascodes (VGS near Vt) leave the sinks 0.25..0.35 V, and the switch node
* needs only vbc - Vt + 0.1 V, below the lowest output (0.63 V at ss, code -256).
Xp2 vbc nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ PMOS mirror 1:1, 6.25 uA into the cascode bias diode
Xmc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ cascode bias diode, W/L = 0.33: vbc about 0.3 V over the cascodes' VGS

* --- code path: input buffers and the thermometer decoder
Xdec code8 code7 code6 code5 code4 code3 code2 code1 code0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b t15b
+ q4 q3 q2 q1 q0 q4b q3b q2b q1b q0b vdd vss rx_thdac_dec

* --- steering cells: fifteen thermometer cells of 32 units (u[8:5]), five binary cells (u[4:0])
Xt1  t1  t1b  vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt2  t2  t2b  vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt3  t3  t3b  vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt4  t4  t4b  vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt5  t5  t5b  vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt6  t6  t6b  vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt7  t7  t7b  vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt8  t8  t8b  vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt9  t9  t9b  vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt10 t10 t10b vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt11 t11 t11b vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt12 t12 t12b vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt13 t13 t13b vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt14 t14 t14b vthp vthn vbn vbc vss rx_thdac_cell n=32
Xt15 t15 t15b vthp vthn vbn vbc vss rx_thdac_cell n=32
Xb4  q4  q4b  vthp vthn vbn vbc vss rx_thdac_cell n=16
Xb3  q3  q3b  vthp vthn vbn vbc vss rx_thdac_cell n=8
Xb2  q2  q2b  vthp vthn vbn vbc vss rx_thdac_cell n=4
Xb1  q1  q1b  vthp vthn vbn vbc vss rx_thdac_cell n=2
Xb0  q0  q0b  vthp vthn vbn vbc vss rx_thdac_cell n=1
Xbx  vss vdd  vthp vthn vbn vbc vss rx_thdac_cell n=1   $ the fixed unit on vthp: code 0 -> 0 V

* --- load: replica of the CTLE's load (see the header), res_high_po 1.41 um wide
Xrc vdd vtop vss sky130_fd_pr__res_high_po w=1.41 l=23.16   $ Rc = 5.62 kohm: CM at vdd - 0.60 V
Xrp vtop vthp vss sky130_fd_pr__res_high_po w=1.41 l=54.37  $ Ro = 12.8 kohm: LSB = 2 Iu Ro = 2.5 mV
Xrn vtop vthn vss sky130_fd_pr__res_high_po w=1.41 l=54.37  $ Ro, matched to Xrp
* --- hold capacitors, one from each output to vss: differential time constant near 4 ns at
* tt, 5 ns at ss (settling), and they hold the common mode too, which the aux pair's tail kicks
* every clock (see the header); 275 fF of MIM at 2 fF/um2 each
Xcp vthp vss sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58   $ Cp = 275 fF
Xcn vthn vss sky130_fd_pr__cap_mim_m3_1 w=11.58 l=11.58   $ Cn = 275 fF, matched

* --- estimated wire loads (about 0.2 fF/um)
Cwvbn vbn vss 30f     $ 150 um of unit gate line along the 20 cells (its own gates add ~20 pF)
Cwp vthp vss 8f       $ 40 um of output bus along the cells' switch drains to the pin
Cwn vthn vss 8f       $ 40 um, matched
Cwtop vtop vss 4f     $ 20 um between the three resistors
Cwnb1 nb1 vss 2f      $ 10 um in the bias branch
Cwvbc vbc vss 30f     $ 150 um of cascode gate line along the 20 cells
.ends rx_thdac

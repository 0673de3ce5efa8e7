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
* The upper four bits of u drive fifteen 32-unit cells as a thermometer, the lower five binary
* cells (rx_thdac_dec, rx_thdac_cell). Ro is set for 2.46 mV at tt rather than 2.5 mV: the
* resistor's corners (sheet +-14%, and 125 C or -40 C) then put ss and ff equally far from
* 2.5 mV (+-17.5%), inside the +-20%.
*
* Load: the same structure as the CTLE's load (rx_ctle: RL = 250 ohm a side from a shared node,
* Rcm = 90 ohm from vdd to it, 1.4 mA tails from 14 x IREF), scaled in impedance: Ro from the
* shared node vtop to each output, Rc from vdd to vtop, all sky130_fd_pr__res_high_po, fed by a
* current that is IREF through a mirror. Both the step (Iu Ro) and the CTLE's swing (gm RL,
* gm from a tail set by IREF) then move with the kit's res_high_po sheet over corners and
* temperature. The output CM copies the CTLE's: the total current 513 Iu = 0.501 IREF is
* constant, so
*   vdd - CM = 0.501 IREF (Rc + Ro/2)  =  IREF (14 x 250 + 28 x 90) = 0.602 V at tt
* gives Rc = 5.68 kohm: the CM sits at vdd - 0.60 V (1.20 V at tt) whatever the code.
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
* 3.1 uA mirror legs, the DAC 50 uA: about 160 uA, 0.29 mW at 1.8 V. The decoder is static.
*
* Measured (benches/dac.sp, `signoff sim signoff/luavel.toml dac --corner tt|ss|ff`, schematic):
*                  tt       ss       ff
*   lsb_mv         2.463    2.935    2.064      (2.5 mV +-20%: 2.0 .. 3.0)
*   range_pos_mv   628.1    748.4    526.3      range_neg_mv -630.6 / -751.4 / -528.4
*   dnl_max_lsb    0.015    0.022    0.024      inl_max_lsb 0.019 / 0.034 / 0.018; monotonic
*   out_cm_v       1.203    0.999    1.389      (the CTLE's replica: vdd - 0.60 V x R's corner)
*   p_uw           290      275      305        (idd_ua 161.0 / 160.5 / 161.5)
*   settle_ns      29.4     40.3     20.1       (worst code change = the full-scale step)
* With the kit's mismatch (six seeds at tt, scratch): see the note dac-lsb-mismatch.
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
* --- bias: IREF into a diode of 32 units, 1/32 of it folded by a PMOS mirror into the unit
* diode of 32 units of the cells' unit sink. Iu = IREF / 32 / 32 = IREF / 1024. Folding
* saves the 1024-unit diode (4000 um2) that a direct mirror at Iu's density would need; the
* three folded legs cost 9.4 uA. The fold's mismatch sets the LSB's sigma, so its devices are
* large and run at VGS - Vt near 0.3 V: about 1% sigma on Iu in all (0.7% Xmr/Xmd, 0.6% the
* PMOS pair, 0.6% the unit diode against the cells).
Xmr ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 mult=32 m=32   $ reference diode, 32 units of 3.1 uA; 9 um2 and VGS - Vt near 0.3 V: 0.7% sigma on Xmd's share
Xmd nb1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ one unit: IREF/32 = 3.1 uA
Xp0 nb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ PMOS diode, 3.1 uA; W/L = 1 keeps VSG near 1.2 V so nb1 leaves Xmd saturated at ss; 64 um2 for 0.6% sigma
Xp1 vbn nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ PMOS mirror 1:1, 3.1 uA into the unit diode, matched to Xp0
Xmu ncd vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=32 m=32   $ unit diode, 32 units of the cells' sink: Iu = 3.1 uA / 32
Xmuc vbn vbc ncd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the cells' cascode, 0.125 um a unit as in the cells: the diode sees the sinks' VDS, so Iu holds over corners
* cascode gate: a third PMOS leg's 3.1 uA into a diode of W/L = 1/6 sets vbc about 0.3 V over
* the cascodes' VGS (1.0 V at ss), so the sinks keep 0.3 V of VDS, and the switch node needs
* only about 0.45 V, below the lowest output (0.63 V at ss, code -256).
Xp2 vbc nb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the same W/L, about 3.1 uA into the cascode bias diode (its accuracy does not matter)
Xmc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ cascode bias diode: vbc near 1.0 V at ss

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
Xrc vdd vtop vss sky130_fd_pr__res_high_po w=1.41 l=23.41   $ Rc = 5.68 kohm: CM at vdd - 0.60 V
Xrp vtop vthp vss sky130_fd_pr__res_high_po w=1.41 l=53.87  $ Ro = 12.7 kohm: LSB = 2 Iu Ro = 2.46 mV at tt, 2.0..3.0 mV at ff..ss
Xrn vtop vthn vss sky130_fd_pr__res_high_po w=1.41 l=53.87  $ Ro, matched to Xrp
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

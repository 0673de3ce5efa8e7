* rx_thdac_dec: input buffers and the 4-to-15 thermometer decoder of the threshold DAC.
*
* The two's-complement code c = -256..+255 becomes the offset-binary count u = c + 256 by
* inverting the sign bit: u8 = !code8, u7..u0 = code7..code0. The four upper bits of u
* (b3 b2 b1 b0 = !code8 code7 code6 code5) drive fifteen equal cells of 32 units as a
* thermometer, t_j = (u[8:5] >= j), so each step of the upper bits switches one cell more and
* the carry into them is a 32-unit cell against the 31 units of the binary part, never a
* 256-unit cell against 255 (the DNL at that carry scales with the units that change).
* The lower five bits drive binary cells directly, buffered in both polarities.
*
* With h = 2 b3 + b2 and l = 2 b1 + b0, u[8:5] = 4h + l, and
*   H1 = h>=1 = b3|b2   H2 = h>=2 = b3   H3 = h>=3 = b3&b2
*   L1 = l>=1 = b1|b0   L2 = l>=2 = b1   L3 = l>=3 = b1&b0
*   t(4h'+l') = H(h'+1) | (H(h') & L(l'))  with H0 = 1, H4 = 0, and t4 = H1, t8 = H2, t12 = H3.
* Each t_j comes out in both polarities (tb from the gate, t from an inverter after it) for the
* cell's switch pair. Gates are the DAC's own sub-blocks, included by rx_thdac.
*
* Ports: code8 .. code0 (CMOS, from the logic; each pin sees one minimum inverter),
*        t1..t15 and t1b..t15b (thermometer), q4..q0 and q4b..q0b (binary bits), vdd, vss.
.subckt rx_thdac_dec code8 code7 code6 code5 code4 code3 code2 code1 code0
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t1b t2b t3b t4b t5b t6b t7b t8b t9b t10b t11b t12b t13b t14b t15b
+ q4 q3 q2 q1 q0 q4b q3b q2b q1b q0b vdd vss
* --- input buffers: one inverter per pin
Xi8 code8 b3  vdd vss rx_thdac_inv   $ b3 = !code8 (offset binary)
Xi7 code7 b2b vdd vss rx_thdac_inv
Xi6 code6 b1b vdd vss rx_thdac_inv
Xi5 code5 b0b vdd vss rx_thdac_inv
Xi4 code4 q4b vdd vss rx_thdac_inv
Xi3 code3 q3b vdd vss rx_thdac_inv
Xi2 code2 q2b vdd vss rx_thdac_inv
Xi1 code1 q1b vdd vss rx_thdac_inv
Xi0 code0 q0b vdd vss rx_thdac_inv
Xj8 b3  b3b vdd vss rx_thdac_inv
Xj7 b2b b2  vdd vss rx_thdac_inv
Xj6 b1b b1  vdd vss rx_thdac_inv
Xj5 b0b b0  vdd vss rx_thdac_inv
Xj4 q4b q4  vdd vss rx_thdac_inv
Xj3 q3b q3  vdd vss rx_thdac_inv
Xj2 q2b q2  vdd vss rx_thdac_inv
Xj1 q1b q1  vdd vss rx_thdac_inv
Xj0 q0b q0  vdd vss rx_thdac_inv
* --- partial thermometers of the two bit pairs (H2 = b3, L2 = b1 need no gate)
Xh1 b3 b2 h1b vdd vss rx_thdac_nor2
Xh1i h1b h1 vdd vss rx_thdac_inv
Xh3 b3 b2 h3b vdd vss rx_thdac_nand2
Xh3i h3b h3 vdd vss rx_thdac_inv
Xl1 b1 b0 l1b vdd vss rx_thdac_nor2
Xl1i l1b l1 vdd vss rx_thdac_inv
Xl3 b1 b0 l3b vdd vss rx_thdac_nand2
Xl3i l3b l3 vdd vss rx_thdac_inv
* --- the fifteen outputs, tb from the gate, t after an inverter
Xg1  h1 l1 t1b vdd vss rx_thdac_nor2           $ t1  = H1 | L1
Xg2  h1 b1 t2b vdd vss rx_thdac_nor2           $ t2  = H1 | L2
Xg3  h1 l3 t3b vdd vss rx_thdac_nor2           $ t3  = H1 | L3
Xg4  h1 t4b vdd vss rx_thdac_inv               $ t4  = H1 (t4b = !H1, rebuffered)
Xg5  h1 l1 b3 t5b vdd vss rx_thdac_aoi21       $ t5  = H2 | H1 & L1
Xg6  h1 b1 b3 t6b vdd vss rx_thdac_aoi21       $ t6  = H2 | H1 & L2
Xg7  h1 l3 b3 t7b vdd vss rx_thdac_aoi21       $ t7  = H2 | H1 & L3
Xg8  b3 t8b vdd vss rx_thdac_inv               $ t8  = H2
Xg9  b3 l1 h3 t9b vdd vss rx_thdac_aoi21       $ t9  = H3 | H2 & L1
Xg10 b3 b1 h3 t10b vdd vss rx_thdac_aoi21      $ t10 = H3 | H2 & L2
Xg11 b3 l3 h3 t11b vdd vss rx_thdac_aoi21      $ t11 = H3 | H2 & L3
Xg12 h3 t12b vdd vss rx_thdac_inv              $ t12 = H3
Xg13 h3 l1 t13b vdd vss rx_thdac_nand2         $ t13 = H3 & L1
Xg14 h3 b1 t14b vdd vss rx_thdac_nand2         $ t14 = H3 & L2
Xg15 h3 l3 t15b vdd vss rx_thdac_nand2         $ t15 = H3 & L3
Xo1  t1b  t1  vdd vss rx_thdac_inv
Xo2  t2b  t2  vdd vss rx_thdac_inv
Xo3  t3b  t3  vdd vss rx_thdac_inv
Xo4  t4b  t4  vdd vss rx_thdac_inv
Xo5  t5b  t5  vdd vss rx_thdac_inv
Xo6  t6b  t6  vdd vss rx_thdac_inv
Xo7  t7b  t7  vdd vss rx_thdac_inv
Xo8  t8b  t8  vdd vss rx_thdac_inv
Xo9  t9b  t9  vdd vss rx_thdac_inv
Xo10 t10b t10 vdd vss rx_thdac_inv
Xo11 t11b t11 vdd vss rx_thdac_inv
Xo12 t12b t12 vdd vss rx_thdac_inv
Xo13 t13b t13 vdd vss rx_thdac_inv
Xo14 t14b t14 vdd vss rx_thdac_inv
Xo15 t15b t15 vdd vss rx_thdac_inv
* --- estimated wire loads: the H and L lines run along the decoder (about 0.2 fF/um)
Cwb3 b3 vss 6f   $ 30 um to seven gates
Cwb1 b1 vss 6f   $ 30 um to six gates
Cwh1 h1 vss 6f   $ 30 um to seven gates
Cwh3 h3 vss 6f   $ 30 um to seven gates
Cwl1 l1 vss 4f   $ 20 um to four gates
Cwl3 l3 vss 4f   $ 20 um to four gates
* the outputs run 20 um (4 fF) on to the cells' switch gates
Cwt1 t1 vss 4f
Cwt2 t2 vss 4f
Cwt3 t3 vss 4f
Cwt4 t4 vss 4f
Cwt5 t5 vss 4f
Cwt6 t6 vss 4f
Cwt7 t7 vss 4f
Cwt8 t8 vss 4f
Cwt9 t9 vss 4f
Cwt10 t10 vss 4f
Cwt11 t11 vss 4f
Cwt12 t12 vss 4f
Cwt13 t13 vss 4f
Cwt14 t14 vss 4f
Cwt15 t15 vss 4f
Cwt1b t1b vss 4f
Cwt2b t2b vss 4f
Cwt3b t3b vss 4f
Cwt4b t4b vss 4f
Cwt5b t5b vss 4f
Cwt6b t6b vss 4f
Cwt7b t7b vss 4f
Cwt8b t8b vss 4f
Cwt9b t9b vss 4f
Cwt10b t10b vss 4f
Cwt11b t11b vss 4f
Cwt12b t12b vss 4f
Cwt13b t13b vss 4f
Cwt14b t14b vss 4f
Cwt15b t15b vss 4f
Cwq4 q4 vss 4f
Cwq3 q3 vss 4f
Cwq2 q2 vss 4f
Cwq1 q1 vss 4f
Cwq0 q0 vss 4f
Cwq4b q4b vss 4f
Cwq3b q3b vss 4f
Cwq2b q2b vss 4f
Cwq1b q1b vss 4f
Cwq0b q0b vss 4f
.ends rx_thdac_dec

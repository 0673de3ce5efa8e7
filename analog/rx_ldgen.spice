* rx_ldgen: the one-in-four load enable of both rx_demux4, made from the divider chain and
* registered twice on ck0, so that it changes a clock-to-q after a ck0 edge like any register.
* Ports: ck ckb c500 c250 ld rstb vdd vss. Lane wiring: ck = ck0, ckb = ck0b, c500 = q of the
* first rx_div2, c250 = q of the second (= ck250), ld -> ld of both rx_demux4, rstb shared.
* From reset (c500, c250) after each ck0 edge E(1), E(2), ... runs 11, 10, 01, 00, 11 ...
* The decode is the state 00 (NOR), the one state that settles a clock-to-q of the first
* divider after its edge (c250 has not moved since the edge before): l1 = 00 registered, high
* from E(1); ld = l1 registered, high from E(2); the demuxes load on E(3), two cycles (2 ns)
* before c250 rises at E(5): ck250 rises mid-way through the words' stable 4 ns. (A decode of
* 11 registered once gives the same ld but waits for both dividers: 150 ps of setup at ss.)
.include rx_dig_inv.spice
.include rx_dig_nor2.spice
.include rx_dig_dff.spice
.subckt rx_ldgen ck ckb c500 c250 ld rstb vdd vss
Xn c500 c250 n1 vdd vss rx_dig_nor2             ; state 00 decode
Xf1 n1 ck ckb l1 l1b rstb vdd vss rx_dig_dff     ; registered on ck0; 0 in reset
Xf2 l1 ck ckb ld ldb rstb vdd vss rx_dig_dff     ; a cycle later: ld; 0 in reset
Cwn1 n1 vss 1f                                  ; 5 um
Cwl1 l1 vss 2f                                  ; 10 um flop to flop
Cwld ld vss 10f                                 ; 50 um to both demuxes' load mux
.ends rx_ldgen

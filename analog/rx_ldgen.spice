************************************************************************************
* rx_ldgen.spice         one-in-four load enable of the demuxes
************************************************************************************
.include rx_dig_inv.spice
.include rx_dig_nor2.spice
.include rx_dig_dff.spice
.subckt rx_ldgen ck ckb c500 c250 ld rstb vdd vss

* --- state decode
* State 00 is the one state that settles a clock-to-q of the first divider after its edge,
* because c250 has not moved since the edge before. A decode of 11 registered once gives the
* same ld but waits for both dividers (150 ps of setup at ss).
Xn c500 c250 n1 vdd vss rx_dig_nor2             ; state 00 decode

* --- two registers on ck0
* The demuxes load on the edge after ld rises, two cycles (2 ns) before ck250 rises, which puts
* ck250's edge mid-way through the word's stable 4 ns.
Xf1 n1 ck ckb l1 l1b rstb vdd vss rx_dig_dff     ; registered on ck0; 0 in reset
Xf2 l1 ck ckb ld ldb rstb vdd vss rx_dig_dff     ; a cycle later: ld; 0 in reset

* --- estimated wires
Cwn1 n1 vss 1f                                  ; 5 um
Cwl1 l1 vss 2f                                  ; 10 um flop to flop
Cwld ld vss 10f                                 ; 50 um to both demuxes' load mux
.ends rx_ldgen

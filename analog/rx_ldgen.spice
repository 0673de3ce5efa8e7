* rx_ldgen: the one-in-four load enable of both rx_demux4, made from the divider chain and
* resampled on ck0 so that it changes a clock-to-q after a ck0 edge like any register.
* Ports: ck ckb c500 c250 ld rstb vdd vss. Lane wiring: ck = ck0, ckb = ck0b, c500 = q of the
* first rx_div2, c250 = q of the second (= ck250), ld -> ld of both rx_demux4, rstb shared.
* From reset (c500, c250) after each ck0 edge runs 11, 10, 01, 00, 11 ...; ld = the state 11
* registered, so ld is high in the cycle after it and the demux loads on the next ck0 edge, two
* cycles (2 ns) before c250 rises: ck250 rises mid-way through the words' stable 4 ns.
.include rx_dig_inv.spice
.include rx_dig_nand2.spice
.include rx_dig_dff.spice
.subckt rx_ldgen ck ckb c500 c250 ld rstb vdd vss
Xn c500 c250 n1 vdd vss rx_dig_nand2            ; state 11 decode
Xi n1 a1 vdd vss rx_dig_inv wn=0.42 wp=0.84     ; AND: unit, one flop input
Xff a1 ck ckb ld ldb rstb vdd vss rx_dig_dff     ; resampled on ck0; ld = 0 in reset
Cwld ld vss 10f                                 ; 50 um to both demuxes' load mux
.ends rx_ldgen

* rx_clkbuf: the half-rate clock buffer. Two CMOS inverter chains, one from each input
* (ck0_in, ck180_in: the bench's 1 GHz clocks through 50 ohm with 50 ps edges, CMOS levels),
* cross-coupled stage by stage so that the two chains' edges are pulled together (0/180 skew
* and duty error both average out between the chains).
* Ports: ck0_in ck180_in ck0 ck0b ck180 ck180b vdd vss.
*   a1..a3 = inverted ck0_in chain, b1..b3 = inverted ck180_in chain (a(k) is the complement of b(k))
*   ck0 = not a3, ck180b = not a3 (both the ck0 waveform); ck180 = not b3, ck0b = not b3.
* Loads per output (the sizes are set for these, at the slow corner):
*   ck0: the quad's phase-0 StrongARM tails and select latch (110 fF, measured on the final
*   rx_slicer_quad), both rx_demux4 and rx_retime (about 70 fF a rail), rx_ldgen and the first
*   rx_div2 (about 10 fF together), and its 30 fF trunk: about 220 fF.
*   ck0b: the quad's complement pins (6 fF), the demuxes (70 fF) and the trunk: about 106 fF.
*   ck180: the quad's phase-180 half (110 fF) and the trunk: about 140 fF.
*   ck180b: the quad's complement pins (6 fF) and the trunk: about 36 fF.
* Final drivers: about 220 fF on ck0 over 1.37 V (10 to 90 % at ss) in 55 ps needs about 5.5 mA
* from the PMOS: 104 um at ss (with some margin) (the kit's PMOS gives about a third of the NMOS current a micron,
* hence the ratio of 3). Each other driver is scaled to its own load so that the four outputs see
* about the same delay and edge; a3 and b3 then each drive about 150 um of gate. The chain tapers
* by about 3; the cross-coupled pairs are about a seventh of the stage they sit on.
.include rx_dig_inv.spice
.subckt rx_clkbuf ck0_in ck180_in ck0 ck0b ck180 ck180b vdd vss
* chain from ck0_in
Xa1 ck0_in a1 vdd vss rx_dig_inv wn=1.5 wp=4.5   ; first stage small: ~9 fF on the 50 ohm input (0.5 ps)
Xa2 a1 a2 vdd vss rx_dig_inv wn=4.5 wp=13       ; taper x3
Xa3 a2 a3 vdd vss rx_dig_inv wn=12 wp=36          ; taper x3, drives the two final drivers on its side (145 um of gate)
* chain from ck180_in, the same sizes
Xb1 ck180_in b1 vdd vss rx_dig_inv wn=1.5 wp=4.5
Xb2 b1 b2 vdd vss rx_dig_inv wn=4.5 wp=13
Xb3 b2 b3 vdd vss rx_dig_inv wn=12 wp=36
* cross-coupled pairs between the chains (a(k) against b(k)); none on the first stage, where
* they would fight the 50 ohm inputs' own edges
Xx2a a2 b2 vdd vss rx_dig_inv wn=0.6 wp=1.8
Xx2b b2 a2 vdd vss rx_dig_inv wn=0.6 wp=1.8
Xx3a a3 b3 vdd vss rx_dig_inv wn=1.6 wp=4.8
Xx3b b3 a3 vdd vss rx_dig_inv wn=1.6 wp=4.8
* final drivers
Xo0 a3 ck0 vdd vss rx_dig_inv wn=35 wp=104        ; ck0: ~220 fF (quad phase 0, demuxes, divider, trunk)
Xo0b b3 ck0b vdd vss rx_dig_inv wn=18 wp=54       ; ck0b: ~106 fF (scaled to its load, plus margin for 60 ps at ss)
Xo180 b3 ck180 vdd vss rx_dig_inv wn=23 wp=68     ; ck180: ~140 fF, scaled to its load so its delay matches ck0
Xo180b a3 ck180b vdd vss rx_dig_inv wn=6 wp=17    ; ck180b: ~36 fF, scaled to its load
* output cross-coupled pairs, weak (1/24 of the driver): keep true and complement together
Xy0a ck0 ck0b vdd vss rx_dig_inv wn=1 wp=3
Xy0b ck0b ck0 vdd vss rx_dig_inv wn=1 wp=3
Xy1a ck180 ck180b vdd vss rx_dig_inv wn=0.6 wp=1.8
Xy1b ck180b ck180 vdd vss rx_dig_inv wn=0.6 wp=1.8
* estimated wires
Cwa1 a1 vss 2f           ; 10 um between stages
Cwb1 b1 vss 2f
Cwa2 a2 vss 3f           ; 15 um
Cwb2 b2 vss 3f
Cwa3 a3 vss 6f           ; 30 um to the two final drivers
Cwb3 b3 vss 6f
Cwo0 ck0 vss 30f         ; 150 um trunk to the quad, the demuxes and the divider
Cwo0b ck0b vss 30f       ; 150 um, the same route
Cwo180 ck180 vss 30f     ; 150 um trunk to the quad's phase-180 half
Cwo180b ck180b vss 30f   ; 150 um, the same route
.ends rx_clkbuf

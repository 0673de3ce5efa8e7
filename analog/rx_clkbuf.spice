* rx_clkbuf: the half-rate clock buffer. Two CMOS inverter chains, one from each input
* (ck0_in, ck180_in: the bench's 1 GHz clocks through 50 ohm with 50 ps edges, CMOS levels),
* cross-coupled stage by stage so that the two chains' edges are pulled together (0/180 skew
* and duty error both average out between the chains).
* Ports: ck0_in ck180_in ck0 ck0b ck180 ck180b vdd vss.
*   a1..a3 = inverted ck0_in chain, b1..b3 = inverted ck180_in chain (a(k) is the complement of b(k))
*   ck0 = not a3, ck180b = not a3 (both the ck0 waveform); ck180 = not b3, ck0b = not b3.
* Loads per output (the sizes are set for these, at the slow corner):
*   ck0, ck0b: the quad's phase-0 StrongARM tails and select latch (estimated 40 fF a phase
*   output), both rx_demux4 (about 32 fF each a rail), rx_retime, rx_ldgen and the first
*   rx_div2 (about 10 fF together), and the trunk below: about 145 fF before the drivers'
*   own drains.
*   ck180, ck180b: the quad's phase-180 half (40 fF) and the trunk: about 70 fF.
* Final drivers: about 160 fF on ck0 (the loads above, the trunk and the drivers' own drains)
* over 1.37 V (10 to 90 % at ss) in 55 ps needs about 4 mA from the PMOS: 70 um at ss (the
* kit's PMOS gives about a third of the NMOS current a micron, hence the ratio of 3). ck180's
* drivers are scaled to its smaller load so that both phases see the same delay. The chain
* tapers by about 3; the cross-coupled pairs are about a seventh of the stage they sit on.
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
Xo0 a3 ck0 vdd vss rx_dig_inv wn=24 wp=70         ; ck0: ~160 fF (quad phase 0, demuxes, divider, trunk)
Xo0b b3 ck0b vdd vss rx_dig_inv wn=24 wp=70       ; ck0b: the same load as ck0
Xo180 b3 ck180 vdd vss rx_dig_inv wn=13 wp=38     ; ck180: ~90 fF, scaled to its load so its delay matches ck0
Xo180b a3 ck180b vdd vss rx_dig_inv wn=13 wp=38   ; ck180b: as ck180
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

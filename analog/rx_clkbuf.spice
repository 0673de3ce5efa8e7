************************************************************************************
* rx_clkbuf.spice        half-rate clock buffer, two cross-coupled inverter chains
************************************************************************************
.include rx_dig_inv.spice
.subckt rx_clkbuf ck0_in ck180_in ck0 ck0b ck180 ck180b vdd vss

* --- chain from ck0_in
Xa1 ck0_in a1 vdd vss rx_dig_inv wn=1.5 wp=4.5   ; ~9 fF on the 50 ohm input (0.5 ps)
Xa2 a1 a2 vdd vss rx_dig_inv wn=4.5 wp=13       ; taper x3
Xa3 a2 a3 vdd vss rx_dig_inv wn=12 wp=36          ; taper x3, drives 145 um of final-driver gate

* --- chain from ck180_in
Xb1 ck180_in b1 vdd vss rx_dig_inv wn=1.5 wp=4.5  ; matched to Xa1
Xb2 b1 b2 vdd vss rx_dig_inv wn=4.5 wp=13         ; matched to Xa2
Xb3 b2 b3 vdd vss rx_dig_inv wn=12 wp=36          ; matched to Xa3

* --- cross-coupled pairs between the chains
* a(k) and b(k) are complements, so each pair pulls the two chains' edges together and averages
* out the 0/180 skew and the duty error. None sits on the first stage, where it would fight the
* 50 ohm inputs' own edges.
Xx2a a2 b2 vdd vss rx_dig_inv wn=0.6 wp=1.8       ; about 1/7 of Xa2: weak, ties the chains mid-way
Xx2b b2 a2 vdd vss rx_dig_inv wn=0.6 wp=1.8       ; matched to Xx2a
Xx3a a3 b3 vdd vss rx_dig_inv wn=1.6 wp=4.8       ; about 1/7 of Xa3: weak, ties the chains before the drivers
Xx3b b3 a3 vdd vss rx_dig_inv wn=1.6 wp=4.8       ; matched to Xx3a

* --- final drivers
* Each is scaled to its load so that the four outputs see about the same delay and edge. The
* PMOS is three times the NMOS because the kit's PMOS gives about a third of the current a
* micron; Xo0's 104 um deliver about 5.5 mA at ss, 220 fF through 1.37 V in 55 ps.
Xo0 a3 ck0 vdd vss rx_dig_inv wn=35 wp=104        ; ck0 ~220 fF: quad phase 0 110 (measured), demuxes 70, ldgen and divider 10, trunk 30
Xo0b b3 ck0b vdd vss rx_dig_inv wn=18 wp=54       ; ck0b ~106 fF: quad 6, demuxes 70, trunk 30; margin for 60 ps at ss
Xo180 b3 ck180 vdd vss rx_dig_inv wn=23 wp=68     ; ck180 ~140 fF: quad phase 180 110, trunk 30
Xo180b a3 ck180b vdd vss rx_dig_inv wn=6 wp=17    ; ck180b ~36 fF: quad 6, trunk 30

* --- output cross-coupled pairs
Xy0a ck0 ck0b vdd vss rx_dig_inv wn=1 wp=3        ; 1/24 of the driver: keeps true and complement together
Xy0b ck0b ck0 vdd vss rx_dig_inv wn=1 wp=3        ; matched to Xy0a
Xy1a ck180 ck180b vdd vss rx_dig_inv wn=0.6 wp=1.8 ; about 1/38 of Xo180: weak, keeps ck180 and ck180b together
Xy1b ck180b ck180 vdd vss rx_dig_inv wn=0.6 wp=1.8 ; matched to Xy1a

* --- estimated wires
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

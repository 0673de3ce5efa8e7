* rx_retime: the d180 retiming latch in front of the phase-180 rx_demux4 (the second review,
* case 1). Transparent while ck (= ck0) is HIGH, holding while ck0 is low.
* Ports: d ck ckb q vdd vss. Lane wiring: d = d180 (quad), ck = ck0, ckb = ck0b, q -> d of the
* phase-180 rx_demux4.
* Timing (ck0 rises at 0, 1000 ps; ck180 at 500 ps): d180 of the ck180 edge at 500 ps is valid
* from 500 + D (D <= 440 ps) to 1500 ps + the select latch's contamination delay. The latch opens
* at 1000 ps, passes it, closes at 1500 ps and holds it until it opens again at 2000 ps, where the
* demux captures it: setup at the latch is 1000 - D, hold is the select latch's contamination
* delay; at the demux flop setup is about 1 ns less this cell's delay and hold is this cell's
* clock-to-q, which the three output inverters stretch past 50 ps at the fast corner.
.include rx_dig_inv.spice
.subckt rx_retime d ck ckb q vdd vss
Xtn d ck l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                         ; pass gate, open while ck0 is high: minimum, one small node behind it
Xtp d ckb l vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86                        ; PMOS half 1.5x for a symmetric pass gate
Xfn lb l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       ; forward inverter: unit, drives the keeper and one inverter
Xfp lb l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                       ; 2x NMOS
Xkn1 l lb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       ; keeper, clocked: minimum, hold only
Xkn2 kn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    ; on while ck0 is low (holding)
Xkp1 l lb kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       ; keeper pull-up, minimum
Xkp2 kp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     ; on while ck0 is low
Xo1 lb y1 vdd vss rx_dig_inv wn=0.42 wp=0.84   ; hold stretch: unit inverters, three of them keep the
Xo2 y1 y2 vdd vss rx_dig_inv wn=0.42 wp=0.84   ; polarity (q = d) and add about three gate delays of
Xo3 y2 q vdd vss rx_dig_inv wn=0.64 wp=1.28    ; hold at the demux; the last drives the demux input and wire
Cwl y2 vss 2f                                  ; 10 um between the latch and its output stage
.ends rx_retime

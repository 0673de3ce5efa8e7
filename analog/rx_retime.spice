************************************************************************************
* rx_retime.spice        d180 retiming latch, transparent while ck0 is high
************************************************************************************
.include rx_dig_inv.spice
.subckt rx_retime d ck ckb q vdd vss

* --- latch
* With ck0 rising at 0 and 1000 ps, d180 of the ck180 edge at 500 ps is valid from 500 ps + D
* (D up to 440 ps) until after 1500 ps. The latch passes it between 1000 and 1500 ps and holds
* it until the demux captures it at 2000 ps.
Xtn d ck l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                         ; pass gate, open while ck0 is high: minimum, one small node behind it
Xtp d ckb l vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86                        ; PMOS half 1.5x for a symmetric pass gate
Xfn lb l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       ; forward inverter: unit, drives the keeper and one inverter
Xfp lb l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                       ; 2x NMOS
Xkn1 l lb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       ; keeper, clocked: minimum, hold only
Xkn2 kn ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    ; on while ck0 is low (holding)
Xkp1 l lb kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       ; keeper pull-up, minimum
Xkp2 kp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     ; on while ck0 is low

* --- output stage
* The demux flop's hold is this cell's clock-to-q, which the three inverters stretch past 50 ps
* at ff.
Xo1 lb y1 vdd vss rx_dig_inv wn=0.42 wp=0.84   ; hold stretch: unit inverters, three of them keep the
Xo2 y1 y2 vdd vss rx_dig_inv wn=0.42 wp=0.84   ; polarity (q = d) and add about three gate delays of
Xo3 y2 q vdd vss rx_dig_inv wn=0.64 wp=1.28    ; hold at the demux; the last drives the demux input and wire
Cwl y2 vss 2f                                  ; 10 um between the latch and its output stage
.ends rx_retime

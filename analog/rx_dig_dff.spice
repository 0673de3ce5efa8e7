************************************************************************************
* rx_dig_dff.spice       master-slave D flip-flop, asynchronous active-low reset
************************************************************************************
.include rx_dig_inv.spice
.subckt rx_dig_dff d ck ckb q qb rstb vdd vss

* --- master latch, open at ck low
* Reset forces mb and s high and clears q without a clock. The second divider needs that
* because it gets no clock while the first is held in reset.
Xtmn d ckb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       ; pass gate: minimum, m is a single small node
Xtmp d ck m vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86                        ; PMOS half 1.5x so the pass gate is near symmetric
Xmn1 mb m mn vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86                       ; NAND(m, rstb): series pair 1.5x unit, drives the slave gate and feedback
Xmn2 mn rstb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86                   ; reset leg of the master NAND
Xmpa mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                      ; master NAND pull-up, 2x the NMOS unit
Xmpr mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; reset pull-up: only holds mb high during reset
Xfmn1 m mb fmn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     ; master hold inverter, clocked: minimum, it only keeps the state
Xfmn2 fmn ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   ; on while ck is high (master holding)
Xfmp1 m mb fmp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     ; minimum keeper pull-up
Xfmp2 fmp ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  ; on while ckb is low (ck high)

* --- slave latch, open at ck high
Xtsn mb ck s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                       ; pass gate into the slave: minimum
Xtsp mb ckb s vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86                      ; PMOS half 1.5x for a symmetric pass gate
Xsn x s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                        ; slave forward inverter, drives the keeper and the qb inverter only
Xsp x s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26                        ; 2x NMOS
Xfsn1 s x fsn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     ; slave keeper NAND(x, rstb), clocked: three in series, minimum (hold only)
Xfsn2 fsn1 rstb fsn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42               ; reset leg of the keeper
Xfsn3 fsn2 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 ; on while ck is low (slave holding)
Xfspx fsp x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                    ; keeper pull-up from x
Xfspr fsp rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 ; reset pull-up: sets s = 1 while the slave holds
Xfspc s ck fsp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                     ; on while ck is low

* --- outputs
Xq s q vdd vss rx_dig_inv wn=0.64 wp=1.28     ; q = not s: 1.5x unit, drives the next flop or mux and ~10 fF of wire
Xqb x qb vdd vss rx_dig_inv wn=0.42 wp=0.84   ; qb = not x: unit, drives a divider's feedback or nothing

* --- estimated wires inside
Cwm m vss 1f                                  ; 5 um
Cwmb mb vss 1f                                ; 5 um, to the slave pass gate and the keeper
Cws s vss 1f                                  ; 5 um
Cwx x vss 1f                                  ; 5 um
.ends rx_dig_dff

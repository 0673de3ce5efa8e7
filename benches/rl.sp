Luavel rl bench: differential return loss at the pads with pads, termination and CTLE input

* The receiver's input as the board sees it: two rx_pad, rx_term and the rx_ctle input, the CTLE
* biased (ibias 100 uA from a Norton source) and loaded by 150 fF a side (the slicer quad's four
* input pairs plus the wire to them, as in the ctle bench). The port is a 100 ohm differential
* source (50 ohm a side) behind the board's 100 nF AC caps; the current into each pad is read by
* a 0 V source at the pad, so the impedance is that of the pads themselves:
*   Zd = (v(padp) - v(padn)) / i(into padp),  gamma = (Zd - 100) / (Zd + 100)
* with the drive purely differential (ac +0.5 / -0.5). ac from 50 MHz to 1 GHz in 10 MHz steps. The CTLE's input capacitance depends a little on the code
* (degeneration bootstraps Cgs less when Cx is large), so both ends, code 0 and code 7, are
* written; rl_post takes the worst.
* Written: rl_c0.txt, rl_c7.txt (frequency, zd complex). rl_post prints rl_min_db,
* rl_at_1ghz_db and the code that was worst.

Xpadp padp corep vdd 0 rx_pad
Xpadn padn coren vdd 0 rx_pad
Xterm corep coren vcm vdd 0 rx_term
Xctle corep coren vop von cal c2 c1 c0 ibias vdd 0 rx_ctle

Vdd vdd 0 {vdd}
* bias: the bench reference, 100 uA with 1 Meg in parallel (Norton)
Ib vdd ibias 100u
Rib vdd ibias 1Meg
* digital pins: static CMOS levels behind 1 kohm (an inverter's output)
Vcal cald 0 0
Rcal cald cal 1k
* code: all three bits together, 0 (code 0) or 1 (code 7), set by alterparam
.param code7 = 0
Vc2 c2d 0 {code7*vdd}
Rc2 c2d c2 1k
Vc1 c1d 0 {code7*vdd}
Rc1 c1d c1 1k
Vc0 c0d 0 {code7*vdd}
Rc0 c0d c0 1k
* CTLE load: the slicer quad's four input pairs and 60 um of input bus, 150 fF a side
Clp vop 0 150f
Cln von 0 150f

* port: 50 ohm a side, board AC caps, current sensed at the pad
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp bp 50
Rsn sn bn 50
Cacp bp xp 100n
Cacn bn xn 100n
Vip xp padp 0
Vin xn padn 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "vcm_pad_v = $&v(padp)"
* code 0
ac lin 96 50e6 1e9
let zd = (v(padp) - v(padn)) / i(vip)
wrdata rl_c0.txt zd
* code 7
alterparam code7 = 1
reset
ac lin 96 50e6 1e9
let zd = (v(padp) - v(padn)) / i(vip)
wrdata rl_c7.txt zd
.endc
.end

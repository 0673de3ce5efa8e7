Luavel rl bench: differential return loss at the pads with pads, termination and CTLE input
************************************************************************************
* rl.sp                  differential return loss at the pads
************************************************************************************
* --- devices under test
Xpadp padp corep vdd 0 rx_pad
Xpadn padn coren vdd 0 rx_pad
Xterm corep coren vcm vdd 0 rx_term
Xctle corep coren vop von cal c2 c1 c0 ibias vdd 0 rx_ctle

Vdd vdd 0 {vdd}

* --- bench reference, Norton
Ib vdd ibias 100u
Rib vdd ibias 1Meg

* --- CTLE pins behind 1 kohm
Vcal cald 0 0
Rcal cald cal 1k
* The CTLE's input capacitance depends a little on the code because the degeneration bootstraps
* Cgs less when Cx is large. code7 sets all three bits, and both ends are run.
.param code7 = 0
Vc2 c2d 0 {code7*vdd}
Rc2 c2d c2 1k
Vc1 c1d 0 {code7*vdd}
Rc1 c1d c1 1k
Vc0 c0d 0 {code7*vdd}
Rc0 c0d c0 1k

* --- CTLE load, the quad's input pairs and bus
Clp vop 0 150f
Cln von 0 150f

* --- port, current sensed at the pad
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

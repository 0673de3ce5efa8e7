Luavel cmstart bench: the pads' common mode after power-up, from discharged AC caps
************************************************************************************
* cmstart.sp             pad common mode after power-up
************************************************************************************
* --- device under test
* The CTLE's input is two gates (about 60 fF a side against 100 nF) and is left out.
Xpadp padp corep vdd 0 rx_pad
Xpadn padn coren vdd 0 rx_pad
Xterm corep coren vcm vdd 0 rx_term

* --- supply ramp, 10 us from 0 V
Vdd vdd 0 dc {vdd} PWL(0 0 10u {vdd})

* --- quiet transmitter and AC caps
* The caps start discharged with the pads at 0 V, and the pads' common mode reaches vcm only as
* rx_term's divider charges them through its 4.3 kohm.
Vtx tx 0 0
Rtxp tx bp 50
Rtxn tx bn 50
Cacp bp padp 100n
Cacn bn padn 100n

.control
set num_threads=1

* final value at the operating point, caps open
op
let vfin = (v(padp) + v(padn)) / 2
echo "vcm_final_v = $&vfin"
set vfin_op = $&vfin

* rise from 0 V, about 12 time constants
* The time constant is read from 63.2% to 86.5% of the final value, free of the ramp's start.
tran 1u 12m uic
let vf = $vfin_op
let pcm = (v(padp) + v(padn)) / 2
let pcmerr = vf - pcm
let l1 = 0.6321 * vf
let l2 = 0.8647 * vf
meas tran t1 when pcm = $&l1 rise=1
meas tran t2 when pcm = $&l2 rise=1
meas tran tset when pcmerr = 1m fall=last
let tau = (t2 - t1) * 1e6
let tset_ms = tset * 1e3
echo "vcm_tau_us = $&tau"
echo "vcm_settle_ms = $&tset_ms"
.endc
.end

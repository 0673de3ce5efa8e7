Luavel cmstart bench: the pads' common mode after power-up, from discharged AC caps

* The second review of the plan, case 2: at power-up the board's 100 nF AC caps are discharged and
* the pads sit at 0 V; the pads' common mode rises to vcm only as rx_term's divider charges the
* caps through its Thevenin resistance (about 4.3 kohm) and the transmitter's 50 ohm a side. Until
* it settles, the slicers see a moving common mode and the lock must wait.
*
* Circuit: the bench transmitter at 0 mVd (both outputs at 0 V behind 50 ohm), the two 100 nF caps,
* two rx_pad and rx_term. The CTLE's input is two gates (no dc path, about 60 fF a side against
* 100 nF), so it is left out to keep the deck small. vdd ramps from 0 to {vdd} in 10 us; every
* node starts at 0 V (uic). 12 ms at a 1 us step (about 12 time constants). The operating point
* (with vdd at its dc value, {vdd}) gives the final value.
*
* Printed: vcm_final_v (the pads' common mode at the operating point, caps open), vcm_tau_us
* (the time from 63.2% to 86.5% of the final value: one time constant of a single-pole rise, free
* of the ramp's start), vcm_settle_ms (the last time the pads' common mode is more than 1 mV
* from its final value).

Xpadp padp corep vdd 0 rx_pad
Xpadn padn coren vdd 0 rx_pad
Xterm corep coren vcm vdd 0 rx_term

Vdd vdd 0 dc {vdd} PWL(0 0 10u {vdd})
* transmitter at 0 mVd, 50 ohm a side; the board's AC caps
Vtx tx 0 0
Rtxp tx bp 50
Rtxn tx bn 50
Cacp bp padp 100n
Cacn bn padn 100n

.control
set num_threads=1
op
let vfin = (v(padp) + v(padn)) / 2
echo "vcm_final_v = $&vfin"
set vfin_op = $&vfin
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

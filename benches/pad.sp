Luavel pad bench: capacitance of rx_pad at 1 GHz, pad biased at 0.9 V and at the termination's common mode

* One rx_pad as the board sees it. The port is a 50 ohm source whose dc level biases the pad; the
* current into the pad is read by a 0 V source at the pin, so the admittance is that of the pad
* itself (bond pad, both ESD diodes and the strap to the core):
*   C = Im(Y) / w,   Y = i(into pad) / v(pad),   f = 1 GHz
* The core end is left open: rx_term and rx_ctle are not part of the pad's budget. Two copies
* are measured in one ac run, one biased at 0.9 V (the budget's bias) and one at 0.62 vdd (where
* rx_term holds the pad in the lane).
*
* Printed: pad_cap_ff (0.9 V), pad_cap_vcm_ff (0.62 vdd), pad_dc_na (the dc current into the pad
* at 0.9 V, which stays at the diodes' leakage while both are reverse-biased).

* --- devices under test
Xpad pad  core  vdd 0 rx_pad
Xcm  padc corec vdd 0 rx_pad

Vdd vdd 0 {vdd}

* --- ports: dc bias and 1 V ac through 50 ohm, current sensed at the pad
Vs   s 0 dc 0.9 ac 1
Rs   s a 50
Vip  a pad 0
Vsc  sc 0 dc {0.62*vdd} ac 1
Rsc  sc bc 50
Vipc bc padc 0

.control
set num_threads=1
op
let ina = i(vip) * 1e9
echo "pad_dc_na = $&ina"

ac lin 1 1e9 1e9
let y = i(vip) / v(pad)
let cff = imag(y) / (2 * pi * frequency) * 1e15
echo "pad_cap_ff = $&cff"
let ycm = i(vipc) / v(padc)
let ccm = imag(ycm) / (2 * pi * frequency) * 1e15
echo "pad_cap_vcm_ff = $&ccm"
.endc
.end

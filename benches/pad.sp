Luavel pad bench: capacitance of rx_pad at 1 GHz, pad biased at 0.9 V and at the termination's common mode
************************************************************************************
* pad.sp                 pad capacitance at 1 GHz
************************************************************************************
* --- devices under test
* The core ends are left open because rx_term and rx_ctle are outside the pad's budget.
Xpad pad  core  vdd 0 rx_pad
Xcm  padc corec vdd 0 rx_pad

Vdd vdd 0 {vdd}

* --- ports, current sensed at the pad
* One pad sits at the budget's 0.9 V and the other at 0.62 vdd, where rx_term holds it in the
* lane.
Vs   s 0 dc 0.9 ac 1
Rs   s a 50
Vip  a pad 0
Vsc  sc 0 dc {0.62*vdd} ac 1
Rsc  sc bc 50
Vipc bc padc 0

.control
set num_threads=1

* dc current at 0.9 V, the diodes' leakage
op
let ina = i(vip) * 1e9
echo "pad_dc_na = $&ina"

* C = Im(Y) / w at 1 GHz
ac lin 1 1e9 1e9
let y = i(vip) / v(pad)
let cff = imag(y) / (2 * pi * frequency) * 1e15
echo "pad_cap_ff = $&cff"
let ycm = i(vipc) / v(padc)
let ccm = imag(ycm) / (2 * pi * frequency) * 1e15
echo "pad_cap_vcm_ff = $&ccm"
.endc
.end

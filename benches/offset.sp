Luavel offset bench: slicer offset before and after trim, by bisection on the forced slicers

* The quad with its inputs at the CTLE output common mode (1.2 V through 350 ohm a side, 80 fF
* at each pin) and no signal; each threshold pair is driven through the DAC's output impedance
* (350 ohm a side, 20 fF of wire) from a differential voltage thN around the same common mode,
* which stands for the DAC code: thN = code * 2.5 mV (the DAC's LSB referred to the input).
* Clocks as in the slicer bench (two kit inverters behind 50 ohm, 1 GHz), here with ck0 rising
* at ~0.57 ns and ck180 at ~1.07 ns so that a step is short. d0/d180 carry the demux input (9 fF).
*
* Each phase is forced (f0en = f1en = 1) to one slicer: fval = 1 measures slicers 0 and 2,
* fval = 0 slicers 1 and 3. A step is alterparam + reset + a 3 ns transient: two decisions a
* phase, read 120 ps before the next edge; the step decides 1 only if both are 1 (with no noise
* in the transient they agree). For each pair:
*   1. trim: bisection on the DAC code with the input at 0 (both phases at once, codes -32..32,
*      6 steps), ending on the least code that decides 0, as rx_offset_cal does (a result at a
*      range end fails the run);
*   2. residual: with the trim applied, bisection on the input (+-5 mV, 5 steps: 0.3 mV), one
*      slicer at a time since they share it: the input-referred offset left after trim.
* The offset before trim is the input trip with the threshold at 0: residual - code * LSB, the
* threshold referred to the input with gain 1 (the slicer bench measures 0.98..0.99, so this
* reads up to 2% of the trim high). Prints raw_mv_N, code_N, residual_mv_N for each slicer and
* raw_mv, residual_mv (worst |.|). signoff runs the mismatch samples; a run keeps its mismatch
* across alterparam and reset. About 32 steps of ~1.4 s.

.param vcm = 1.2
.param rs = 350
.param vin = 0
.param fv = 1
.param th0 = 0
.param th1 = 0
.param th2 = 0
.param th3 = 0

Xdut inp inn t0p t0n t1p t1n t2p t2n t3p t3n ck0 ck0b ck180 ck180b f0en f0val f1en f1val d0 d180
+ vdd 0 rx_slicer_quad

Vdd vdd 0 {vdd}

* --- input: the CTLE output at its common mode, through its load
Vinp srcp 0 {vcm+vin/2}
Vinn srcn 0 {vcm-vin/2}
Rinp srcp inp {rs}
Rinn srcn inn {rs}
Cinp inp 0 80f
Cinn inn 0 80f

* --- thresholds (the trims) through the DAC's output impedance
Vt0p s0p 0 {vcm+th0/2}
Vt0n s0n 0 {vcm-th0/2}
Vt1p s1p 0 {vcm+th1/2}
Vt1n s1n 0 {vcm-th1/2}
Vt2p s2p 0 {vcm+th2/2}
Vt2n s2n 0 {vcm-th2/2}
Vt3p s3p 0 {vcm+th3/2}
Vt3n s3n 0 {vcm-th3/2}
Rt0p s0p t0p {rs}
Rt0n s0n t0n {rs}
Rt1p s1p t1p {rs}
Rt1n s1n t1n {rs}
Rt2p s2p t2p {rs}
Rt2n s2n t2n {rs}
Rt3p s3p t3p {rs}
Rt3n s3n t3n {rs}
Ct0p t0p 0 20f
Ct0n t0n 0 20f
Ct1p t1p 0 20f
Ct1n t1n 0 20f
Ct2p t2p 0 20f
Ct2n t2n 0 20f
Ct3p t3p 0 20f
Ct3n t3n 0 20f

* --- force pins from the logic through 1 kohm: both phases forced, fval picks the slicer
Vfen sfen 0 {vdd}
Vfval sfval 0 {fv*vdd}
Rf0en sfen f0en 1k
Rf1en sfen f1en 1k
Rf0v  sfval f0val 1k
Rf1v  sfval f1val 1k

* --- clocks: rx_clkbuf's last two stages; ideal 1 GHz edges of 50 ps behind 50 ohm
Vc0  c0  0 PULSE(0 {vdd} 0.44n 50p 50p 450p 1n)
Vc0b c0b 0 PULSE({vdd} 0 0.44n 50p 50p 450p 1n)
Vc1  c1  0 PULSE(0 {vdd} 0.94n 50p 50p 450p 1n)
Vc1b c1b 0 PULSE({vdd} 0 0.94n 50p 50p 450p 1n)
Xb0  c0  ck0    vdd 0 clkdrv
Xb0b c0b ck0b   vdd 0 clkdrv
Xb1  c1  ck180  vdd 0 clkdrv
Xb1b c1b ck180b vdd 0 clkdrv

.subckt clkdrv a y vdd vss
Rs a a1 50
XP1 y1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN1 y1 a1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XP2 y  y1 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2 y  y1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends clkdrv

Cd0   d0   0 9f
Cd180 d180 0 9f

.control
set num_threads=1
* every loop variable lives in the const plot, where each transient's plot still finds it
setplot const
let lsb = 2.5e-3
let code = vector(4)
let resid = vector(4)
let fvv = 0
let sa = 0
let sb = 0
let k = 0
let clo_a = 0
let chi_a = 0
let clo_b = 0
let chi_b = 0
let cma = 0
let cmb = 0
let tva = 0
let tvb = 0
let ph = 0
let vlo = 0
let vhi = 0
let vm = 0
let da = 0
let db = 0
let pass = 0
while pass lt 2
  * pass 0: fval = 1 (slicers 0 and 2); pass 1: fval = 0 (slicers 1 and 3)
  let fvv = 1 - pass
  let sa = pass
  let sb = pass + 2
  alterparam fv = $&fvv
  alterparam vin = 0
  * ---- 1. trim: bisection on the DAC code, both phases at once
  let clo_a = -32
  let chi_a = 32
  let clo_b = -32
  let chi_b = 32
  let k = 0
  while k lt 6
    let cma = floor((clo_a + chi_a) / 2)
    let cmb = floor((clo_b + chi_b) / 2)
    let tva = cma * lsb
    let tvb = cmb * lsb
    if pass eq 0
      alterparam th0 = $&tva
      alterparam th2 = $&tvb
    else
      alterparam th1 = $&tva
      alterparam th3 = $&tvb
    end
    reset
    tran 5p 3n 0 10p
    meas tran vh find v(vdd) at=0.5n > /dev/null
    meas tran a1 find v(d0) at=1.45n > /dev/null
    meas tran a2 find v(d0) at=2.45n > /dev/null
    meas tran b1 find v(d180) at=1.95n > /dev/null
    meas tran b2 find v(d180) at=2.95n > /dev/null
    let const.da = (a1 gt vh/2) * (a2 gt vh/2)
    let const.db = (b1 gt vh/2) * (b2 gt vh/2)
    destroy
    * a 1 means the threshold is still below the slicer's trip: raise the low end
    if da
      let clo_a = cma
    else
      let chi_a = cma
    end
    if db
      let clo_b = cmb
    else
      let chi_b = cmb
    end
    let k = k + 1
  end
  if chi_a ge 32
    echo "offset: slicer $&sa trim at the range end"
    quit 1
  end
  if clo_a le -32
    echo "offset: slicer $&sa trim at the range end"
    quit 1
  end
  if chi_b ge 32
    echo "offset: slicer $&sb trim at the range end"
    quit 1
  end
  if clo_b le -32
    echo "offset: slicer $&sb trim at the range end"
    quit 1
  end
  let code[$&sa] = chi_a
  let code[$&sb] = chi_b
  let tva = chi_a * lsb
  let tvb = chi_b * lsb
  if pass eq 0
    alterparam th0 = $&tva
    alterparam th2 = $&tvb
  else
    alterparam th1 = $&tva
    alterparam th3 = $&tvb
  end
  * ---- 2. residual: bisection on the input, phase 0's slicer, then phase 180's
  let ph = 0
  while ph lt 2
    let vlo = -0.005
    let vhi = 0.005
    let k = 0
    while k lt 5
      let vm = (vlo + vhi) / 2
      alterparam vin = $&vm
      reset
      tran 5p 3n 0 10p
      meas tran vh find v(vdd) at=0.5n > /dev/null
      if ph eq 0
        meas tran a1 find v(d0) at=1.45n > /dev/null
        meas tran a2 find v(d0) at=2.45n > /dev/null
      else
        meas tran a1 find v(d180) at=1.95n > /dev/null
        meas tran a2 find v(d180) at=2.95n > /dev/null
      end
      let const.da = (a1 gt vh/2) * (a2 gt vh/2)
      destroy
      * a 1 means the input is above the trip: lower the high end
      if da
        let vhi = vm
      else
        let vlo = vm
      end
      let k = k + 1
    end
    if vhi ge 0.005
      echo "offset: residual search hit its range end"
      quit 1
    end
    if vlo le -0.005
      echo "offset: residual search hit its range end"
      quit 1
    end
    if ph eq 0
      let resid[$&sa] = (vlo + vhi) / 2
    else
      let resid[$&sb] = (vlo + vhi) / 2
    end
    let ph = ph + 1
  end
  alterparam vin = 0
  let pass = pass + 1
end
let resmv = resid * 1e3
let rawmv = (resid - code * lsb) * 1e3
let n = 0
let rawmax = 0
let resmax = 0
while n lt 4
  let r = rawmv[$&n]
  let c = code[$&n]
  let e = resmv[$&n]
  echo "raw_mv_$&n = $&r"
  echo "code_$&n = $&c"
  echo "residual_mv_$&n = $&e"
  if abs(r) gt rawmax
    let rawmax = abs(r)
  end
  if abs(e) gt resmax
    let resmax = abs(e)
  end
  let n = n + 1
end
echo "raw_mv = $&rawmax"
echo "residual_mv = $&resmax"
.endc
.end

Luavel DAC bench: transfer, range, DNL, monotonicity, output CM, supply current and settling of rx_thdac
************************************************************************************
* dac.sp                 threshold DAC transfer and settling in one sweep
************************************************************************************
* --- sweep timing
* The code is -256 until ta and steps full scale each way for tfs. From tc on it counts up from
* -255 with each code held ts (7 time constants at ss). Each edge is a code change whose
* settling is measured, and the end of each hold is the DC transfer.
.param ta = 100n
.param tfs = 150n
.param ts = 40n
.param tr = 1n
.param tc = {ta + 2*tfs - ts}
* the run ends at tc + 512 ts = 20.84 us

* --- supply and bench reference, Norton
Vdd vdd 0 {vdd}
Iref vdd ib 100u
Rref vdd ib 1Meg

* --- device under test
Xdut c8 c7 c6 c5 c4 c3 c2 c1 c0 ib thp thn vdd 0 rx_thdac

* --- load
* The aux pair's gates (W = 8 um, L = 0.3 um) are in inversion while the slicer evaluates,
* about 24 fF a side with overlaps.
Caux_p thp 0 24f
Caux_n thn 0 24f
Cwthp thp 0 4f   $ 20 um from the DAC to the quad
Cwthn thn 0 4f   $ 20 um

* --- code drive, 1 ns edges behind 1 kohm
* Bits 0 to 7 are a one-shot (1 from ta to ta + tfs) in series with an offset-binary counter,
* and code8 is a PWL.
Vs8 s8 0 PWL(0 {vdd} {ta} {vdd} {ta+tr} 0 {ta+tfs} 0 {ta+tfs+tr} {vdd} {tc+256*ts} {vdd} {tc+256*ts+tr} 0)
Vf sf 0 PWL(0 0 {ta} 0 {ta+tr} {vdd} {ta+tfs} {vdd} {ta+tfs+tr} 0)
Vq7 s7 sf PULSE(0 {vdd} {tc+128*ts} {tr} {tr} {128*ts-tr} {256*ts})
Vq6 s6 sf PULSE(0 {vdd} {tc+64*ts} {tr} {tr} {64*ts-tr} {128*ts})
Vq5 s5 sf PULSE(0 {vdd} {tc+32*ts} {tr} {tr} {32*ts-tr} {64*ts})
Vq4 s4 sf PULSE(0 {vdd} {tc+16*ts} {tr} {tr} {16*ts-tr} {32*ts})
Vq3 s3 sf PULSE(0 {vdd} {tc+8*ts} {tr} {tr} {8*ts-tr} {16*ts})
Vq2 s2 sf PULSE(0 {vdd} {tc+4*ts} {tr} {tr} {4*ts-tr} {8*ts})
Vq1 s1 sf PULSE(0 {vdd} {tc+2*ts} {tr} {tr} {2*ts-tr} {4*ts})
Vq0 sq0 sf PULSE(0 {vdd} {tc+ts} {tr} {tr} {ts-tr} {2*ts})
Rs8 s8 c8 1k
Rs7 s7 c7 1k
Rs6 s6 c6 1k
Rs5 s5 c5 1k
Rs4 s4 c4 1k
Rs3 s3 c3 1k
Rs2 s2 c2 1k
Rs1 s1 c1 1k
Rs0 sq0 c0 1k

.control
set num_threads=1
tran 1n 20.84u 0 10n
linearize v(thp) v(thn) vdd#branch
set wr_singlescale
set wr_vecnames
wrdata dac.txt v(thp) v(thn) vdd#branch
.endc
.end

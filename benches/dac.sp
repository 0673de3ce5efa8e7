Luavel DAC bench: transfer, range, DNL, monotonicity, output CM, supply current and settling of rx_thdac

* One rx_thdac as the slicer bank uses it. Its outputs carry one slicer's aux-pair gates
* (rx_sa_strongarm: W = 8 um, L = 0.3 um, about 24 fF a side with overlaps, in inversion while
* the slicer evaluates) and the quad's 20 um of threshold wire (4 fF). ibias is fed by the
* bench reference: 100 uA from the block's vdd into the pin with 1 Meg in parallel. Codes come
* from CMOS sources with 1 ns edges through 1 kohm (a logic flop's output), 0/vdd.
*
* One transient, a slow code sweep:
*   0 .. ta            code -256 (from the operating point)
*   ta                 full-scale step -256 -> +255 (every bit changes), held tfs
*   ta + tfs           full-scale step +255 -> -256, held tfs
*   tc + u ts          code c = u - 256 for u = 1 .. 511, each held ts = 40 ns (7 time
*                      constants at ss), with tc = ta + 2 tfs - ts the counter's origin
* The last nanoseconds of each hold are the DC transfer; each edge is a code change whose
* settling dac_post measures. Bits 0..7 are a PWL one-shot (1 from ta to ta + tfs) in series
* with an offset-binary counter (bit k is 1 in the second half of each 2^(k+1) ts period from
* tc); code8 (the sign, !u8) is PWL.
*
* dac_post (--ta --tfs --ts as below) reads dac.txt (time, v(thp), v(thn), i(vdd), on a 1 ns
* grid; the solver's steps are at most 10 ns) and prints lsb_mv (the DAC's own output step),
* range_pos_mv, range_neg_mv, range_min_mv, zero_mv, dnl_max_lsb, inl_max_lsb, monotonic,
* out_cm_v, cm_shift_mv, idd_ua, p_uw, settle_ns (worst code change, to within 1/2 LSB of the
* held value) and settle_fs_ns (worst of the two full-scale steps). About 21 s of one core.

.param ta = 100n
.param tfs = 150n
.param ts = 40n
.param tr = 1n
.param tc = {ta + 2*tfs - ts}
* the run ends at tc + 512 ts = 20.84 us (the tran line below)

Vdd vdd 0 {vdd}
* bench reference: Norton source from the block's supply into ibias
Iref vdd ib 100u
Rref vdd ib 1Meg

Xdut c8 c7 c6 c5 c4 c3 c2 c1 c0 ib thp thn vdd 0 rx_thdac

* load: one slicer's aux gates (24 fF a side) and the quad's threshold wire (4 fF, 20 um)
Caux_p thp 0 24f
Caux_n thn 0 24f
Cwthp thp 0 4f   $ 20 um from the DAC to the quad
Cwthn thn 0 4f   $ 20 um

* code drive, each pin through 1 kohm from its source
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

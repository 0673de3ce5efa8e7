# Luavel link model (draft section for the datasheet)

The link model is a bit-by-bit simulator of the receiver slice at 32 samples a UI (UI = 500 ps).
It builds one symbol response at the slicer input for each CTLE code from the channel's RLGC model
and the CTLE's ac at the corner, superposes it over the bits sent, and samples the result at each
half-rate clock edge with the four slicers, their select latches, noise and jitter. It runs without
the logic in model_run, and one byte each 4 ns inside a wrapper around the Verilated logic.
The sources are in model/ (headers under model/include/luavel/model/) and the tests in model/tests/.

## 1 Symbol response

The pad voltage per volt of transmitter EMF is taken from the channel of luavel::channel, with the
parameters read from the header of channel/channel.spice (the same RLGC per unit length as the
ngspice ladder), the 50 ohm a side source and the pad load of 50 ohm in parallel with 200 fF a side:

    H_pad(f) = 2 v_ratio(ABCD_odd(f), 50 ohm, Z_pad(f))

The CTLE between the pad and the slicer is a fit of the ctle bench's ac at the corner, one for each
code c, with a DC gain K, one zero and two poles:

    H_c(f) = K (1 + j f / f_z) / ((1 + j f / f_p1) (1 + j f / f_p2))

The fit is a least-squares fit of the complex response from 1 MHz to 5 GHz. A linearised
(Sanathanan-Koerner) pass gives the start, and Levenberg-Marquardt on K and the logs of the three
corners refines it. Its error is printed as the rms of |H_fit - H| over the rms of |H| (percent) and
as the largest relative error at one point.

A symbol is the transmitter held at +A = 400 mVd (800 mVppd into 100 ohm) for one UI, with 80 ps
edges (0 to 100 %), from 0 mVd before and after. Its response at the slicer input is

    h_c(t) = A IFFT[ H_pad(f) H_c(f) X(f) ]

where X(f) is the spectrum of the unit trapezoid, on a 512 ns window at UI/32. Time t = 0 is the
bit's start, the 50 % point of its leading edge. The 100 nF AC caps are left out (their 10 us
constant moves the response by about 1e-4 of the launch over the pulse). The response is cut where
it stays under 1e-3 of its peak, about 45 UI after the cursor at code 7. The peak time t_peak (on
the 1/32 UI grid) sets the nominal sampling instant, as the lane places its clock by it.
The cursor and the post-cursors are

    a = h_c(t_peak),   h_n = h_c(t_peak + n UI)

and the data levels at the slicer are a + h1, a - h1, -a + h1 and -a - h1 plus the rest of the tail.

Table 1.1 gives the fits and the symbol responses for the typical block data in
tests/cases/blocks_typ (the ctle bench at tt, see section 6), from `make model-speed`
(build/bin/model_run on that folder and channel/channel.spice).

| code | fit error rms / max (%) | K | f_z (GHz) | f_p1 (GHz) | f_p2 (GHz) | t_peak (ps) | a (mV) | h1 (mV) | h2 (mV) |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 0.14 / 0.64 | 0.818 | 1.153 | 2.187 | 6.434 | 3265.6 | 134.8 | 44.6 | 23.1 |
| 1 | 0.74 / 2.75 | 0.817 | 0.484 | 1.242 | 4.162 | 3250.0 | 162.4 | 29.2 | 17.5 |
| 2 | 0.53 / 2.00 | 0.817 | 0.327 | 0.996 | 3.516 | 3250.0 | 188.9 | 15.7 | 10.8 |
| 3 | 0.28 / 1.07 | 0.817 | 0.248 | 0.823 | 3.299 | 3250.0 | 213.3 | 5.9 | 3.4 |
| 4 | 0.10 / 0.42 | 0.818 | 0.200 | 0.698 | 3.205 | 3250.0 | 235.2 | -0.3 | -4.1 |
| 5 | 0.05 / 0.26 | 0.818 | 0.167 | 0.604 | 3.157 | 3250.0 | 254.7 | -3.5 | -11.4 |
| 6 | 0.12 / 0.53 | 0.818 | 0.144 | 0.533 | 3.129 | 3250.0 | 271.9 | -4.2 | -18.1 |
| 7 | 0.18 / 0.76 | 0.818 | 0.126 | 0.476 | 3.112 | 3250.0 | 287.2 | -3.1 | -23.9 |

The cursor a is that of one symbol (400 mVd). A pulse from 0 to 800 mVd and back, as the lane's
pulse runs and the channel's check use, is twice these figures.

## 2 Bit by bit

Bit k starts at k UI. Even bits are sampled by the phase-180 pair (A1+, A1-, slicers s2 and s3) and
odd bits by the phase-0 pair (A0+, A0-, s0 and s1), which is the transistor lane's wiring: bit 0 of
each byte is a phase-180 bit. The clock edge of bit k lies at

    t_k = t_k0 + d_k + S sin(2 pi f_sj t_k0) + R_k,    t_k0 = k UI + t_s

where t_s is t_peak of the CTLE code in use (or a fixed instant given to the model) plus a phase
offset, t_k0 is the nominal instant, d_k = +delta/2 for phase 0 and -delta/2 for phase 180 with
delta = DCD UI + clk_duty_err + clk_skew, S and f_sj the sinusoidal jitter, and R_k a Gaussian of
rms Rj UI drawn for each edge.

The slicer input at the edge is the superposition of the symbols a_j (+1, -1, or 0 while idle)

    v_k = V_os + sum_j a_j h_c(t_k - j UI)

with h_c linear between its samples and V_os = ctle_offset_mv plus an extra offset that tests can
set (design review R9). In cal the CTLE's signal path is replaced by its leak (design review R2),
and the input pair's offset is not seen because the tail currents bypass that pair:

    v_k = L sum_j a_j h_pad(t_k - j UI),    L = 10^(ctle_cal_leak_db / 20)

with h_pad the symbol response at the CTLE's input (H_c = 1).

Each slicer i of the phase decides

    d_i = [ v_k + n_c + n_i > code_i LSB + V_off,i ]

where n_c is the CTLE's output noise of the code (shared by the four slicers at one instant) and
n_i each slicer's own noise, both Gaussian and drawn for each bit from one seeded generator. The
select latch of the phase passes the "+" slicer when the selected decision of the bit before (the
other phase) was 1, and the "-" slicer otherwise; fNen = 1 makes it pass slicer fNval ? "+" : "-".
The selected decision is rxd, with rxd[0] the earliest bit of each byte.

The bit source is PRBS7 from the seed 0x7F (x^7 + x^6 + 1, as luavel::prbs7), idle (0 mVd), or a
given sequence, once or repeated. The block data can be swapped between two runs (training at one
corner's figures, running at another's, design review R8) without losing the bits in flight.

## 3 Eye and horizontal margin

For each bit with a whole history the model records the DFE-corrected slicer input

    e_k(phi) = v_k(phi) - th(true previous bit)

on 65 phases 1/32 UI apart across +-1 UI around the nominal instant, where th is the threshold of
the phase's "+" slicer after a 1 and of its "-" slicer after a 0. The histogram eye counts e over
the 32 phase bins of the UI (1 mV levels). Its height is the worst 1 less the worst 0 at the nominal
instant. Its width, and the eye width of section 4, is the span of phases around the nominal
instant in which every bit is on its correct side, each bit's crossings interpolated linearly
between the grid points on either side. The ISI-only figures use e without noise.

The bathtub comes from the same bits with noise and jitter. Bit k is decided correctly for the
phases between its left and right crossings L_k and R_k (found with its noise sample), shifted by
its clock edge's displacement J_k. For a sampling phase phi

    BER(phi) = P(L_k - J_k > phi) + P(R_k - J_k < phi)

Each side's tail is fitted on the Q scale, phi = mu + sigma Q^-1(BER) (left) and
phi = mu - sigma Q^-1(BER) (right), by least squares over the order statistics with BER from
1e-3 down to 10 counts, and extrapolated to Q^-1(1e-12) = 7.034. An edge is never put outside
the worst crossing seen. The horizontal margin is

    hmargin = phi_R(1e-12) - phi_L(1e-12)

It is an estimate: it holds only for the noise and jitter assumed, and a bit closed at its nominal
instant counts as an error at every phase (hmargin = 0). A fit needs 20 points between 10 counts
and 1e-3, which takes about 30,000 bits. With fewer, or with neither noise nor Rj, hmargin is the
width seen, and model_run refuses a run with noise or Rj whose tails could not be fitted. The closure terms printed beside it
(design review R6) are the ISI-only width, the Rj term 2 x 7.03 x Rj, the DCD, the clock's duty
error and skew (clk_duty_err_ps + clk_skew_ps over the UI), and the noise through the eye's slope,
7.03 sigma_n (1/s_L + 1/s_R), with sigma_n the rms sum of the CTLE and slicer noise and s_L, s_R
the slopes of the ISI-only eye at its two ends.

Table 3.1 gives the run of `make model-speed` on the typical block data at code 7, with thresholds
where training puts them (the midpoint of each slicer's two levels, +-h1, which is +-1 LSB here).

| figure | value |
|---|---|
| bits (PRBS7) / errors | 999,984 / 0 |
| assumed Rj / DCD (UI) | 0.01 / 0.02 |
| assumed noise, CTLE and slicer (mV rms) | 1.58 |
| ISI-only eye height (mV) / width (UI) | 482.1 / 0.870 |
| histogram eye with noise, height (mV) / width (UI) | 470.7 / 0.858 |
| hmargin at an estimated 1e-12 (UI) | 0.705 |
| its ends from the pulse peak (UI) | -0.425 / +0.280 |
| fitted tail sigma, left / right (UI) | 0.0146 / 0.0149 |
| closure: Rj / DCD / clock / noise (UI) | 0.141 / 0.020 / 0.002 / 0.025 |

The bathtub of the same run is drawn by `make model-bathtub` (build/model/bathtub_typ.png). The eye
is not centred on the pulse peak: its centre lies about 0.07 UI before it.

## 4 Noise-free run and eye width

clean_run takes a given bit sequence and sampling instant, with neither noise nor jitter, and
returns each bit's slicer input at its clock edge, the threshold selected by its true previous bit,
the 65-point trace around the edge, the eye height (as luavel::eye_height computes it on the lane)
and the eye width at the selected threshold. The transmitter starts from 0 mVd, as on the lane, and
the height and width count the bits from a given first bit onward, so that the settling bits that
the lane leaves out can be left out here too. The width is computed by eye_width from traces alone,
and the same function measures the transistor lane's waveform (traces_at resamples a waveform
on ngspice's time points onto the 1/32 UI grid around given instants).

## 5 Run time

`make model-speed` runs 1e6 UI of PRBS7 with noise and jitter and the eye collected on one core.
It took 3.5 to 4.6 CPU s (220,000 to 280,000 UI per CPU second) in three runs on this machine,
which other jobs shared. Without the eye a bit costs two dot products of the pulse's length. The
eye keeps 16 bytes a bit for the bathtub.

## 6 Block data

The model reads one corner's block data from a folder, as the block benches write it: figures.txt
and ctle_c0.txt to ctle_c7.txt (wrdata of the ac of h = (vop - von) / (inp - inn), 1 MHz to 10 GHz,
at least 50 points a decade). Table 6.1 gives the figures and where the model uses them.

| figure | use |
|---|---|
| lsb_mv | threshold step, code x LSB |
| slicer_offset_mv_0 .. _3 | each slicer's threshold offset |
| slicer_noise_mv | each slicer's noise n_i |
| ctle_noise_mv_c0 .. _c7 | the CTLE's noise n_c for the code in use |
| ctle_offset_mv | V_os |
| ctle_cal_leak_db | the leak L in cal |
| clk_duty_err_ps, clk_skew_ps | added to the DCD in D |
| vdd_v, temp_c, slicer_tdec_ps, clk_delay_ps | read and checked, not used by the bit-by-bit run |

A missing, repeated, unknown or non-numeric figure, a figure outside its physical range (a step or
supply that is not positive, a negative noise, a cal leak that is not negative), a ctle file that is
missing or garbled, or a sweep that does not cover 1 MHz to 10 GHz at 50 points a decade, stops the
model with a message that names the file and the line.

The typical set in tests/cases/blocks_typ holds the ctle bench's ac at tt
(`signoff sim signoff/luavel.toml ctle --corner tt`), the tt figures of the datasheet and of the
clkbuf bench, and estimates (stated in the file) where no bench makes a figure yet: the slicers'
offsets without mismatch and their noise, and the CTLE's noise and offset.

## 7 What the model leaves out

The AC caps, the tail of the response under 1e-3 of its peak (it moves the ISI-only eye height by
1.5 mV at code 7, 482.1 against 483.5 mV with the whole 512 ns response), the transient of a CTLE
code change (a new code takes effect at once), the DAC's settling, the slicers' decision time,
kickback and hysteresis, and error propagation in the eye (thresholds follow the true previous bit;
the decisions themselves follow the selected one). The noise is white from one bit to the next.

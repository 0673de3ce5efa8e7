# Offset: the residual is the CTLE's own offset in cal, not the trim step

**What failed.** The plan designs the residual after trim at 5 mV or less (half an LSB, the
DAC's differential error and noise). With the CTLE in cal and the real DACs in the offset bench,
`signoff sim signoff/luavel.toml offset --corner ss` (10 mismatch samples) gave a worst residual
of 12.5 mV (sample 8), inside the 15 mV row but well above the design figure.

**Cause.** In cal the CTLE's output is not at 0 mVd: the dummy pair (10/0.15 um, about 1.3 mA
a side) and the load legs carry the sample's mismatch to the output. The bench reads it at the
operating point as ctle_cal_mv: -11.9 .. +6.3 mV over the ten samples at ss (sigma 6.0 mV).
The trim nulls each slicer against that level, so once the CTLE leaves cal every slicer of the
sample trips near it. Every slicer's residual lies between 2.3 mV below and 0.4 mV above the
sample's ctle_cal_mv (the trim's last step of one LSB, 2.9 mV at ss, and the ramp's 0.9 mV
resolution); in sample 8 the CTLE sits at -11.94 mV in cal and the four residuals at -11.98 ..
-12.51 mV. The trim's own part is small beside the CTLE's. The same holds at tt (worst 12.65 mV,
sample 8, where the CTLE sits at -12.25 mV in cal; `signoff sim signoff/luavel.toml offset
--corner tt,ff`). At ff the worst is 10.16 mV (`signoff sim signoff/luavel.toml offset --corner ff`
with the final window). At ff the trips sit 1 to 4.6 mV above ctle_cal_mv in most samples, which the
search does not explain by itself; the slicer bench's threshold gain above 1 at tt and ff (notes
slicerbench-input-cm, slicerbench-ff-threshold-gain) is the likely link, since the trim is
searched with the sister slicer of each phase at a different level than on the ramp. Not
checked by a run. The CTLE's offset in normal mode (ctle_offset_mv, sigma
2.2 mV at ss) is a separate figure, read at the quad's pins and left out of the residual.

**Fix (release 3).** With the SR latch's memory gone (note slicer-srlatch-memory), the drawn quad's
residual at tt rose from 14.36 to 16.76 mV (sample 8): the memory had moved each upward trip
towards the CTLE's negative cal offsets. The dummy pair is now 14/0.35 um, 3.4 times the area of
10/0.15 um with a larger overdrive, so its current split carries less of its Vt mismatch. Over the
ten samples ctle_cal_mv has a sigma of 2.73 / 2.53 / 2.74 mV at tt / ss / ff (6.08 mV at tt before),
and the worst residual is 7.44 / 7.30 / 5.55 mV (`signoff sim signoff/luavel.toml offset --corner
tt,ss,ff`). The dummy pair's drains are 40% wider, and the ctle bench keeps its rows (span 7.03 dB
at ss, cal residue 0.53 / 0.18 / 0.43 mVpp at tt / ss / ff); the cal CM sits +23 / +4 / +26 mV from
the normal CM at tt / ss / ff. A 10/0.5 um pair gave a sigma of 2.04 mV at tt, but its dummy tail
left saturation at ss and the cal CM rose 130 mV there. The plan's 5 mV is still not reached
(budget:offset:residual).

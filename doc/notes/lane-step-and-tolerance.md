# Lane: time step and tolerance against the lane's run time

What failed: the first whole transistor lane at tt (all blocks real, 177 ns, `.tran 5p ... 0 5p`,
reltol 1e-4 from the sign-off configuration's [spice] options) ran for about an hour of one core,
against a CI that aims at 30 minutes with the three corners side by side (the design review, R10).

Measured: four 20 ns copies of that deck (build/lead/speed/{base,notmax,rel3,both}, 2026-12-19, tt,
the same cells, run side by side on the shared machine), each compared with the base run on a 5 ps
grid from 2 to 20 ns:

| variant | wall time | pad differential, max / rms diff | CTLE output differential, max / rms diff | ck0, ck250 rising edges, max diff |
|---|---|---|---|---|
| base: max step 5 ps, reltol 1e-4 | 427 s | - | - | - |
| max step 20 ps, reltol 1e-4 | 404 s | 0.24 / 0.05 mV | 0.76 / 0.14 mV | 0.26, 0.64 ps |
| max step 5 ps, reltol 1e-3 | 349 s | 0.02 / 0.00 mV | 0.30 / 0.03 mV | 0.03, 0.03 ps |
| max step 20 ps, reltol 1e-3 | 203 s | 1.37 / 0.24 mV | 4.22 / 0.69 mV | 1.89, 4.64 ps |

(the pad signal is 423 mVpp and the CTLE output 697 mVpp differential over that window.) Each run
took 1.9 GB. A device count of the flattened lane gave about 1750 FETs, of which the four threshold
DACs were 908 (156 of each DAC's 227 in a static thermometer decoder) and the two demuxes 484.

Cause: the per-time-point cost of about 1750 BSIM4 devices and some 11,300 equations (about 150 ms a
point), not the channel.

Fix: the DAC's code path is redesigned with fewer decoder devices (note dac-lane-cost), and the
lane's own deck relaxes reltol to ngspice's default 1e-3 and the step ceiling to 20 ps. The largest
difference that this makes (4.2 mV on a 697 mVpp CTLE output, under 5 ps on the clocks) is small
beside the eye and the sampling margins that the lane measures. The block benches keep reltol 1e-4.

Outcome on the whole lane at tt (`signoff sim signoff/luavel.toml lane --corner tt`, both with the
78-FET DAC): with the 5 ps step and reltol 1e-4, 45 min 46 s on a loaded machine, 0 errors in 277
bits, eye 485.1 mV, 7.08 pJ/bit; with the 20 ps ceiling and reltol 1e-3, 16 min 39 s, 0 errors in
277 bits, eye 478.2 mV, 7.09 pJ/bit. The eye differs by 6.9 mV (1.4 %) between the two settings.

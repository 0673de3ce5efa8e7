# Clocks: the demux bench's D came out 9 to 14 ps short

**What failed.** The demux bench shifts its data sources so that d0 and d180 change D after the
clock buffer's edges (440 ps, then 200 ps), from delays it measures in a first 4 ns run. The
measured D in the long runs was 426 ps (first calibration on the rising edge only) and then
431 ps (rise and fall averaged), not 440 ps. Runs: `signoff sim signoff/luavel.toml demux
--corner tt` (d0_d440_ps = 431.4); the split by edge from the scratch deck build/clocks/cd.sp.

**Cause.** In the delay run the sources were not shifted, so the drivers switched 85 ps before a
ck0 edge; the demux flop's pass gate, switching on that edge, couples into d0 and slowed the
driver by 11 ps (rise, 134.9 against 123.7 ps) and 5.5 ps (fall, 123.9 against 118.4 ps). The
time step was not the cause: the delay run at 1, 5 and 20 ps maximum steps gives the same
delays within 0.1 ps.

**Fix.** The delay run shifts the sources by 300 ps, where the drivers switch clear of the clock
edges, as they do in the measured runs; the drivers' delay is the mean of the first rise and
fall. demux_post prints the measured D of each run (d0_TAG_ps, d180_TAG_ps) beside the margins.

# Clocks: the first demux bench cost 8.7 CPU minutes a corner

**What failed.** The first demux deck ran two 80 ns transients (D = 440 and 200 ps) with a 5 ps
maximum step: 8 min 42 s at tt (`signoff sim signoff/luavel.toml demux --corner tt`), about 26
CPU minutes for the three corners, against a CI that has about 3 minutes of its 30 left (the
design review, R10). About 600 BSIM4 devices (two demuxes are 450 of them) at about 20 ms a
time point.

**Cause.** Run length and step, not need: the maximum step held 17,600 points a run, and the
words after the first ones add nothing new (the PRBS7 pattern only changes the data).

**Fix.** A 32 ns run at D = 440 ps and a 24 ns run at D = 200 ps (reset until 3.6 ns; 5 and 3
words, 64 bits compared, 18 to 27 captures a flop), no maximum step beyond the 20 ps print step:
the 50 % crossings agree within 0.1 ps with a 1 ps step (clocks-demux-d-calibration.md). The
10-90 % edges need a finer step, so the clock figures come from the 6 ns delay run at 2 ps.
CPU time of the final deck: 3 min 19 s (tt), 2 min 54 s (ss), 3 min 33 s (ff), about 10
minutes for the three corners, on a machine shared with other runs.

# Clocks: the first demux bench cost 8.7 CPU minutes a corner

**What failed.** The first demux deck ran two 80 ns transients (D = 440 and 200 ps) with a 5 ps
maximum step: 8 min 42 s at tt (`signoff sim signoff/luavel.toml demux --corner tt`), about 26
CPU minutes for the three corners, against a CI that has about 3 minutes of its 30 left (the
design review, R10). About 600 BSIM4 devices (two demuxes are 450 of them) at about 20 ms a
time point.

**Cause.** Run length and step, not need: the maximum step held 17,600 points a run, and the
words after the first ones add nothing new (the PRBS7 pattern only changes the data).

**Fix.** Two 40 ns runs (reset until 3.6 ns, then about eight words a run: 56 bits compared and
some 36 captures per flop), no maximum step beyond the 20 ps print step; the same delays within
0.1 ps (clocks-demux-d-calibration.md). 3 min 27 s at tt on a loaded machine.

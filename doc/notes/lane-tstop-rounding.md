# Lane: a whole transistor run lost to the stop time's rounding

What failed: `signoff sim signoff/luavel.toml lane --corner tt` (2026-12-19, 65 min wall) ended
with "the transient stopped early" and no figure, although the simulation had run to its end.

Cause: the deck wrote `.tran ... 177198p` with six significant digits while the plan's stop time
was 177198.25 ps; the command then checked the waveform's last time against the unrounded value
with a relative tolerance of 1e-6 (0.18 ps), so a complete run looked short. A 17 ns pulse run
(build/lane/pulse2_c7) showed the same.

Fix: the .tran line is written with 1e-3 ps resolution (`%.3fp`) and the check allows 1 ps. The
lost run's waveform was measured afterwards with `build/bin/lane --analyse` in a copy of its folder
(build/lane/run1): 0 errors in 277 bits, eye 486 mV (lane-log.md). A debugging option measures an
existing run, so a failure after the simulation no longer costs the hour.

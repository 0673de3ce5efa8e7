# Model: the symbol response's slow tail made the first cut five times too slow

What failed: the first symbol response was cut where it stayed under 1e-4 of its peak, from a
128 ns inverse FFT. At code 7 it never got there: the response kept all 188 UI of the window, and
the run managed 39,000 UI per CPU second (`build/bin/model_run tests/cases/blocks_typ
channel/channel.spice --ui 100000 --speed`), about 25 CPU s for 1e6 UI.

Cause: the channel's skin and dielectric loss leave a tail that falls slowly. At code 7 it is
0.41 mV at 40 UI after the bit's start, 0.10 mV at 100 UI and 0.017 mV at 400 UI (512 ns window),
against a cursor of 287 mV. The 128 ns window also wrapped that tail back onto the bit's start as
a baseline of 0.055 mV.

Fix: a 512 ns window (the wrapped baseline falls to 0.007 mV) and a cut at 1e-3 of the peak, which
keeps 47 UI at code 7. The cost was measured with clean_run on three periods of PRBS7 at code 7 and
thresholds of +-1 LSB: eye height 482.1 mV with the cut against 483.5 mV with the response cut at
1e-5 of its peak (764 UI), and width 0.870 against 0.869 UI. The model now runs 1e6 UI in 3.5 to
4.6 CPU s (`make model-speed`).

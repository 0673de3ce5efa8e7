# Faults: the first planted fault on the model was no catch

What failed: `signoff run signoff/luavel.toml` on d01aeec ended SIGNOFF FAIL on the fault
dac_output_legs_half_length (the threshold DAC's two output legs drawn at half length, aimed at
row model_levels_in_range). At tt and ff the block benches' gain staircase found no trip ("the
decision never changes"), so the model bench exited with no figure, and a crash is no catch. At ss
the step fell only from 2.563 to 2.080 mV at the slicer input, and the row read 166 codes against
its limit of 200.

Cause: halving the legs also moves the DAC's output common mode, so the slicers' threshold gain on
it changes far more than the step, and the staircase, centred on the DAC's own output, misses the
trip. The fault broke a block bench instead of moving a row of the model.

Fix: the fault is now ck180_driver_from_ck0_chain, a wiring slip in rx_clkbuf (the ck180 final
driver fed from the ck0 chain). The block benches measure a 0/180 skew of 500 ps, and with it no
CTLE code trains on the model. The model bench reports that as hmargin = 0 UI (no eye to sample)
instead of stopping, so the row hmargin fails at every corner: `signoff sim signoff/luavel.toml
model --corner tt` on a patched copy read 0 UI, and `.ci/run` on b051452 caught all three faults.

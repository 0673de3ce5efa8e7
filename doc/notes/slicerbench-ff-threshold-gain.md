# Slicer bench: a wrong decision at ff against the DAC's threshold

**What failed.** With the input at the CTLE's common mode and the thresholds from rx_thdac,
`signoff sim signoff/luavel.toml slicer --corner ff` stopped in slicer_post: "wrong decision:
phase 0, edge at 13.039 ns: input -119.1 mV, threshold -101.7 mV, decided 1". The case puts the
input 20 mV under the "-" slicer's DAC output, and the slicer took it to be above.

**Cause.** Not settled by a run. The threshold that the slicer applies is larger than the DAC's
output: at tt the forced ramps give a threshold gain of 1.12 (trips at +117.5 and -114.5 mV for
+-102.9 mV from the DAC), and at ff the DAC's common mode (1.389 V in the dac bench) sits above
the CTLE's (1.374 V in the ctle bench), which adds aux-pair gm. A gain near 1.2 at ff would put
the trip beyond -119 mV. The threshold lines' 330 fF, which keeps them still while the input pins
are kicked, is the likely common cause (note slicerbench-input-cm).

**Open.** The row decision_time is judged at ss only and is met there (406.9 ps), so no row
fails, but the bench gives no figure at ff until its cases are placed from the measured trips
rather than from the DAC's output, or the gain is brought back near 1. Neither is done here.

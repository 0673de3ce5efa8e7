# Block benches: the threshold-gain staircase missed the trip

**What failed.** The gain run puts every slicer's threshold at code +16 (39.4 mV at tt) and walks
the input up a staircase around the expected trip. Centred on 0.985 times the DAC's output (the
slicer bench's threshold gain) with +-3 mV, and then +-4 mV, of 0.5 mV steps, no slicer flipped at
tt: the run stopped with "staircase_trip ... the decision never changes". A +-8 mV staircase
found the slicers flipping at 46.6 mV going up.

**Cause.** Two effects that the slicer bench does not show. The threshold gain on the DAC's own
output network is not 0.985: it came out 1.12 at tt, 0.87 at ss and 1.17 at ff (the slicer bench
drives the threshold pins through 350 ohm; the DAC's output is 12.7 kohm and 294 fF a side, and at
ss its common mode sits 67 mV below the CTLE's). And the quad has a few millivolts of hysteresis
(note blocks-slicer-hysteresis), so an upward staircase alone finds the trip plus the hysteresis.

**Fix.** The gain run walks up and then down over +-12 mV in 1 mV steps around 1.05 times the
DAC's output, and the gain is the move of the midpoint of the two trips between codes 0 and +16
over the move of the threshold measured at the pins. A scratch run of the tt gain deck with four
transistor rx_thdac at code +16 in place of their output network gave the same trips (46.87 mV
up and 42.87 mV down for slicer 0), so the gain above 1 is not the network's.

# rx_thdac: the cascoded unit diode at the wrong density put the mirror in triode

**What failed.** With the cells cascoded, the unit diode (64 units) first got a 2 um cascode:
6.25 uA in 2 um is four times the cells' current per um of cascode (3.1 uA in 4 um), so its VGS
was higher, the diode's drain fell to about 0.1 V and the diode went into triode. vbn rose to
keep its current and every cell's unit grew: the full scale at ss went from +-750 mV to
+-990 mV (LSB about 3.9 mV, far outside 2.5 mV +-20%).
Run: scratch transient of the full-scale steps at ss (the ss bench deck with the block included
directly and vbn, vbc, the sinks' drains saved), under build/dac/ss/.

**Cause.** A mirror's ratio holds only if the reference and the outputs have the same VDS; the
cascode sets VDS through its own VGS, so the diode's cascode must run at the cells' current
density.

**Fix.** The diode's cascode is 8 um (0.125 um a unit, as in the cells); the diode's drain and
the sinks' drains then sit within 5 mV of each other (0.34 V at ss), and the full scale came back
to +-750 mV at ss. The cascode gate's diode went from W/L = 1 to 1/3 so that the sinks keep about
0.34 V of VDS at ss rather than 0.18 V (with the fold later halved to 3.1 uA: 4 um of diode
cascode, a W/L of 1/4 for vbc, and 0.33 V on the sinks at ss).

# rx_thdac: the slicers' tails kicked the threshold common mode by +-200 mV

**What failed.** With the hold capacitor across the outputs (150 fF from vthp to vthn) and the
outputs fed through Ro = 12.8 kohm (12.7 kohm since), the four StrongARMs running at 1 GHz
moved each threshold pair's common mode between 1.04 V (evaluating) and 1.44 V (reset) every
cycle, against 1.21 V at DC, so the aux pair sampled at a common mode 0.2 V above the main
pair's.
Run: scratch transient of rx_slicer_bank at tt (build/dac/kick.sp: codes +-40, clocks of 40 ps
edges behind 50 ohm, the input from 250 ohm a side, 60 ns at 5 ps).

**Cause.** A capacitor across the outputs holds only the difference. The aux pair's tail moves
about 1 V each clock and couples through the aux devices' gate capacitance (W = 8 um,
L = 0.3 um, some 20 fF a side) into outputs whose common-mode impedance is Rc + Ro/2 = 12 kohm
with only the wire and the gates to ground.

**Fix.** The hold capacitance went to one MIM of 275 fF from each output to vss: it holds the
difference as the 150 fF across did (a differential time constant near 4 ns at tt) and the
common mode too. Same run with 10 ps steps over 30 ns (build/dac/kick2.sp): common mode
1.18..1.25 V. The difference still moves with the clock: +-40 codes read 99.4 mV just
before the clock edge and about 96.0 mV late in evaluation, the same on the +h1 and the -h1
DAC, i.e. the aux pair's coupling shrinks the threshold by about 3.5% while the latch
regenerates. That is a threshold-gain effect that training absorbs (each threshold is set from
its own slicer's decisions). A second run with +-200 mVd at the input, so that the forced
slicer's decisions alternate (build/dac/kick3.sp), read the threshold 5 ps before each ck0 edge
at 99.50..99.64 mV whatever the previous decisions, i.e. the kick that a decision leaves behind
is gone by the next edge to within 0.15 mV; 100 ps after the edge it reads 97.1 mV while
deciding 1 and 98.2 mV while deciding 0, once the decision is made. The 1.6 mV between the
value at the edge and the bank's operating point in the same models (97.9 mV, scratch
build/dac/bank_op.sp) is a static offset that the trim and training take up.

**Open.** The slicer bench drives its thresholds through 350 ohm (a stand-in for the DAC), so its
kickback and threshold-gain figures do not include this DAC's 12.7 kohm outputs; the lane's
bank does.

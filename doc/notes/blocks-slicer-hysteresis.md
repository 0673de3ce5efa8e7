# Block benches: the quad's trips depend on the previous decision

**What failed.** The offset staircase first ran upward only, over +-3 mV at 0.5 mV steps, with
every threshold at code 0. At tt the slicers flipped at +1.75 to +2.25 mV going up, and a
downward staircase over the same levels flipped them back only at -2.25 mV. At ff slicer 0 did
not flip at all within +-4 mV, and the run stopped on "the decision never changes".

**Cause.** The quad has hysteresis: a slicer whose last decision was 0 needs more input to decide 1
than one whose last decision was 1. With the input behind half the CTLE's output impedance (263,
316 and 215 ohm a side at tt, ss and ff) and the thresholds behind the DAC's output network,
the upward and downward trips of the four slicers at code 0 were (block benches, schematic):

| corner | up (mV) | down (mV) |
|---|---|---|
| tt | +1.75 .. +2.25 | -2.25 |
| ss | -0.25 .. +0.75 | -0.75 .. -0.25 |
| ff | +4.25 | -4.25 |

The note slicer-reset-memory measured 1.3 mV at ss only; the fast corners were not checked
there. The same trips came out with the four transistor DACs in place of their output network
at tt, so the network is not the cause. Where the memory sits in the comparator was not looked
for here.

**Fix (in the benches).** Each staircase runs up and then down, over +-6 mV at 0.5 mV steps, and
a slicer's offset is the midpoint of its two trips less the threshold at its pins times its
gain. Both trips are written in each offset's comment line in figures.txt. The
hysteresis itself is a design question for the slicer and is listed for the pending list; the
block data format has no figure for it yet.

# Slicer: incomplete reset at ss gave 13 mV of hysteresis

**What failed.** With the forced ramps of the slicer bench run once upward and once downward at
the same +100 mV threshold (scratch copy of benches/slicer.sp under build/slicer, ss, phase 180
stopped so that only phase 0 ran), the "+" slicer flipped at +104.6 mV going up and +93.4 mV
going down: 11..13 mV of hysteresis at ss (5 mV at tt). The bench's own ramps, both upward,
showed it as a +6.6 mV trip offset at ss, and the loop-closed cases were uneven (339..403 ps).

**Cause.** Each evaluation discharges xn or xp, both p and q, and the tail (about 100 fF a side)
to ground, and the 1.5 um reset PMOS had to recharge them in the 500 ps low phase. At ss, 125 C,
30 ps before the next edge xn was still 50 mV below xp after a decision 1, and p/q sat at
1.52..1.56 V because the tail switch's leakage keeps drawing current through the input pair. The
side that won last time started lower and was favoured again. Widening only the xn/xp switches
(3 um, p/q left at 1.5 um) turned it into a negative memory of +-12 mV: decisions alternated
1, 0, 1, 0 over a 24 mV band.

**Fix.** All four reset switches 3 um. The same up/down ramps give 102.7 and 101.4 mV (1.3 mV)
at ss; the slicer bench's trip offset is 0.6 mV at ss and 1.6 mV at tt, and tdec at ss fell
from 403 to 390 ps because the comparator now starts each evaluation from a full reset.

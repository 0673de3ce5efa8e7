# Slicer: kickback at inp/inn above the 10 mVd budget (open)

**What failed.** The slicer bench's kickback_mvd (largest |(inp - inn) at the pins minus the
source's| once the source has held still for 600 ps; the worst window is the +-300 mV run-in)
was 23 mVd at tt in the first cut (`signoff sim signoff/luavel.toml slicer --corner tt`); the
architecture budgets 10 mVd.

**Cause.** Two mechanisms, seen in a scratch bench with two StrongARMs on one 350 ohm + 92 fF
input (build/slicer/kick1.sh), at -300 mV:
1. At the clock edge the tail falls from about 0.6 V (where it floats during reset) to 0.1 V.
   The input device on the higher input is well on and the other near threshold, so their
   gate-source capacitances differ and the higher input is pulled down more: 21 mV at 40 ps.
2. During regeneration q falls well before p, and the drain swing reaches the inputs through the
   input devices' gate-drain overlap: a second peak of 17 mV at 140 ps.

**What was done.** Each input (and each threshold input) also sees the opposite drain through a
dummy NMOS of half the input device's width with drain and source tied (its two overlaps equal
one overlap of the input device), so the p/q swing arrives as common mode: 23 -> 13.4 mVd at tt.
Dummies of 6 um, or of L 0.3, did not help further; an input pair of 4/0.3 um gives 9.9 mVd but
about 9 mV of offset sigma (against 8), and a smaller tail (slower fall) costs 34 ps. The wider
tail that the lowest common mode needs (16 um) raised it again a little, as did faster clock
edges.

**Still open.** 16.1 mVd at tt, 12.8 at ss and 18.5 at ff (`signoff sim signoff/luavel.toml
slicer --corner tt|ss|ff`, +-300 mV held still, clock edges at the clock buffer's 60 ps budget;
with the first, slower bench clock driver it was 14.7, 11.3 and 17.3); with 0 mVd held, where
the two slicers of a phase decide opposite ways, it was about 6 mVd at tt (scratch run). The
kick recovers with the CTLE load's 50 ps time constant, long before the next sampling edge, but
it reaches the other slicer of the same phase while it samples; the forced ramps measure that as
a trip offset of 0.6 mV at ss, 1.5..2.5 mV at tt and 2.5..3.5 mV at ff, which training absorbs
with the thresholds. Cancelling mechanism 1 needs a charge that grows with the opposite input,
which a passive dummy cannot give; a preamplifier or a double-tail comparator would isolate the
inputs at the cost of power and a stage of delay.

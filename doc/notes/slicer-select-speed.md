# Select latch: the unrolled loop missed its UI at ss

**What failed.** On the drawn quad the dfe bench (`signoff sim signoff/luavel.toml dfe --corner
ss`) counted 2 errors in 203 decisions with the +-h1 codes, where the schematic quad of release 2
had none. The high-Vt SR latch pull-ups (note slicer-srlatch-memory) left the count at 2.

**Where.** The bench's deck was rerun by hand to 50.5 ns with the select latches' inner nodes
written out. Both errors are one event. The phase-0 decision of bit 94 (+160 mVd) reached d0 about
430 ps after its edge, 70 ps before the phase-180 edge that sampled bit 95. The AOI22 of the
phase-180 select latch then took 330 ps to turn d0 into sel, and the NAND and inverter another
170 ps to turn sel into the enable gp of the right slicer's clocked inverter. So d180 took the right
value 550 ps after its edge, after phase 0 had already selected on the wrong bit, and the wrong
decision of bit 96 followed. The enables were slow the other way too: gp stayed high about 300 ps
after ck180 fell. The extracted wiring of selb, gpb and gmb (5 to 6.5 fF each) sat on 1 um pull-ups
and 1 um NMOS stacks.

**Fix.** The select latch's enable NANDs got 3 um pull-ups and 2.2 um stacks (the widest that its
second tier holds), their inverters 3 and 2 um, the sel inverter 2 and 1 um, and the AOI22's devices
in series with the dprev devices 3 um (PMOS) and 2 um (NMOS). The devices on dprev kept their size.
With them upsized as well the first 50 ns had no error either, but the decision time at ss rose
from 437.3 to 440.8 ps in the same deck, because dprev is the other phase's d. Table 1 gives the
hand runs (the dfe deck to 50.5 ns and the slicer bench's deck, both at ss, on edited copies of the
merged extracted quad).

Table 1. Select latch sizes against the loop and the decision time at ss

| select latch | dfe errors to 50.5 ns | slowest settled decision (ps) | decision time (ps) |
|---|---|---|---|
| as drawn in release 3 | 1 of 93 | 586 | 437.3 |
| enables, sel and the whole AOI22 upsized | 0 of 93 | 407 | 440.8 |
| enables, sel and the AOI22 but its dprev devices upsized | 0 of 93 | 479 | 435.9 |

The last row is the one drawn. The cell keeps its footprint, and the quad's DRC and LVS pass
unchanged.

In the clean-clone CI run of f5fea3c the dfe bench counts 0 errors with the tap at tt, ss and ff
(204 / 203 / 204 decisions), and the slicer bench gives 435.6 ps at ss (422.0 ps for the negative
case) with a contamination delay of 280.8 ps.

# Logic: the first netlist had 30 ns paths at the slow corner

What failed: an estimate of setup timing on clk125 (8 ns), made outside the flow, gave a worst
slack of -20.8 ns. The netlist was Yosys mapped to the kit's sky130_fd_sc_hd__ss_100C_1v60 cells
(`abc -D 8000`), with no buffering or sizing, and OpenSTA timed it with the clock on the `ph` flop.
The worst path ran from the sequencer's state through the vote's input select, its prefix counts,
its 17-bit tally, the bisection step and the range check into `range_end`, about 40 gates.

Cause: one clk125 cycle carried a whole word from the checker's reference through the vote to an
engine's decision, and the data-mode code path added a threshold midpoint and a three-input sum in
series. The checker added a popcount and a 32-bit saturating sum behind its reference.

Fix: the vote is a three-stage pipeline (word with prefix counts, count against the remaining
matches, tally), and its result comes from flops. The calibration engine restarts the vote after
each step, because the vote now ignores words after its result until restarted. The LMS engine
computes both next levels and their range checks before the vote ends. The checker registers a
word's mismatch count before adding it, and the data-mode codes take two cycles (threshold, then
sum). The same estimate now gives -4.6 ns, on paths that start at unbuffered flops with fanouts of
19 to 67 (4.9 to 6.5 ns clock-to-output); their logic is about 15 gates. The cost is 124 flip-flops
(5,137 cells from 4,777) and 3 words a calibration step (604 cycles from 562).

Open: the flow's own repair and sizing are not run here; the row on slack is judged by the flow.

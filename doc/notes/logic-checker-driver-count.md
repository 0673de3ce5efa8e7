# Driver: a count far outside the eye ended in the bit-count time-out

What failed: with the checker's loss-of-lock rule in place, `luavel_count_errors` at MARGIN 96,
120 and 200 on the typical block data (tests/cases/blocks_typ, CTLE code 4, Rj 0.01 UI, DCD
0.02 UI, seed 11) returned 'bit count time-out' with 0 bits. At MARGIN 88 it returned 272 errors
in 20,144 bits. The checker before this change counted 5,304, 10,108 and 10,100 errors at those
three offsets. The run was a short program outside the project that called the driver on the
Verilated logic through the model's register hook.

Cause: at about 25% errors most words hold more than 4 wrong bits, so the checker drops its lock
within a few words, as it must for a slip. At that error rate two words running without a wrong
prediction are rare, so the checker does not re-seed, and ERRORS and BITS stop. The driver clears the counters after the MARGIN write, so the loss can also
fall before the clear, and SLIPS then reads 0 while STATUS[12] reads 0. A code whose eye is closed
at MARGIN 0 would end the driver's sweep the same way.

What was checked: the driver's whole CTLE sweep on the same data reached 'done' with code 7 kept
and no slip in any count, because each edge search stops at its first offset with errors (about
1% there). The model and lane benches, which run the sweep on the block data of each corner, were
not run.

Fix: `luavel_count_errors` reads STATUS while the bits are short of the count. A lock that is off
in data mode ends the count with the errors counted so far, at least 1, because the offset is
beyond the eye. Two driver tests cover it (`make check`): on the register fake a checker that
drops its lock beyond every eye still gives the sweep its edges and its choice, and on the
Verilated logic with the model a count at MARGIN 200 returns errors with STATUS[12] at 0. Both
tests fail on the driver without the fix, where the first ends in 'bit count time-out'.

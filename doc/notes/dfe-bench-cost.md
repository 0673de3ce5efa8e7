# DFE bench: 9 CPU minutes at tt in its first cut

**What failed.** The first cut ran both transients over 214 bits (108.5 ns each) and cost 545 CPU
seconds at tt (9 min 9 s of wall time on the shared machine), above the 8 CPU minutes a corner
that a bench run at three corners in CI may take. Its figures were right: 0 errors in 206 bits
with the tap, 103 in 206 without it.
Run: `signoff sim signoff/luavel.toml dfe --corner tt`, timed with `/usr/bin/time -v`.

**Cause.** About 2.5 CPU seconds a simulated nanosecond: the bank has the quad and four DACs of 78
FETs each at reltol 1e-4, and the solver's own step (7 to 8 ps on average, from the truncation
error at the clock and latch edges) is far below the 20 ps ceiling, so the ceiling saves nothing.
The run without the tap doubled the cost although a single error there proves its point.

**Fix.** The run with the tap keeps 208 bits and is read from 3 ns (204 decisions); the run
without it stops after 56 bits (52 decisions, 25 of them wrong at every corner). The tolerance
stays at reltol 1e-4, as in the other block benches.

Later the input's common mode came from a quiet reference rx_ctle (its operating point), which
stays in the transients and adds roughly a tenth. Taking it out of the transients with a
`.if (refctle == 1)` block and `alterparam` failed: with that `.if` in the deck, ngspice stopped
while reading the kit's model files ("Undefined parameter [crdlm5]", fatal error), so the
reference stays in.

CPU time of the whole bench as it stands (user time of `signoff sim ... dfe --corner C`, on the
shared machine with other simulations running): 333 and 374 s at tt, 293 and 315 s at ss (two
runs each), 441 s at ff (one run).

# Slicer bench: clock edges slower than the clock buffer's budget

**What failed.** The slicer and offset benches stand for rx_clkbuf's output stage with two kit
inverters per clock. With the first sizes (2/1 and 8/4 um) the 20-80% rise of ck0 at the quad's
pin was 92 ps at tt and 108 ps at ss (10-90%: 137 and 163 ps; from the wrdata of `signoff sim
signoff/luavel.toml slicer --corner tt|ss`), against edges of at most 60 ps that rx_clkbuf is
budgeted to deliver. The quad's clock pins carry about 110 fF (two 16 um tails, eight 3 um reset
switches, the select latch), which the 8 um PMOS could not drive that fast.

**Cause.** The bench's driver was sized for the first cut's 8 um tails and 1.5 um reset switches
and was not checked against the budget when the load grew.

**Fix.** 5/2.5 and 20/10 um: 54 ps 20-80% at ss. With the faster edges tdec fell (tt 281 -> 275
ps, ss 356 -> 347 ps) and the kickback rose (tt 14.7 -> 16.1 mVd, ss 11.3 -> 12.9, ff 17.3 ->
18.6), since the tail now falls faster. rx_clkbuf must drive about 110 fF on each of ck0 and
ck180 (and 6 fF on ck0b, ck180b) with edges within its budget; slower edges slow the decision.

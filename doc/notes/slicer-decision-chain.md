# Slicer: decision chain too slow for 440 ps at ss

**What failed.** With the StrongARM deciding in about 100 ps at tt, the first cut's chain behind
it (NAND SR latch, AOI22, transmission-gate latch, output inverter) brought the edge-to-settled
time to 338..383 ps at tt and 381..441 ps at ss (`build/slicer/short.sh tt|ss`, the slicer
bench's loop-closed part); the decision_time row allows 440 ps at ss, the target is 380 ps.

**Cause.** Five stages after the comparator, two of them on heavily loaded nodes: the SR latch's
1 um PMOS driving the AOI22, and the transmission gate driving the output inverter's 6 um of
gate. Each stage took 50..80 ps at tt.

**Fix.** rx_sa_srlatch drives its outputs directly (3 um devices) and the select latch reads qb,
which falls through an inverter and one NMOS. rx_sa_select became a mux-latch: two clocked
inverters, enabled by ck & sel and ck & !sel, drive d itself, with a keeper while ck is low, so
the data passes one gate after the SR latch; the clock reaches d through the enable NAND and
inverter, which keeps the contamination delay long (about 150 ps at tt). Result at the same
runs: 250..280 ps at tt and 324..373 ps at ss before the kickback dummies, which add about 20 ps.
With the later changes (3 um reset switches, 16 um tail, 8 um latch NMOS, the bench's clock
edges at the clock buffer's budget) `signoff sim signoff/luavel.toml slicer` prints tdec_ps =
280 at tt, 351 at ss and 211 at ff; a scratch copy of the bench at ss gives 340 ps with the
input common mode at 1.35 V and 382 ps at 1.05 V.

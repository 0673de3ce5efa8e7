# Clocks: the ld generator's setup waited for both dividers

**What failed.** The first rx_ldgen decoded the divider state (ck500, ck250) = 11 with a NAND and
registered it once on ck0. Its flop had the least setup of every capture in the demux bench:
211 ps at ss, and 150 ps once the flops got their internal wire loads (`signoff sim
signoff/luavel.toml demux --corner ss --out build/clocks/so_ss`, setup_d440_ps = 149.6; all the
demux's own captures kept 350 ps or more). It met the 50 ps of the design review's R4, but was
the one capture that shrinks with every picofarad on the divider chain.

**Cause.** The state 11 is complete only when ck250 has risen: a clock-to-q of the first divider,
its output drivers, a clock-to-q of the second divider and its drivers after the ck0 edge (about
800 ps at ss), leaving the rest of the 1 ns cycle as setup.

**Fix.** Decode the state 00 instead (NOR), which is complete a clock-to-q of the first divider
after the edge (ck250 moved an edge earlier), and register it twice: the second flop puts ld in
the same cycle as before (high from E(2), load on E(3), ck250 rising at E(5)), so the bit order
and ck250's place in the word are unchanged. Same run after the change: setup_ps 336.9 at ss
(now the load register's mux, behind ld's 48 fF), the ld generator's first flop 571.9 ps;
its second flop's hold, the first flop's clock-to-q into 2 fF, is the least hold at ff, 77.4 ps
(`... demux --corner ff --out build/clocks/so_ff`).

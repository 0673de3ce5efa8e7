# Clocks: first rx_clkbuf too slow (127 ps edges, 300 ps delay)

**What failed.** The first cut of rx_clkbuf (stages 0.6/1.2, 1.8/3.6, 5/10 um, final drivers
6/12 um, cross-coupled pairs on every stage, the first one 0.42/0.84 um) gave ck0 a 10-90 % rise of
127 ps and a fall near 100 ps at tt, and about 300 ps from the 50 ohm source to ck0; the budget is
60 ps at every corner. Run: ngspice on the scratch deck build/clocks/quick.sp (clkbuf, dividers,
ld generator, both demuxes, 40 fF quad estimate a phase) behind signoff's tt header.

**Cause.** Three things. (1) The load was underestimated: ck0 carries the quad's 40 fF, two
demuxes' eight flops each (about 32 fF a rail with their wire), the retiming latch, the ld
generator and the first divider, the 30 fF trunk and the drivers' own drains: about 160 fF, not
120. (2) The PMOS was sized at twice the NMOS, but the kit's PMOS gives about a third of the
NMOS current a micron, so every rising edge was slow. (3) The first stage's cross-coupled pair
was 70 % of the stage's own size and fought the input edge (66 to 81 ps a stage).

**Second failure.** An intermediate size set (stages 1/2.5, 3/7.5, 8/20 um, finals 16/40 and
9/22 um) went into the first corner runs of the demux bench by mistake instead of the swept one;
it gave 75.8 ps at ss in the clkbuf bench (`signoff sim signoff/luavel.toml clkbuf --corner ss`,
2 ps step); the demux bench read 72 ps, but from its long runs' 20 ps print step, which leaves
two or three points on a 60 ps edge. The demux bench's clock figures now come from its 6 ns delay
run at a 2 ps step (demux_clk.txt).

**Fix.** P/N ratio 3 everywhere; stages 1.5/4.5, 4.5/13, 12/36 um; final drivers 24/70 um on
ck0 and ck0b and 13/38 um on ck180 and ck180b (scaled to their smaller load so both phases see
the same delay); no pair on the first stage, pairs of about a seventh of the stage on the
others, weak pairs (1/24) on the outputs. Bench clkbuf (`signoff sim signoff/luavel.toml clkbuf --corner C`, its
estimated 70 fF of demux load a rail, which reads 4 ps slower than the real demuxes at tt):
edge_ps 45.5 (tt), 56.3 (ss), 35.6 (ff); with the real demuxes, latch, ld generator and divider
on ck0 (bench demux, its 2 ps delay run): 43.1 (tt), 53.5 (ss), 33.7 (ff). The power this costs
is in clocks-clkbuf-power.md.

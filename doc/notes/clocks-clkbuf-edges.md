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

**Fix.** P/N ratio 3 everywhere; stages 1.5/4.5, 4.5/13, 12/36 um; final drivers 24/70 um on
ck0 and ck0b and 13/38 um on ck180 and ck180b (scaled to their smaller load so both phases see
the same delay); no pair on the first stage, pairs of about a seventh of the stage on the
others, weak pairs (1/24) on the outputs. Scratch sweep build/clocks/sweep_cb.sh at ss: 10-90 %
rise 55.8 ps, fall 52.4 ps. Bench demux at tt (`signoff sim signoff/luavel.toml demux --corner tt`):
edge_ps 59.5 (the worst of the four outputs, rise and fall), duty_err_ps 3.9, skew_ps 1.4.
The power this costs is in clocks-clkbuf-power.md.

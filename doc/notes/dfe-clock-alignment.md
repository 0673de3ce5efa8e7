# DFE bench: clock edges a quarter UI off the bits at ss

**What failed.** The first cut placed the pattern's bits (t_first = 0.70 ns) for the clock edges
seen at tt. At ss the ck0 and ck180 edges reached the quad 129 ps after the centres of the bits
at the source, and dfe_post stopped with "the clock edge at 3.078742 ns is more than ui/4 from
every bit centre", so no row was measured.
Run: `signoff sim signoff/luavel.toml dfe --corner ss --out build/dfe/sim_ss`.

**Cause.** The two inverters that stand for rx_clkbuf's last stages take about 115 ps at ss
against about 60 ps at tt, and the input's 350 ohm with the pin's capacitance adds some 50 ps to
the data. With the bits placed for tt, the ss edges sat 0.26 UI after the centres (0.18 UI at
ff). The decisions themselves were right (0 errors with the tap, read from the same waveforms).

**Fix.** The bits start 50 ps later (t_first = 0.75 ns, in dfe_post and the deck's generated
sources), which puts the edges between 0.08 and 0.16 UI after the bit centres over the three
corners. The post keeps its quarter-UI check, because an edge that far off means the pattern
and the clocks no longer line up.

# Clocks: rx_ldgen and rx_retime missing from signoff's netlist

**What failed.** The first demux deck stopped with "unknown subckt: xld ck0 ck0b c500 c250 ld
rstb vddd 0 rx_ldgen" (`signoff sim signoff/luavel.toml demux --corner tt`). The lane hit the
same with rx_retime (lane-log.md, step 2).

**Cause.** rx_ldgen and rx_retime are leaf cells of their own, instantiated beside the two
rx_demux4 at the lane level, but were not in the library's cell list. signoff builds a bench's
netlist from the listed cells and the sub-blocks that those cells instantiate: an `.include` of
rx_ldgen.spice and rx_retime.spice from rx_demux4.spice, tried next, was dropped from the
netlist because rx_demux4 places neither.

**Fix.** Both are listed leaf cells now (the library's cells list), and the demux bench names
them in its cell key beside rx_clkbuf, rx_div2 and rx_demux4; the deck includes nothing.

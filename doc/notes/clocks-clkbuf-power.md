# Clocks: rx_clkbuf takes about 4.5 mW, over its 3 mW share

**What failed.** The architecture's energy budget gives the clock buffers 3 mW. The clock buffer
sized for 60 ps edges at ss takes clk_power_mw = 4.56 (tt), 4.24 (ss), 4.94 (ff) in the clkbuf
bench (`signoff sim signoff/luavel.toml clkbuf --corner C`, 1 GHz, the quad's 40 fF a phase and
70 fF of demux load a ck0 rail); 4.42, 4.11, 4.78 mW with the real loads (bench demux, tt, ss,
ff, averaged over its D = 440 ps run). Still open.

**Cause.** The load itself is about 560 fF switched each cycle (four outputs: the quad's 40 fF,
the 30 fF trunks, the demuxes' and dividers' clock pins on ck0 and ck0b, the drivers' drains),
about 1.8 mW at 1 GHz; the kit's PMOS gives about a third of the NMOS current a micron, so the
final drivers that make 60 ps at ss (24/70 um on ck0 and ck0b) have about as much gate as their
load, and the chain before them and the crossover current add the rest. A smaller set (finals
20/60 um) reaches 60.2 ps at ss for 3.9 mW; 22/66 um, 57.5 ps for 4.0 mW (same bench, ss and tt):
the power falls far more slowly than the edge margin.

**Open.** Ways down, not yet tried: a local clock buffer in each rx_demux4 (takes its 32 fF a
rail off the 60 ps outputs but moves the demux clock 60 to 100 ps behind the quad's), shorter
trunks once the lane's floor plan is known (the 150 um here is an estimate), fingered final
drivers with shared drains (less drain capacitance than the single-finger junctions counted
now). The energy row is a stretch row of 8 pJ/bit for the whole slice; 1.5 mW over this share is
0.75 pJ/bit.

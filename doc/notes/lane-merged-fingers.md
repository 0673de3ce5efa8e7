# Lane: the extracted quad doubled its transistors

**What failed.** The clean-clone CI run of b5b74b2 took 2003 s on 8 cores (216.3 CPU minutes)
against its 30-minute aim. On the extracted quad the lane's ngspice analysis took 1124 to 1362 s a
corner and the offset bench about 160 s a sample, against about 1000 s and 100 s on the schematic
quad. With 216 CPU minutes of benches, 8 cores cannot finish in 30 minutes whatever the order.

**Cause.** Magic's flat extraction writes one transistor line a finger. The quad's 176 schematic
devices became 348 lines: the StrongARM's pairs and tail, drawn as generator devices of 2 to 16
fingers, and 16 shorted dummies at the row ends with all four terminals on vss. ngspice evaluates
each line as a BSIM4 device with its own internal nodes, so the extracted quad cost as much as 2.3
schematic quads in device evaluations and added about 780 equations to the lane.

**Fix.** `make extracted` runs `signoff extract signoff/rx_slicer_quad.toml rx_slicer_quad` and
then build/bin/merge_fingers (tools/lib/fingers.cpp), which writes
build/layout/rx_slicer_quad.sim.spice: fingers with the same gate, bulk, model, w, l and pair of
diffusion nets become one line with m and mult (mult scales the kit's mismatch to the whole area),
their ad, as, pd and ps the mean over the fingers, and the shorted dummies are dropped. Every
capacitor and every net name stays. luavel.toml gives the quad this netlist as its extracted view,
which signoff matches against the schematic (176 devices) and checks for its capacitance (476.6 fF,
as in Magic's own). rx_slicer_quad.toml keeps Magic's netlist unmerged, so that its decision time
is judged on the extraction as written.

**Checks.** On the release-3 quad the slicer bench at ss gave the same figures on both netlists
(`signoff sim signoff/luavel.toml slicer --corner ss`: 438.32 ps, tcd 269.24 ps, kickback 17.573
mVd, as in the clean-clone CI run of 6f22f46 on Magic's netlist), and the block benches' staircase
gave the same trips for every slicer in a hand run at tt (the lane's blocks deck, stiff
thresholds).

**Outcome.** The clean-clone CI run of f5fea3c took 1619 s (173.0 CPU minutes), with the SR and
select latch changes and the CTLE's larger dummy pair of the same commit. The lane's ngspice
analysis took 1086 / 993 / 1197 s at tt / ss / ff with 7,636 equations, and rx_slicer_quad.toml's
decision time on Magic's unmerged netlist (435.64 ps, tcd 280.81 ps) equals luavel.toml's on the
merged one.

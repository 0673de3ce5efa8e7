# Flow: clk125 from the library's clock gate, on a tree balanced by hand

What failed: clk125 came from the divider flop ph through a tree of its own, 4.8 ns after ck250
at the slow corner and 1.8 ns at the fast one (design review L11). Hold on the word crossing
shrank as that tree grew, and the repair after the tree stopped with 49 hold endpoints
unrepaired (worst -1.92 ns).

Choice: clk125 is ck250 passed by the library's integrated clock gate
(sky130_fd_sc_hd__dlclkp_4, rtl/rx_clock_gate.sv) on the edges where ph rises. The gate's latch
holds its enable while ck250 is low, so the gated clock is a clean 2 ns pulse every 8 ns with the
edges of ck250, and the SDC declares it with `-edges {1 2 5}`. The other way, the whole logic on
ck250 with a 125 MHz enable, was not taken: it puts a multiplexer in front of each of about 900
flops with an asynchronous reset (the library has no enable flop with a reset), which lengthens
the paths that already limit the slow corner, doubles the switching of the tree, and needs a
multicycle exception over every path of the logic.

## The tree

The first run with the gate (`make flow`, three cores) built a tree in which clk125 still arrived
about 2 ns after ck250 at the slow corner. The tree builder treats the gate as a sink of the ck250
tree and builds clk125's tree behind it without looking back, and `-balance_levels` is obsolete in
this OpenROAD (warning CTS-0132). Measured on that tree before repair, with placement parasitics:
the gearbox's ck250 flops at 1.23 / 0.47 ns and clk125's 893 flops at 3.27 / 1.24 ns at the slow /
fast corner.

Fix: flow/post_cts.tcl puts sky130_fd_sc_hd__clkbuf_4 buffers in at the root of the ck250 branch
before the repair. With both corners loaded a generated clock's latency mixes them (the session
gave 2.81 ns for clk125 at slow where a session of that corner alone gave 3.27), so the script
measures both branches as ck250, whose edges pass the gate, and creates clk125 only afterwards by
reading the SDC. The buffers are of the kind that the tree is made of, so the branches follow each
other from corner to corner: ten of them left clk125 0.047 ns behind at slow and 0.066 ns at fast.

## The gate's enable

Balanced, the tree left the gate's enable short. The gate sits near the root, and the gearbox
flops that drive its enable are balanced against the leaves behind it, so their clock comes about
2.7 ns after the gate's at the slow corner. With ph and the released reset through a NOR gate the
enable missed by 0.74 ns.

Tried: a gate for each block (eleven gates, each beside its flops), so that the tree behind each
gate would be short. The tree builder put every gate at the root again, the blocks' trees differed
by up to 1.2 ns (clk125 skew 1.23 ns at slow), setup missed by 1.20 ns, and the enable still
missed by 0.74 ns. Reverted.

Fix: the enable comes from a flop of its own, gate_open (rtl/rx_gearbox.sv), which toggles against
ph once the reset is released and drives nothing but the gate. It still missed by 0.20 ns with ten
buffers (its clock-to-output at the slow corner is 1.08 ns), so the balance now stops while the
enable keeps 0.2 ns of slack, and the branches are balanced as far as the enable allows. The
figures of the final run are in the datasheet (section 7.5).

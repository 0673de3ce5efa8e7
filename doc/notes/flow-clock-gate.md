# Flow: clk125 from the kit's clock gate, and a tree balanced by hand

What failed: clk125 came from the divider flop ph through a tree of its own, 4.8 ns after ck250
at the slow corner and 1.8 ns at the fast one (design review L11). Hold on the word crossing
shrank as that tree grew, and the repair after the tree stopped with 49 hold endpoints
unrepaired (worst -1.92 ns).

Choice: clk125 is now ck250 passed by the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_4,
rtl/rx_clock_gate.sv) on the edges where ph rises. The gate's latch holds its enable (ph low and
the reset released) while ck250 is low, so the gated clock is a clean 2 ns pulse every 8 ns with
the edges of ck250, and the SDC declares it with `-edges {1 2 5}`. The other way, the whole logic
on ck250 with a 125 MHz enable, was not taken: it puts a multiplexer in front of each of about
900 flops that have an asynchronous reset (the library has no enable flop with a reset), doubles
the switching of the tree, and needs a multicycle exception over every path of the logic. The
gate changes one module and leaves every other path a single-cycle one.

What failed next: the first run with the gate (`make flow`, three cores) built a tree in which
clk125 still arrived about 2 ns after ck250 at the slow corner. The tree builder treats the gate
as a sink of the ck250 tree and builds clk125's tree behind it without looking back, and
`-balance_levels` is obsolete in this OpenROAD (warning CTS-0132). Measured on the tree as built,
before repair, with placement parasitics: ck250's 27 gearbox flops at 1.23 / 0.47 ns and clk125's
893 flops at 3.27 / 1.24 ns at the slow / fast corner.

Fix: flow/post_cts.tcl balances the two branches before the repair. With both corners loaded a
generated clock's latency mixes them (the session gave 2.81 ns for clk125 at slow where a session
of that corner alone gave 3.27), so the script measures both branches as ck250, whose edges pass
the gate, then puts sky130_fd_sc_hd__clkbuf_4 buffers in at the root of the ck250 branch until
the branches differ by less than 0.1 ns at slow, and only then creates clk125 by reading the SDC.
On the same tree ten buffers left clk125 0.047 ns behind at slow and 0.066 ns at fast. The
buffers are of the kind that the tree is made of, so the two branches follow each other from
corner to corner.

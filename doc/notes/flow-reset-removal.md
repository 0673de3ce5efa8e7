# Flow: the reset's removal checks missed by 4.8 ns on the clk125 flops

What failed: the fourth run of `make flow` found 899 endpoints failing hold after the tree, and
the repair gave up ("Unable to repair all hold checks within margin"). The worst, timed at the
slow corner alone, was a removal check from rst_n to a vote register: -4.76 ns (-1.60 ns at the
fast corner alone).

Cause: the SDC gave rst_n an input delay on ck250, as if the host released it from a ck250 flop.
Every clk125 flop sits behind the ck250 tree, ph's clock-to-output, a buffer that the repair put
after ph, the clock root and four levels of the clk125 tree: 5.45 ns after ck250 at the slow
corner against 0.63 ns for the ck250 flops. No delay on the reset can meet removal at clk125 and
recovery at ck250 at once. The check does not describe the logic either, because clk125 stands
still while rst_n is low (ph is held at 0).

Fix: the SDC takes rst_n as the asynchronous input that the datasheet gives. Its hold checks are
dropped and its spread is bounded to one ck250 period (set_max_delay -ignore_clock_latency), the
least time between ph leaving reset and the first clk125 edge. On the same layout the bound is met
with 2.16 ns to spare at the slow corner.

Open: the gearbox's ck250 flops (ph, early, word) take the release unsynchronised. A release near
a ck250 edge can leave ph a cycle late or metastable. A synchroniser on ck250 would change the
framing after reset, which tb_rx_gearbox checks.

# Flow: the APB read path to prdata missed setup at the slow corner

What failed: with the adders fixed (note flow-adder-cells), prdata was the worst endpoint of the
flow. The synthesised netlist, timed alone at the slow corner, gave -4.94 ns from paddr to
prdata, and after placement the second run gave -2.76 ns from the LMS level registers to prdata.
The repair after the tree held at -2.49 ns on prdata[8] through 760 iterations and the run was
stopped there.

Cause: rx_regs forms prdata from paddr, psel and pwrite through the read multiplexer with no
register, and the SDC first timed that as one clk125 period with 2 ns of budget outside on each
side. For TH0 to TH3 the path also held the midpoint adder of the addressed slicer's two levels
and the th_ovr multiplexer, about 17 gates.

Fix: two parts.
- The SDC gives paddr, psel and pwrite two clk125 periods to prdata and pslverr, with the hold
  check left on the first edge. The exception is the APB protocol: the address and select are set in the setup
  phase and held through the access phase, and with pready always 1 prdata is taken at the end of
  the access phase.
- rx_regs keeps the four thresholds in use in registers, formed every cycle from th_set or the
  level midpoints, and TH0 to TH3 read those. A threshold read lags the levels by one cycle. A
  read comes two edges after any write, so firmware never sees the lag. The cost is 36
  flip-flops. `make check`, `make logic-reset`, `make logic-units` and `make rtl-lint` pass
  after the change.

After both, the worst endpoint after placement was -1.25 ns, on the LMS engine's fine-stage sum
(note flow-lms-level). pslverr, the one other output that paddr and psel reach, then missed by
0.56 ns until it got the same exception.

# Flow: hold misses on the ck250 to clk125 crossing and on the APB ports

What failed: after the reset was bounded (note flow-reset-removal), the fourth run's layout after
the tree still missed hold. Timed at the slow corner alone, the gearbox word into the clk125
register w missed by about 4.1 ns before the repair's delay cell. In the flow's own session,
which holds both corners, the worst hold was -3.5 ns on the same crossing at the fast corner, and
penable to pslverr missed by 1.99 ns there, while a fast-only session gave +0.21 ns worst hold on
the same layout.

Cause: two.
- The word flops run on every ck250 edge, so the timer launches word on the edge where clk125
  rises and checks hold against that same clk125 edge. The gearbox loads word only where clk125
  falls (ph high), so on that edge word stays. clk125 reaches its flops 4.8 ns after ck250 at the
  slow corner (1.8 ns at the fast one), which turns the false check into a large miss.
- With both corners in one session, OpenSTA gives a divided clock the slow corner's latency up to
  its divider at the fast corner too: 3.66 ns to the clock root instead of 1.23 ns. Every port
  path that counts from the clk125 tree then shows up to 2.4 ns of false hold miss at the fast
  corner, which the repair can neither fix nor ignore ("Unable to repair all hold checks within
  margin").

Fix: the SDC moves the hold check of the word flops to clk125 by one ck250 period
(set_multicycle_path -hold -start 1), to the edge where word really changes. The figures of
`make flow` come from one session per corner (flow/corner_slack.tcl, run by tools/bin/flow
through the flow's `make run` with CORNERS set to that corner), as sign-off times. On the fifth
run's layout after the tree, with placement parasitics, that gave a worst hold of +0.22 ns at
slow and +0.21 ns at fast.

Open: the flow's repair still sees the mixed latency at the fast corner, and its log keeps the
warning above.

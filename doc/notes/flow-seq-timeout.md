# Flow: the sequencer's time-out counter misses setup at the slow corner (open)

What failed: the seventh run of `make flow`, with every fix of the notes flow-adder-cells,
flow-apb-read, flow-lms-level, flow-reset-removal and flow-clk125-crossing, left only the
sequencer's time-out paths failing setup at the slow corner. After the tree, timed at the slow
corner alone with placement parasitics, seq.remaining to seq.cause missed by 0.17 ns (3
endpoints) and seq.remaining to itself by 0.13 ns (19 endpoints). After global routing the
flow's repair held at -0.374 ns on seq.cause[2], with 39 endpoints failing.

Cause: `timed_out` is a 24-bit compare of `remaining` with zero, and it both enables the
decrement of `remaining` and picks the next state and cause, so one clk125 period holds the
compare, the 24-bit decrement and the state multiplexers.

Fix (not made or run yet): keep the expiry in a flop, set when `remaining` is 1 and counting down
or when a zero limit is loaded, and cleared on every load. That takes the 24-bit compare out of
the loop without moving a time-out by a cycle. The change needs `make logic-units` (whose
time-out cases fail with causes 1 and 5) and a new flow run.

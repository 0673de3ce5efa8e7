# Flow: the sequencer's time-out counter missed setup at the slow corner

What failed: the seventh run of `make flow`, with every fix of the notes flow-adder-cells,
flow-apb-read, flow-lms-level, flow-reset-removal and flow-clk125-crossing, left only the
sequencer's time-out paths failing setup at the slow corner. After the tree, timed at the slow
corner alone with placement parasitics, seq.remaining to seq.cause missed by 0.17 ns (3
endpoints) and seq.remaining to itself by 0.13 ns (19 endpoints). After global routing the
flow's repair held at -0.374 ns on seq.cause[2], with 39 endpoints failing.

Cause: `timed_out` was a 24-bit compare of `remaining` with zero, and it both enabled the
decrement of `remaining` and picked the next state and cause, so one clk125 period held the
compare, the 24-bit decrement and the state multiplexers.

Fix: rx_seq keeps the expiry in a flop. It resets to 1, is set as `remaining` steps from 1 to 0,
and is loaded with the new limit's zero test wherever `remaining` is loaded, so that a zero limit
wins over the clear. The flop equals `remaining == 0` on every cycle, so no time-out moves by a
cycle: `make logic-units` printed the same cycle counts and levels before and after, and its
time-out cases (causes 1 and 5) pass. On the synthesised netlist timed at the typical corner with
no wires against 3.2 ns, the decrement into seq.remaining took 3.25 ns, and seq.timed_out and
seq.state had 0.16 and 0.19 ns to spare.

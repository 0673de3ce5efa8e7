# Flow: the last setup misses at the slow corner, and what synthesis's target does

What failed: with the clock gate and the balanced tree (note flow-clock-gate), the flow's repair
after the tree and after global routing stopped short of the slow corner on four groups of paths.
Timed at the slow corner alone on the layout after the tree, with placement parasitics:

| path | worst slack | run |
|---|---|---|
| data-mode sum (trim + threshold + margin, clip) into th0..th3_code | -0.11 ns after routing repair | first run, single gate |
| regs.trim_ovr through the trim multiplexers and an 11-bit ripple sum into lms_engine.base | -0.28 ns, then -0.13 ns after routing repair | fifth and sixth runs |
| the checker's word through its transition count into the reference seed (lfsr, locked) | -0.24 ns | second run |
| the gate's enable (see note flow-clock-gate) | -0.20 ns | fifth run |

Cause: each is a sum or count of about ten levels that ABC maps as a ripple of maj3 cells (0.7 ns
each at the slow corner) behind a multiplexer. Synthesis's target does not help: the stock speed
script of ABC uses no delay target, and the netlist came out bit for bit the same with
ABC_CLOCK_PERIOD_IN_PS at 3200 and 2600 (flow/config.mk keeps 3200). Timed at the typical corner
with no wires against 3.2 ns, the checker's path took 3.87 ns and the LMS paths 3.75 ns.

Fix: one register or one multiplexer moved on each path, each checked to change no cycle of the
logic (`make logic-units` printed the same cycle counts and levels line for line, and `make
check`, `make logic-reset` and the logic bench gave the same results):
- rx_logic registers the data-mode sum and its clip once more before the pins. A register write now
  reaches all four codes within six cycles, and the logic bench's mid-run case waits six.
- rx_lms adds both trims to the level and lets the target pick the sum, and it registers the two
  trims first. They reach it through the override and calibration multiplexers and do not change
  during training.
- rx_prbs7_chk counts the transitions over the two words before the current one, from a register;
  transitions_seen takes the same window a word later. The lock still comes 7 cycles after the
  lock state begins. The first cut took transitions_seen from the older window without delaying
  it, which let the words of calibration count: the driver's test of cause 3 (rxd stuck at 0 after
  calibration) read lock time-out instead of no transitions, and the flop `watched` fixed it.
- The gate's enable comes from a flop of its own.

The cost is 37 flip-flops (947 to 984) and about 60 cells. The result of the final run is in the
datasheet (section 7.5).

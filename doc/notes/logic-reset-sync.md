# Logic: the reset synchroniser and the benches around it

What failed: after rx_gearbox gained its two-flop reset synchroniser on ck250 (design review L10),
the Verilated logic read every register as 0 after reset. `make check` failed in the driver's
test "bring-up on the model" (training shorter than 20,000 UI, thresholds far from their targets)
and the logic bench counted 11 failed cases, each ending in a calibration time-out after 96 UI,
because CAL_TIMEOUT read 0.

Cause: the flops reset on a falling edge of the synchronised reset. Verilator starts every flop
at 0, so the synchroniser's output starts low and rst_n falling gives it no edge. The clk125
flops then never took their reset values. Icarus starts them unknown, and there the edge comes
(x to 0), so `make logic-units` and the reset test passed. Silicon resets on the level, so this
is a simulation artefact, as in note logic-reset-edge.

Fix: the model's logic port (model/logic/rx_logic_port.cpp) runs two ck250 periods with rst_n high
before it drops rst_n, which raises the synchroniser first. The Icarus benches that feed bytes
after a reset (tb_rx_gearbox, tb_rx_words) wait until the synchronised reset is high before the
first byte, so that the first byte after reset is still the low byte of the first word.
tb_rx_words gives the lane the same words and the same checker counts as before the change
(checked on 200 bytes of PRBS7: identical word file, 1,536 bits, 0 errors).

Seen after the fix: the logic bench's cases train_ok, mid_run and cal_far_end_sending came out
with one threshold 5 to 7.5 mV off (against 3.75 mV). The same happened on the logic of e040814,
without the synchroniser, when only the link was moved on by two ck250 periods before the reset:
the trained threshold depends on where in the PRBS7 pattern training starts. This is the median
zone of note logic-lms-dither (h2 and h3 leave an 8-code zone in which a sign-sign vote has no
preferred level), which that note measured as 2 of 32 thresholds 2 codes off over seeds 1 to 8.
The cases stay in and are listed as misses with this reason.

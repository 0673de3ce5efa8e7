# Logic: the checker saw transitions in words from before the lock state

What failed: in `tb_rx_prbs7_chk` (`make logic-units`) the cases "all zeros never lock and see no
transitions", "all ones ..." and "two transitions a word are too few" read `transitions_seen = 1`
although their input never toggled. In `tb_rx_logic_seq` the case "rxd stuck at 1 never locks"
ended with cause 4 (lock time-out) instead of cause 3 (no transitions).

Cause: the transition count of a window covers the present word and the one before it, and the
previous word's count was taken before acquisition began. On entry to the lock state that word is a
calibration word (forced slicers, CTLE in cal), which toggles freely.

Fix: the checker looks at no window until it has acquired for three words, which covers the demux
and gearbox pipeline and the earlier half of the window (`warmup` in rx_prbs7_chk). Lock takes
three words longer, and both benches pass these cases.

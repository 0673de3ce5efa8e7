# Logic: training stopped at the range end without setting clip

What failed: `tb_rx_logic_seq`, case "a level beyond full scale fails with cause 6 and clip"
(cursor 700 mV, 2.5 mV LSB): STATUS read 0x00001617, cause 6 but clip 0.

Cause: rx_lms checks the code that a level step would give and stops before the step is applied, so
the level stays at a value whose code is still in range and the code itself never saturates.

Fix: a step refused for range counts as a clip (rx_logic sets the sticky bit on an LMS range end in
the training state). The case passes.

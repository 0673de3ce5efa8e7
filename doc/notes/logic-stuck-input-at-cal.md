# Logic: a stuck input fails calibration before the lock can report it

What failed: in `tb_rx_logic_seq`, rxd held at 0x00 or 0xFF from reset ended with cause 2 (trim at
range end) and all four slicers marked (STATUS 0x000F0217), not with cause 3 (no transitions).

Cause: calibration runs first and reads the same rxd. A decision that never changes drives every
bisection to -64 or 63, which is a calibration failure by the sequence's own rule.

Fix: none in the logic, whose order is the specified one. The stuck and idle cases of the bench run
with CTRL.trim_ovr so that the sequence starts at lock, and then end with cause 3. A logic bench on
the model that sticks rxd must do the same, or stick it only after calibration.

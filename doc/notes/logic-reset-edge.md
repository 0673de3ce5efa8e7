# Logic: outputs stayed unknown when rst_n started low in simulation

What failed: the first run of `tb_rx_logic_reset` read every register as x after reset, with 1,438
samples of unknown outputs, although clk125 and word were 0.

Cause: the flops reset on `negedge rst_n`. A bench variable that starts at 0 gives no falling edge,
and clk125 does not run while rst_n is low (the gearbox holds `ph` at 0), so the clk125 flops never
see their reset. Silicon resets on the level, and this is a simulation artefact.

Fix: the bench starts rst_n high and drops it at 1 ns. Any bench of rx_logic, the Verilated logic
bench included, must give rst_n a falling edge (or start it unknown) before releasing it.

# ==========================================================================================
# clock_root.tcl          kit clock buffer after the clk125 divider flop
# ==========================================================================================
# Yosys, before synthesis. The SDC creates clk125 on this buffer's output: a generated clock on
# the divider flop's own Q stops the tree builder.
yosys cd {rx_gearbox$rx_logic.gearbox}
opt_clean
insbuf -buf sky130_fd_sc_hd__clkbuf_4 A X w:clk125

set buffers [tee -q -s result.string select -list t:sky130_fd_sc_hd__clkbuf_4]
if {[llength $buffers] != 1} {
    error "clock_root.tcl: [llength $buffers] buffers on clk125 in rx_gearbox, not one"
}
yosys rename [lindex [split [lindex $buffers 0] /] end] clock_root
yosys cd ..

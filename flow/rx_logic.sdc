# ==========================================================================================
# rx_logic.sdc            clocks, port budgets and derates of rx_logic
# ==========================================================================================
source /opt/signoff/sdc.tcl

# --- clocks
create_clock -name ck250 -period 4.0 [get_ports ck250]

# clk125 is ck250 through the kit's clock gate, open on every other rising edge: high for the
# first 2 ns of each 8 ns. Both clocks come from the ck250 port through one tree.
create_generated_clock -name clk125 -source [get_ports ck250] -edges {1 2 5} \
    [get_pins gearbox.clock_gate.gate/GCLK]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# --- derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# --- drive and load
set apb_in   [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_out  [get_ports {prdata[*] pready pslverr}]
set lane_out [get_ports {ctle_cal ctle_code[*] th0_code[*] th1_code[*] th2_code[*] th3_code[*]
                         f0en f0val f1en f1val}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.010 [all_outputs]

# --- ports on ck250
# rxd leaves the demux with ck250 rising mid-way through each byte's 4 ns, 2 ns from either
# change; 0.5 ns each side is left for the demux and divider spread.
set ck250_ports [at_mean_arrival ck250]
set_input_delay  {*}$ck250_ports -max 2.5 [get_ports {rxd[*]}]
set_input_delay  {*}$ck250_ports -min 1.5 [get_ports {rxd[*]}]

# The gearbox loads word only on the ck250 edges where clk125 does not rise, so at the clk125
# register w it is stable from half a clk125 period before each rising edge to half a period
# after. The hold check is moved by one ck250 period to the edge where word changes, from the
# one where it stays.
set_multicycle_path -hold -start 1 -from [get_cells {gearbox.word*}] -to [get_clocks clk125]

# word is taken by the host on the clk125 edge after it changes, 4 ns later.
set_output_delay {*}$ck250_ports -max 2.0 [get_ports {word[*]}]
set_output_delay {*}$ck250_ports -min 0.0 [get_ports {word[*]}]

# --- reset
# rst_n is asynchronous. It clears the synchroniser at once and the synchronised reset reaches
# every flop within a ck250 period. Its release is timed from the synchroniser.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The synchronised reset is released on a ck250 edge where the clk125 gate is shut (it held the
# reset while ck250 was low), so the clk125 flops first see it a ck250 period later. Their removal
# check is moved to that edge, as for word.
set_multicycle_path -hold -start 1 -from [get_cells {gearbox.release_chain[1]*}] \
    -to [get_clocks clk125]

# --- ports on clk125
# A quarter of the period is given to the host's bus bridge outside each APB port. The lane pins
# feed DACs that settle in 50 ns and take the same budget.
set clk125_ports [at_mean_arrival clk125]
set_input_delay  {*}$clk125_ports -max 2.0 $apb_in
set_input_delay  {*}$clk125_ports -min 0.2 $apb_in
set_output_delay {*}$clk125_ports -max 2.0 [concat $apb_out $lane_out]
set_output_delay {*}$clk125_ports -min 0.0 [concat $apb_out $lane_out]

# APB: psel, pwrite, paddr and pwdata are set in the setup phase and held through the access
# phase, and pready is always 1. A write takes effect and prdata and pslverr are taken two clk125
# edges after they change, at the end of the access phase that penable marks.
set apb_setup [get_ports {psel pwrite paddr[*] pwdata[*]}]
set_multicycle_path -setup 2 -from $apb_setup
set_multicycle_path -hold  1 -from $apb_setup

# The clk125 port carries the clock itself to the host and is not timed as data.

# ==========================================================================================
# post_cts.tcl            balance the two clocks, port budgets, then repair
# ==========================================================================================
set ::clock_tree_built 1
source /opt/signoff/sdc.tcl

# --- balance
# The tree builder stops at the clk125 gate: the 28 ck250 flops of the gearbox get two levels and
# clk125 the gate and four. Clock buffers go in at the root of the ck250 branch until its mean
# arrival at the slow corner reaches clk125's, so that the word and the reset cross on one tree.
# Each buffer also takes time from the gate's enable, which leaves a gearbox flop and must reach
# the gate, near the root, before the next edge: the buffers stop while the enable keeps 0.2 ns.
# With both corners in the session a generated clock's latency mixes them, so both branches are
# measured here as ck250, whose edges pass the gate, and clk125 is created afterwards.
delete_generated_clock [get_clocks clk125]
set_propagated_clock [all_clocks]

proc branch_arrivals {corner} {
    sta::worst_slack_cmd max
    set sum {ck250 0.0 clk125 0.0}
    set count {ck250 0 clk125 0}
    foreach pin [sta::all_registers -clock_pins] {
        set name [sta::get_full_name [$pin instance]]
        set branch [expr {[regexp {^gearbox\.(ph|early|word|release_chain|gate_open)} $name] ? "ck250" : "clk125"}]
        set arrival [dict get [::clock_arrival::at_vertex [lindex [$pin vertices] 0] rise 1] ck250 $corner]
        dict set sum $branch [expr {[dict get $sum $branch] + $arrival}]
        dict incr count $branch
    }
    if {[dict get $count ck250] != 28} {
        error "post_cts.tcl: [dict get $count ck250] flops on the ck250 branch, not 28"
    }
    return [list [expr {[dict get $sum ck250] / 28}] \
                 [expr {[dict get $sum clk125] / [dict get $count clk125]}]]
}

set block      [ord::get_db_block]
set enable_pin [get_pins gearbox.clock_gate.gate/GATE]
set added      0
set per_buffer 0.25
while {1} {
    estimate_parasitics -placement
    lassign [branch_arrivals slow] ck250_at clk125_at
    set behind [expr {($clk125_at - $ck250_at) * 1e9}]
    set enable [get_property $enable_pin slack_max]
    if {$added > 0} { set per_buffer [expr {max(0.15, $enable_before - $enable)}] }
    if {$behind < 0.1 || $enable - $per_buffer < 0.2 || $added >= 20} break

    set root [$block findNet ck250_regs]
    if {$root == "NULL"} { error "post_cts.tcl: no net ck250_regs at the root of the ck250 branch" }
    lassign [[[$root getFirstOutput] getInst] getLocation] x y
    insert_buffer -net ck250_regs -buffer_cell sky130_fd_sc_hd__clkbuf_4 \
        -buffer_name ck250_balance_$added \
        -location [list [ord::dbu_to_microns $x] [ord::dbu_to_microns $y]]
    set enable_before $enable
    incr added
}
lassign [branch_arrivals fast] ck250_fast clk125_fast
puts [format "post_cts: %d clock buffers on the ck250 branch; clk125 behind ck250 by %.3f ns at slow, %.3f ns at fast; gate enable slack %.3f ns" \
          $added $behind [expr {($clk125_fast - $ck250_fast) * 1e9}] $enable]

# --- repair
# Port budgets follow the built tree. SDC_FILE is unset in this step, so config.mk passes the
# path as LUAVEL_SDC.
source $::env(LUAVEL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose

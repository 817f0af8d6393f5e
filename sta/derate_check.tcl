# run by CTest from the project's root; a mismatch exits with 1
set library lib/tt_025C_1v80.lib
set derates lib/derates/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.10y.tcl
set cell sky130_fd_sc_hd__dfxtp_1
set slew_index 2
set load_index 3

proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        puts "derate check failed: $message"
        exit 1
    }
}

# delay of u1/Q in a report_checks path, in ns
proc clock_to_q {} {
    with_output_to_variable report { report_checks -path_delay max -rise_to [get_ports q] -digits 6 }
    if {![regexp {\n\s*([0-9.]+)\s+[0-9.]+ \^ u1/Q } $report -> delay]} {
        puts "derate check failed: no u1/Q in the path report"
        exit 1
    }
    return $delay
}

source $derates
set arc [dict get $rivet_age_derates $cell tt_025C_1v80_10y arcs Q/CLK/rising_edge]
set table [dict get $arc tables cell_rise]
set slew [lindex [dict get $table index_1] $slew_index]
set load [lindex [dict get $table index_2] $load_index]
set late [lindex [dict get $arc delay_late] $slew_index]
set increment [expr {[lindex [dict get $table increment_ps] $slew_index $load_index] / 1000.0}]
check {$late ne "" && $late > 1} "no late derate above 1 at slew index $slew_index"
foreach entry [dict get $arc delay_carried_ps] {
    check {!([lindex $entry 0] eq "cell_rise" && [lindex $entry 1] == $slew_index && [lindex $entry 2] == $load_index)} \
        "the chosen point is carried as an increment"
}

read_liberty $library
read_verilog tests/cases/sta/one_flop.v
link_design one_flop
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition $slew [get_clocks clk]
set_load $load [get_ports q]
set_output_delay 0 -clock clk [get_ports q]

set fresh [clock_to_q]
set_timing_derate -late -cell_delay $late [get_lib_cells */$cell]
set derated [clock_to_q]

# the derated delay is the fresh table entry times the file's ratio, and it bounds the fitted
# aged entry at that point, since the ratio is the greatest of its slew index
check {abs($derated - $fresh * $late) <= 2e-6} "OpenSTA gives $derated ns, the file $fresh * $late"
check {$fresh + $increment <= $derated + 2e-6} "the aged entry [expr {$fresh + $increment}] ns lies above $derated ns"
check {$increment > 0} "the file's increment at the point is $increment ns"
puts [format "derate check passed: %s CLK to Q rise at %s ns and %s pF, fresh %.6f ns, late %s, derated %.6f ns, aged %.6f ns" \
          $cell $slew $load $fresh $late $derated [expr {$fresh + $increment}]]
exit 0

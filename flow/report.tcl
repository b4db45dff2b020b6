# Timing, antennas and size of the routed sequencer, from one flow run in RESULTS_DIR

set results $::env(RESULTS_DIR)
set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design, parasitics and the PDK's Liberty
# The flow's platform holds a copy of the typical Liberty only, so both corners come from the PDK,
# the same files as the flow's CORNERS.
define_corners slow fast
read_liberty -corner slow $kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]

if {![design_is_routed]} {
    error "the design has unrouted nets"
}

# Unclocked flops
# Only these are counted, because pd and rst_n are false paths and leave the counting flop's D
# and bias_pd unconstrained by design.
set check_file [file join $results sequencer_check_setup.txt]
check_setup -verbose -no_clock > $check_file
set check_channel [open $check_file]
set unclocked 0
foreach line [split [read $check_channel] "\n"] {
    if {[regexp {There (?:is|are) (\d+) unclocked} $line -> count]} {
        set unclocked [expr {$unclocked + $count}]
    }
}
close $check_channel

# Worst slack over both corners, recovery and removal included
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
set setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]

# Electrical rules and antennas
set slew_violations [sta::max_slew_violation_count]
set cap_violations [sta::max_capacitance_violation_count]
set antenna_nets [check_antennas]

# Cells, fill and taps apart
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [string match *tapvpwrvgnd* [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}

puts [format "setup_slack_ns = %.4f" $setup_ns]
puts [format "hold_slack_ns = %.4f" $hold_ns]
puts "unclocked_flops = $unclocked"
puts "slew_violations = $slew_violations"
puts "capacitance_violations = $cap_violations"
puts "antenna_nets = $antenna_nets"
puts "cells = $cells"
puts [format "area_um2 = %.2f" $area]

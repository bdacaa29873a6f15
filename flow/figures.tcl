# Sequencer figures

proc fail {message} {
    puts "figures: $message"
    exit 1
}

# Load the routed block with its extraction
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
set spef $::env(RESULTS_DIR)/6_final.spef
if {![file exists $spef]} {
    fail "no extraction in $spef"
}
read_spef $spef

# Check that every path is constrained
if {![check_setup -verbose]} {
    fail "the constraints leave paths untimed"
}

# Take the worst slack over the corners
if {[lsort $::env(CORNERS)] ne {fast slow}} {
    fail "the flow's corners are $::env(CORNERS), not slow and fast"
}
set report $::env(FLOW_RUN)/timing.rpt
file delete $report
foreach corner $::env(CORNERS) {
    set setup($corner) [sta::worst_slack -max -corner $corner]
    set hold($corner) [sta::worst_slack -min -corner $corner]
    puts "figures: $corner setup $setup($corner) ns, hold $hold($corner) ns"
    report_checks -path_delay max -scenes $corner -format full_clock_expanded >> $report
    report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $report
}
set setup_slack [expr {min($setup(slow), $setup(fast))}]
set hold_slack [expr {min($hold(slow), $hold(fast))}]

# Count routing and antenna violations
set block [ord::get_db_block]
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
    fail "the block holds no detailed-routing check"
}
set drc [$category getMarkerCount]
set antenna [check_antennas -report_file $::env(FLOW_RUN)/antenna.rpt]
if {![string is integer -strict $drc] || ![string is integer -strict $antenna]} {
    fail "unreadable counts: $drc routing, $antenna antenna"
}
puts "figures: $drc routing and $antenna antenna violations"

# Write the routed netlist with its fill, tap and decap cells
write_verilog $::env(FLOW_RUN)/sequencer.v

# Write the figures last, so that a failure leaves none
set channel [open $::env(FLOW_RUN)/figures.txt w]
puts $channel "setup_slack_ns [format %.4f $setup_slack]"
puts $channel "hold_slack_ns [format %.4f $hold_slack]"
puts $channel "violations [expr {$drc + $antenna}]"
close $channel

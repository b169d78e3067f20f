# DABIF logic through the stock flow

set start [clock seconds]
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
  set work [file normalize $env(SIGNOFF_DIR)]
} else {
  set work [file join $root build flow]
}
set results [file join $work results ihp-sg13g2 dabif_logic base]
set reports [file join $work reports ihp-sg13g2 dabif_logic base]
set logs [file join $work logs ihp-sg13g2 dabif_logic base]
set flow [list make -f $env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk \
  WORK_HOME=$work NUM_CORES=[exec nproc]]

# Start from an empty work folder
foreach folder {logs objects reports results} {
  file delete -force [file join $work $folder]
}
file mkdir $work
cd $work

# Run the flow through detailed routing and the final report
puts "flow: running the stock flow in $work"
exec {*}$flow finish >@ stdout 2>@ stderr
puts "flow: finished after [expr {[clock seconds] - $start}] s"

# Read the flow's Liberty lists
set printed [exec {*}$flow print-SLOW_LIB_FILES print-FAST_LIB_FILES]
foreach corner {slow fast} {
  set name [string toupper $corner]_LIB_FILES
  if {![regexp -line "^$name: *(\\S.*)$" $printed -> files($corner)]} {
    error "flow: make printed no $name"
  }
}

# Load the routed design at both corners
define_corners slow fast
foreach corner {slow fast} {
  foreach file $files($corner) {
    read_liberty -corner $corner $file
  }
}
read_db [file join $results 6_final.odb]
read_sdc [file join $root flow dabif_logic.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# Report each corner
foreach corner {slow fast} {
  set setup($corner) [sta::worst_slack -corner $corner -max]
  set hold($corner) [sta::worst_slack -corner $corner -min]
  puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" \
    $corner $setup($corner) $hold($corner)]
}
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end

# Count the detailed-route violations.
# drt logs its count after every pass and lists the last pass's violations in
# its report, which stays empty when there are none, so the two must agree.
set handle [open [file join $logs 5_2_route.log]]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read $handle]]
close $handle
if {$counts eq ""} {
  error "flow: the route log holds no violation count"
}
set violations [lindex $counts end]
set handle [open [file join $reports 5_route_drc.rpt]]
set listed [regexp -all -line {^violation type:} [read $handle]]
close $handle
if {$listed != $violations} {
  error "flow: the route report lists $listed violations against $violations in the log"
}

# Print the figures, worst over both corners
set setup_slack [expr {min($setup(slow), $setup(fast))}]
set hold_slack [expr {min($hold(slow), $hold(fast))}]
foreach slack [list $setup_slack $hold_slack] {
  if {abs($slack) > 1e6} {
    error "flow: a check has no constrained path"
  }
}
puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]
puts "route_violations = $violations"
puts "flow: done after [expr {[clock seconds] - $start}] s"

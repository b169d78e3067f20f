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

# Read the flow's Liberty and LEF lists
set names {SLOW_LIB_FILES FAST_LIB_FILES TECH_LEF SC_LEF}
set printed [exec {*}$flow {*}[lmap name $names {string cat print- $name}]]
foreach name $names {
  if {![regexp -line "^$name: *(\\S.*)$" $printed -> value]} {
    error "flow: make printed no $name"
  }
  set env($name) [string trim $value]
}

# Load the routed design at both corners
source [file join $root flow timing.tcl]
read_corners $env(SLOW_LIB_FILES) $env(FAST_LIB_FILES)
read_db [file join $results 6_final.odb]
read_sdc [file join $root flow dabif_logic.sdc]
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# Write the routed netlist with every placed cell for the sequencer bench.
# The flow's own 6_final.v leaves out the fill cells.
write_verilog [file join $results dabif_logic_routed.v]

# Report the routed design
set timing(routed) [report_netlist routed]
report_checks -path_delay max -group_path_count 3 -format end
report_checks -path_delay min -group_path_count 3 -format end

# Time the committed gate netlist in a session of its own.
# OpenROAD holds one design at a time, and the benches simulate this one.
puts "flow: timing the committed gate netlist"
set env(TIMING_RESULT) [file join $work committed_timing.txt]
file delete $env(TIMING_RESULT)
exec openroad -no_init -no_splash -exit [file join $root flow committed.tcl] >@ stdout 2>@ stderr
set handle [open $env(TIMING_RESULT)]
set timing(committed) [read $handle]
close $handle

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

# Print each netlist's figures, then the worse of the two
foreach netlist {routed committed} {
  foreach check {setup hold} {
    set path [dict get $timing($netlist) $check]
    puts [format "%s_%s_slack_ns = %.3f" $netlist $check [dict get $path slack]]
    if {![info exists worst($check)] || [dict get $path slack] < [dict get $worst($check) slack]} {
      set worst($check) [dict set path netlist $netlist]
    }
  }
}
foreach check {setup hold} {
  set path $worst($check)
  puts [format "flow: worst %s path in the %s netlist at the %s corner, from %s to %s (%s)" $check \
    [dict get $path netlist] [dict get $path corner] [dict get $path start] [dict get $path end] [dict get $path kind]]
  puts [format "%s_slack_ns = %.3f" $check [dict get $path slack]]
}
puts "route_violations = $violations"
puts "flow: done after [expr {[clock seconds] - $start}] s"

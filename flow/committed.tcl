# DABIF committed gate netlist timing

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow timing.tcl]

foreach name {SLOW_LIB_FILES FAST_LIB_FILES TECH_LEF SC_LEF TIMING_RESULT} {
  if {![info exists env($name)]} {
    error "flow: $name is not set; flow/flow.tcl runs this script"
  }
}
set netlist [file join $root build logic dabif_logic.v]
if {![file isfile $netlist]} {
  error "flow: $netlist is missing; run make logic first"
}

# Load the committed netlist at both corners.
# It has no layout, so its nets carry no parasitics and its clocks no tree.
read_corners $env(SLOW_LIB_FILES) $env(FAST_LIB_FILES)
read_lef $env(TECH_LEF)
foreach file $env(SC_LEF) {
  read_lef $file
}
read_verilog $netlist
link_design dabif_logic
read_sdc [file join $root flow dabif_logic.sdc]
set_propagated_clock [all_clocks]

# Report and hand the worst paths back
set result [report_netlist committed]
set handle [open $env(TIMING_RESULT) w]
puts $handle $result
close $handle

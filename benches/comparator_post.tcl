#!/usr/bin/env tclsh
# DABIF retiming hold margin

source [file join [file dirname [info script]] .. tools liberty.tcl]

proc stop {message} {
    puts stderr "comparator_post: $message"
    exit 1
}

# Read the comparator's clock to output from the deck's log
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set log [file join $folder run.log]
if {[catch {open $log} handle]} {
    stop "cannot read $log"
}
set text [read $handle]
close $handle
if {![regexp -line {^measures missing: (\d+)$} $text -> missing] || $missing != 0} {
    stop "the deck did not find every clock-to-output event"
}
set found [regexp -all -inline -line {^clk_to_q_ns\s*=\s*(\S+)\s*$} $text]
if {[llength $found] != 2} {
    stop "$log holds no single clk_to_q_ns line"
}
set clock_to_output [lindex $found 1]
if {![string is double -strict $clock_to_output] || !($clock_to_output > 0)} {
    stop "unreadable clk_to_q_ns '$clock_to_output'"
}

# Pick the kit's Liberty of the corner's process.
# The kit ships its fast library at -40 C only, so it stands in at fast_hot
# (85 C) too.
if {![info exists env(PDK_ROOT)] || ![info exists env(SIGNOFF_PROCESS)]} {
    stop "PDK_ROOT and SIGNOFF_PROCESS must be set"
}
set libraries {tt typ_1p20V_25C ss slow_1p08V_125C ff fast_1p32V_m40C}
if {![dict exists $libraries $env(SIGNOFF_PROCESS)]} {
    stop "no kit Liberty for process $env(SIGNOFF_PROCESS)"
}
set library [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
    sg13g2_stdcell_[dict get $libraries $env(SIGNOFF_PROCESS)].lib]
puts "comparator_post: reading the hold of sg13g2_dfrbp_1 from [file tail $library]"

# Take the largest hold of D against the rising CLK over the whole table
if {[catch {liberty::hold_ns [liberty::read_file $library] sg13g2_dfrbp_1 D CLK} hold]} {
    stop $hold
}
puts [format "retime_hold_rise_ns = %.4f" [dict get $hold rise]]
puts [format "retime_hold_fall_ns = %.4f" [dict get $hold fall]]
puts [format "retime_hold_ns = %.4f" [dict get $hold largest]]
puts [format "retime_margin_ns = %.4f" [expr {$clock_to_output - [dict get $hold largest]}]]

#!/usr/bin/env tclsh
# DABIF modulator loop with its own trim code

set here [file normalize [file dirname [info script]]]
source [file join $here loop_rig.tcl]
notch_rig::environment loop
set root $notch_rig::root

# Work in the run folder, where the deck writes its bitstream
cd $env(SIGNOFF_DIR)

# Take the measured record length, 256 cycles unless given, and the input
# level, -6 dBFS unless given
set cycles [expr {[llength $argv] ? [lindex $argv 0] : 256}]
set level [expr {[llength $argv] > 1 ? [lindex $argv 1] : 20.0 * log10(0.5)}]
if {![string is integer -strict $cycles] || $cycles < 256 || ![string is double -strict $level]
    || $level > 0 || [llength $argv] > 2} {
    puts stderr "usage: loop.tcl ?CYCLES? ?LEVEL_DBFS?"
    exit 2
}

# Search the code at 27 C for this corner and sample
set search [notch_rig::search loop $notch_rig::search_target]
set code [dict get $search code]
puts "loop: trim code $code, [format %+.2f [dict get $search error]]% at 27 C"

# Run the transient
set edits [list {^\.param level_dbfs=\S+$} ".param level_dbfs=$level"]
if {[catch {notch_rig::loop loop $code $cycles $edits} figure]} {
    puts stderr "loop: $figure"
    exit 1
}
puts "code = $code"
puts "vg_error_mv = [dict get $figure vg_error_mv]"
puts "int1_peak_v = [dict get $figure int1_peak_v]"
puts "int2_peak_v = [dict get $figure int2_peak_v]"
puts [format "valid_us = %.3f" [expr {[dict get $figure valid_at] * 1e6}]]

# Measure the bitstream's tone and SNDR
if {[catch {exec tclsh [file join $here loop_post.tcl] $cycles $level 2>@1} output]} {
    puts stderr "loop: $output"
    exit 1
}
puts $output

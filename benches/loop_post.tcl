#!/usr/bin/env tclsh
# DABIF loop bitstream spectrum

source [file join [file dirname [info script]] .. tools spectrum.tcl]
source [file join [file dirname [info script]] loop_rig.tcl]

set timing [notch_rig::loop_timing]
set fs [dict get $timing fs]
set cycles [expr {[llength $argv] ? [lindex $argv 0] : 256}]
set input_dbfs [expr {[llength $argv] > 1 ? [lindex $argv 1] : 20.0 * log10(0.5)}]
if {![string is integer -strict $cycles] || $cycles < 256 || ![string is double -strict $input_dbfs]} {
    puts stderr "usage: loop_post.tcl ?CYCLES? ?LEVEL_DBFS?, at least 256 cycles"
    exit 2
}
set settle [expr {round([dict get $timing start] * $fs)}]
set tone_hz [dict get $timing tone]

# Read the clock and bit columns written by the deck
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[catch {spectrum::wrdata [file join $folder loop_bits.txt]} columns]} {
    puts stderr "loop_post: $columns"
    exit 1
}
lassign $columns times clock bits
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : [tcl::mathfunc::max {*}$clock]}]

# Take whole 256-cycle records after the settling cycles, on which the tone is
# coherent
set stream [spectrum::sample $times $clock $bits [expr {$vdd / 2.0}]]
puts "loop_post: [llength $stream] clock cycles read"
if {[llength $stream] < $settle + $cycles} {
    puts stderr "loop_post: only [llength $stream] cycles, $settle + $cycles needed"
    exit 1
}
set record [expr {$cycles / 256 * 256}]
set stream [lrange $stream $settle [expr {$settle + $record - 1}]]

set result [spectrum::measure $stream $fs 0.95e6 1.05e6 $tone_hz]
puts [format "tone_dbfs = %.3f" [dict get $result tone_dbfs]]
puts [format "tone_hz = %.0f" [dict get $result tone_hz]]
puts [format "strongest_hz = %.0f" [dict get $result strongest_hz]]
puts [format "sndr_db = %.2f" [dict get $result sndr_db]]
puts [format "tone_error_db = %.3f" [expr {abs([dict get $result tone_dbfs] - $input_dbfs)}]]

#!/usr/bin/env tclsh
# DABIF resonator notch with the trim held from 27 C

source [file join [file dirname [info script]] notch_rig.tcl]
notch_rig::environment notch

# Search at 27 C
set search [notch_rig::search notch $notch_rig::search_target]
set code [dict get $search code]
set search_error [dict get $search error]

# Hold the code at the corner's temperature
if {$env(SIGNOFF_TEMP) == 27} {
    set held_error $search_error
} else {
    set held_error [notch_rig::error_pct $code $env(SIGNOFF_TEMP)]
}
puts "code = $code"
puts [format "error_27c_pct = %.3f" [expr {abs($search_error)}]]
puts [format "error_pct = %.3f" [expr {abs($held_error)}]]
puts [format "signed_error_pct = %.3f" $held_error]

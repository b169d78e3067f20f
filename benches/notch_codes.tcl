#!/usr/bin/env tclsh
# DABIF notch against the trim code at 27 C

source [file join [file dirname [info script]] notch_rig.tcl]
notch_rig::environment notch_codes

# Run every code and write the table for the datasheet plot
set handle [open [file join $env(SIGNOFF_DIR) notch_codes.txt] w]
puts $handle "# code error_pct, notch against fs/8 at 27 C, corner $env(SIGNOFF_CORNER)"
for {set code 0} {$code < 16} {incr code} {
    if {[catch {notch_rig::error_pct $code 27} error]} {
        puts stderr "notch_codes: $error"
        exit 1
    }
    puts [format "notch_codes: code %2d is %+.2f%%" $code $error]
    puts $handle [format "%2d %+.3f" $code $error]
}
close $handle
puts "codes = 16"

#!/usr/bin/env tclsh
# DABIF loop recovery after a burst

source [file join [file dirname [info script]] .. tools spectrum.tcl]
source [file join [file dirname [info script]] loop_rig.tcl]

if {[llength $argv] != 1 || ![string is integer -strict [lindex $argv 0]]} {
    puts stderr "usage: burst_post.tcl BURST_STOP_CYCLE"
    exit 2
}
set burst_stop [lindex $argv 0]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
set timing [notch_rig::loop_timing]
set fs [dict get $timing fs]
set period [dict get $timing period]
set first_edge [dict get $timing first_edge]
set stability_limit [expr {[notch_rig::limit loop_stable max] * 1e-3}]

# Read the bitstream and the virtual-ground errors
foreach {name file} {columns loop_bits.txt errors burst_errors.txt} {
    if {[catch {spectrum::wrdata [file join $folder $file]} $name]} {
        puts stderr "burst_post: [set $name]"
        exit 1
    }
}
lassign $columns times clock levels
set bits [spectrum::sample $times $clock $levels [expr {$vdd / 2.0}]]
puts "burst_post: [llength $bits] clock cycles read"

# Find the last cycle whose virtual-ground error exceeds the stability limit
set last_unstable -1
foreach time [lindex $errors 0] vg1 [lindex $errors 1] vg2 [lindex $errors 2] {
    if {max($vg1, $vg2) > $stability_limit} {
        set last_unstable [expr {int(floor(($time - $first_edge) / $period))}]
    }
}
set stable [expr {max(0, $last_unstable + 1 - $burst_stop)}]

# Find the first 256-cycle record after that whose tone reads -6 dBFS within
# 1 dB. The tone is coherent on 256 cycles, so no window is needed.
set recovery -1
for {set offset $stable} {$burst_stop + $offset + 256 <= [llength $bits]} {incr offset 8} {
    set first [expr {$burst_stop + $offset}]
    set spectrum [spectrum::measure [lrange $bits $first [expr {$first + 255}]] $fs 0.95e6 1.05e6 \
        [dict get $timing tone]]
    if {abs([dict get $spectrum tone_dbfs] + 6.0206) <= 1.0} {
        set recovery $offset
        break
    }
}
if {$recovery < 0} {
    puts stderr "burst_post: the tone did not come back within the record"
    exit 1
}
puts "stable_after_cycles = $stable"
puts "tone_recovery_cycles = $recovery"

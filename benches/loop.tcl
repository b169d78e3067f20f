#!/usr/bin/env tclsh
# DABIF modulator loop with its own trim code

set here [file normalize [file dirname [info script]]]
source [file join $here notch_rig.tcl]
notch_rig::environment loop
set root $notch_rig::root

# Work in the run folder, where the deck writes its bitstream
cd $env(SIGNOFF_DIR)

# Take the measured record length, 256 cycles unless given
set cycles [expr {[llength $argv] ? [lindex $argv 0] : 256}]
if {![string is integer -strict $cycles] || $cycles < 256} {
    puts stderr "usage: loop.tcl ?CYCLES?"
    exit 2
}

# Inline a project file, its own project includes, and the project root
proc expand {path} {
    global root
    set handle [open $path]
    set text [string map [list {$ROOT} $root] [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name] && [file pathtype $name] eq "relative"} {
            lappend lines "* from $name" [expand [file normalize [file join [file dirname $path] $name]]]
        } else {
            lappend lines $line
        }
    }
    join $lines \n
}

# Search the code at 27 C for this corner and sample
set search [notch_rig::search loop $notch_rig::search_target]
set code [dict get $search code]
puts "loop: trim code $code, [format %+.2f [dict get $search error]]% at 27 C"

# Write the loop deck with that code
set body [expand [file join $root benches loop.sp]]
if {![regsub -line {^\.param code=\d+$} $body ".param code=$code" body]
    || ![regsub -line {^(\.param start=\S+) stop=\{289/fs\}$} $body "\\1 stop={[expr {$cycles + 33}]/fs}" body]} {
    puts stderr "loop: benches/loop.sp has no '.param code=' or stop line to set"
    exit 1
}
set deck [file join $env(SIGNOFF_DIR) loop.sp]
set handle [open $deck w]
puts $handle "* DABIF loop, trim code $code"
puts $handle ".include $env(SIGNOFF_HEADER)"
puts $handle ".include $env(SIGNOFF_NETLIST)"
puts $handle ".include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
puts $handle [join [lrange [split $body \n] 1 end] \n]
close $handle

# Run the transient at the corner's temperature
puts "loop: running the transient"
if {[catch {notch_rig::ngspice $deck} text]} {
    puts stderr "loop: $text"
    exit 1
}

# Report the deck's figures, each of which must have been measured
foreach name {vg_error_mv int1_peak_v int2_peak_v valid_at} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        puts stderr "loop: the deck printed no $name"
        exit 1
    }
    set figure($name) $value
}
puts "code = $code"
puts "vg_error_mv = $figure(vg_error_mv)"
puts "int1_peak_v = $figure(int1_peak_v)"
puts "int2_peak_v = $figure(int2_peak_v)"
puts [format "valid_us = %.3f" [expr {$figure(valid_at) * 1e6}]]

# Measure the bitstream's tone and SNDR
if {[catch {exec tclsh [file join $here loop_post.tcl] $cycles 2>@1} output]} {
    puts stderr "loop: $output"
    exit 1
}
puts $output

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

# Run the transient at the corner's temperature.
# At the start of a rising clock edge ngspice at times cuts the time step to
# its minimum and stops ("timestep too small"), in about one run of eleven.
# Such a run is repeated with a looser voltage tolerance, then also with the
# simulator's default relative tolerance; both stay far below the millivolts
# measured here. Any other failure, or a stop on the last tolerances, fails.
set tolerances [list {} {vntol=1e-5} {vntol=1e-5 reltol=1e-3}]
foreach options $tolerances {
    set attempt $deck
    if {$options ne ""} {
        set attempt [file join $env(SIGNOFF_DIR) "loop_[string map {= _ " " _} $options].sp"]
        set handle [open $deck]
        set body [read $handle]
        close $handle
        if {![regsub -line {^\.option xtrtol=7$} $body ".option xtrtol=7\n.option $options" body]} {
            puts stderr "loop: the deck has no '.option xtrtol=7' line to add tolerances to"
            exit 1
        }
        set handle [open $attempt w]
        puts -nonewline $handle $body
        close $handle
        puts "loop: running the transient again with [string map {= " "} $options]"
    } else {
        puts "loop: running the transient"
    }
    if {![catch {notch_rig::ngspice $attempt} text]} {
        break
    }
    set log [file rootname $attempt].log
    set stopped ""
    if {[file exists $log]} {
        set handle [open $log]
        regexp {Timestep too small; time = (\S+),} [read $handle] -> stopped
        close $handle
    }
    if {![string is double -strict $stopped] || $options eq [lindex $tolerances end]} {
        puts stderr "loop: $text"
        exit 1
    }
    puts "loop: the transient stopped with 'timestep too small' at [format %.4f [expr {$stopped * 1e6}]] us"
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

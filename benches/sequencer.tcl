#!/usr/bin/env tclsh
# DABIF sequencer bench in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc stop {message} {
    puts stderr "sequencer: $message"
    exit 1
}

# Check the inputs
if {![info exists env(PDK_ROOT)]} {
    stop "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set rtl {rtl/dabif_sequencer.sv rtl/dabif_trim_decoder.sv rtl/dabif_logic.sv}
set gates build/logic/dabif_logic.v
set routed build/flow/results/ihp-sg13g2/dabif_logic/base/dabif_logic_routed.v
set needed [concat $rtl [list tests/sequencer_tb.sv tests/sequencer_reset_tb.sv tests/sequencer_bus.sv $gates $routed \
    [file join $kit sg13g2_stdcell.v] [file join $kit sg13g2_udp.v]]]
foreach path $needed {
    if {![file isfile $path]} {
        if {$path eq $gates} {
            stop "$path is missing; run make logic first"
        }
        if {$path eq $routed} {
            stop "$path is missing; run make flow first"
        }
        stop "$path is missing"
    }
}

# Work in the run folder, else in a scratch folder that is kept on failure
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
    set scratch 0
} else {
    set folder [exec mktemp -d]
    set scratch 1
}
file mkdir $folder
puts "sequencer: working in $folder"

# Copy the kit's cells without their specify blocks, as the Makefile does.
# Icarus cannot parse them, and they only route each pin to its delayed_ copy.
set handle [open [file join $kit sg13g2_stdcell.v]]
set cells {}
set inside 0
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*specify} $line]} {
        set inside 1
    }
    if {!$inside} {
        lappend cells [string map {delayed_ {}} $line]
    }
    if {[regexp {^\s*endspecify} $line]} {
        set inside 0
    }
}
close $handle
set handle [open [file join $folder cells.v] w]
puts $handle [join $cells \n]
close $handle

# Give both netlists the kit's time unit.
# The routed netlist also holds the flow's fill cells, which the kit models as
# empty modules.
proc with_time_unit {source name} {
    global folder kit
    set handle [open $source]
    set netlist [read $handle]
    close $handle
    set copy [file join $folder $name.v]
    set handle [open $copy w]
    puts $handle "`timescale 1ns/10ps"
    puts -nonewline $handle $netlist
    close $handle
    return [list $copy [file join $folder cells.v] [file join $kit sg13g2_udp.v]]
}
set gate_sources [with_time_unit $gates logic]
set routed_sources [with_time_unit $routed routed]

# Compile and run one testbench, returning its output
proc simulate {name top sources {defines {}}} {
    global folder
    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    puts "sequencer: compiling $name"
    set command [concat [list iverilog -g2012 -o $image -s $top] $defines $sources]
    if {[catch {exec {*}$command 2>@1} message]} {
        puts $message
        stop "iverilog failed on $name"
    }
    puts "sequencer: running $name"
    set status [catch {exec vvp -n $image 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    foreach line [split $output \n] {
        if {![string match {*$finish called*} $line]} {
            puts "  $line"
        }
    }
    if {$status} {
        stop "vvp stopped on $name ($::errorCode); see $log"
    }
    return $output
}

# Read the one result line of a run
proc result {name output pattern} {
    set found [regexp -all -inline -line $pattern $output]
    if {[llength $found] != 2} {
        stop "$name printed no single result line matching '$pattern'"
    }
    return [lindex $found 1]
}

# Run the self-checking bench on the RTL, the gate netlist and the routed netlist
set total 0
foreach {name defines sources} [list \
        sequencer_rtl {} [concat tests/sequencer_tb.sv tests/sequencer_bus.sv $rtl] \
        sequencer_gates {-DGATES} [concat tests/sequencer_tb.sv tests/sequencer_bus.sv $gate_sources] \
        sequencer_routed {-DROUTED} [concat tests/sequencer_tb.sv tests/sequencer_bus.sv $routed_sources]] {
    set output [simulate $name sequencer_tb $sources $defines]
    set count [result $name $output {^sequencer_tb: done, (\d+) failures$}]
    puts "sequencer: $name has $count failures"
    incr total $count
}

# Run the reset test on the gate netlist
set output [simulate sequencer_reset sequencer_reset_tb [concat tests/sequencer_reset_tb.sv tests/sequencer_bus.sv $gate_sources]]
set unknowns [result sequencer_reset $output {^sequencer_reset_tb: done, (\d+) unknown outputs$}]

puts "failures = $total"
puts "reset_unknowns = $unknowns"

if {$scratch} {
    file delete -force $folder
}

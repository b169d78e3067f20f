#!/usr/bin/env tclsh
# Reduce the wiring of an extracted netlist

if {[llength $argv] != 4} {
    puts stderr "usage: reduce_wiring.tcl GROUND THRESHOLD EXTRACTED REDUCED"
    exit 2
}
lassign $argv ground threshold input_path output_path
if {![string is double -strict $threshold] || $threshold < 0} {
    puts stderr "reduce_wiring: threshold '$threshold' is not a capacitance in farads"
    exit 2
}

# Read a value with an SI suffix
proc value {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {[regexp -nocase {^([-+0-9.e]+?)(t|g|meg|k|m|u|n|p|f|a)?$} $text -> number suffix]
        && [string is double -strict $number]} {
        if {$suffix eq ""} {
            return [expr {double($number)}]
        }
        return [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    error "unreadable value '$text'"
}

# Add a capacitance to a pair of nets
proc accumulate {name pair farads} {
    upvar $name table
    dict set table $pair [expr {([dict exists $table $pair] ? [dict get $table $pair] : 0.0) + $farads}]
}

# Read the netlist with continuation lines joined
set handle [open $input_path]
set text [string map {"\n+" " "} [read $handle]]
close $handle

# Sort the lines into capacitors and the rest
set ports {}
set head {}
set devices {}
set capacitors {}
set tail {}
set inside 0
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        if {$inside} {
            puts stderr "reduce_wiring: more than one subcircuit in $input_path"
            exit 1
        }
        set inside 1
        set ports [lrange $words 2 end]
        lappend head $line
    } elseif {!$inside} {
        lappend head $line
    } elseif {$first eq ".ends"} {
        set inside 0
        lappend tail $line
    } elseif {[string match c* $first]} {
        if {[llength $words] != 4} {
            puts stderr "reduce_wiring: unreadable capacitor: $line"
            exit 1
        }
        if {[catch {value [lindex $words 3]} farads]} {
            puts stderr "reduce_wiring: $farads in: $line"
            exit 1
        }
        lappend capacitors [list [lindex $words 1] [lindex $words 2] $farads]
    } elseif {$line ne ""} {
        lappend devices $line
    }
}
if {[llength $ports] == 0 || [llength $tail] == 0} {
    puts stderr "reduce_wiring: no whole subcircuit in $input_path"
    exit 1
}

# Join parallel capacitors
set parallel [dict create]
foreach capacitor $capacitors {
    lassign $capacitor one other farads
    accumulate parallel [lsort [list $one $other]] $farads
}

# Move small couplings to ground at both ends.
# Couplings of a few attofarads, half of those that Magic writes for the OTA,
# made a loop run three times longer in ngspice. Grounding them keeps each
# net's total capacitance.
set moved 0
set moved_farads 0.0
set total [dict create]
dict for {pair farads} $parallel {
    lassign $pair one other
    if {$ground in $pair} {
        set pairs [list [list [expr {$one eq $ground ? $other : $one}] $ground]]
    } elseif {$farads < $threshold} {
        incr moved
        set moved_farads [expr {$moved_farads + $farads}]
        set pairs [list [list $one $ground] [list $other $ground]]
    } else {
        set pairs [list $pair]
    }
    foreach pair $pairs {
        accumulate total $pair $farads
    }
}

# Write the reduced netlist
set handle [open $output_path w]
puts $handle "* reduced from [file tail $input_path] by layout/reduce_wiring.tcl"
foreach line $head {
    puts $handle $line
}
foreach line $devices {
    puts $handle $line
}
set index 0
dict for {pair farads} $total {
    puts $handle [format "Cw%d %s %s %.6g" $index {*}$pair $farads]
    incr index
}
foreach line $tail {
    puts $handle $line
}
close $handle
puts "reduce_wiring: $moved capacitors under $threshold F moved to ground ([format %.2f [expr {$moved_farads * 1e15}]] fF),\
    [dict size $total] capacitors written"

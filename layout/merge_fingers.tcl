#!/usr/bin/env tclsh
# Merge identical parallel fingers of an extracted netlist

if {[llength $argv] != 2} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED MERGED"
    exit 2
}
lassign $argv input_path output_path

# Read the netlist with continuation lines joined
set handle [open $input_path]
set text [string map {"\n+" " "} [read $handle]]
close $handle

# Key each MOS finger by its nets and sizes.
# Drain and source are symmetric in the kit's models, so a finger drawn the
# other way round is the same device with its junctions swapped.
set order {}
set merged 0
set lines {}
foreach line [split $text \n] {
    set words [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^x} [lindex $words 0]] || ![regexp {^sg13_(lv|hv)_(n|p)mos$} [lindex $words 5]]} {
        lappend lines $line
        continue
    }
    lassign $words name drain gate source body model
    set parameters [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
            puts stderr "merge_fingers: unreadable parameter '$word' in: $line"
            exit 1
        }
        dict set parameters $key $value
    }
    if {[dict exists $parameters m] || [dict exists $parameters ng] && [dict get $parameters ng] != 1} {
        puts stderr "merge_fingers: $name is already a multiple device"
        exit 1
    }
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        foreach {one other} {ad as pd ps} {
            if {[dict exists $parameters $one] && [dict exists $parameters $other]} {
                set swap [dict get $parameters $one]
                dict set parameters $one [dict get $parameters $other]
                dict set parameters $other $swap
            }
        }
    }
    set key [list $drain $gate $source $body $model [lsort -stride 2 $parameters]]
    if {[info exists count($key)]} {
        incr count($key)
        incr merged
    } else {
        set count($key) 1
        lappend order $key
        lappend lines "@device [llength $order]"
    }
}

# Write the netlist back with one instance a device.
# Merged devices get names of their own, apart from the extractor's X numbers.
set handle [open $output_path w]
puts $handle "* merged from [file tail $input_path]: $merged fingers folded into m"
set index 0
foreach line $lines {
    if {[regexp {^@device (\d+)$} $line -> number]} {
        set key [lindex $order [expr {$number - 1}]]
        lassign $key drain gate source body model parameters
        set words [list Xmerged[incr index] $drain $gate $source $body $model]
        dict for {name value} $parameters {
            lappend words "$name=$value"
        }
        if {$count($key) > 1} {
            lappend words "m=$count($key)"
        }
        puts $handle [join $words " "]
    } else {
        puts $handle $line
    }
}
close $handle
puts "merge_fingers: [llength $order] devices from [expr {[llength $order] + $merged}] fingers"

#!/usr/bin/env tclsh
# DABIF configurations for runs outside CI

if {[llength $argv] < 6 || ([llength $argv] - 2) % 4 != 0} {
    puts stderr "usage: config.tcl BASE OUTPUT NAME COMMAND CELLS_OF MINUTES ?NAME COMMAND CELLS_OF MINUTES ...?"
    puts stderr "  adds a bench NAME running COMMAND with the cells of the bench CELLS_OF; MINUTES - for the default"
    exit 2
}
set argv [lassign $argv base output]

set handle [open $base]
set text [read $handle]
close $handle

# Find the cell list of each named bench
set cells [dict create]
foreach table [regexp -all -inline {\[\[bench\]\][^\[]*(?:\[[^\[\]]*\][^\[]*)*} $text] {
    if {[regexp -line {^name = "([^"]+)"$} $table -> name]
        && [regexp -line {^cell = .*$} $table line]} {
        dict set cells $name $line
    }
}

# Append the new benches
foreach {name command source minutes} $argv {
    if {![dict exists $cells $source]} {
        puts stderr "config: $base has no bench $source with a cell list"
        exit 1
    }
    if {$minutes ne "-" && ![string is integer -strict $minutes]} {
        puts stderr "config: minutes must be a whole number or -, not '$minutes'"
        exit 1
    }
    append text "\n\[\[bench\]\]\nname = \"$name\"\ncommand = \"$command\"\n[dict get $cells $source]\n"
    if {$minutes ne "-"} {
        append text "minutes = $minutes\n"
    }
}

file mkdir [file dirname $output]
set handle [open $output w]
puts -nonewline $handle $text
close $handle
puts "config: wrote $output"

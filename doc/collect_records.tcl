#!/usr/bin/env tclsh
# DABIF model records table

if {[llength $argv] != 2} {
    puts stderr "usage: collect_records.tcl RUNS OUTPUT"
    exit 2
}
lassign $argv runs output

set lines [list \
    "# DABIF model records, written by make records (doc/collect_records.tcl) from" \
    "# the runs in $runs on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]." \
    "# Each corner's block parameters come from its own block simulations, as in" \
    "# the model bench. A corner whose run failed is listed with its error."]

foreach corner {tt slow_cold fast_hot} {
    lappend lines "" "## $corner"
    set folder [file join $runs $corner spec model_records $corner]
    set log [file join $folder command.log]
    if {![file exists $log]} {
        lappend lines "failed: $log is missing"
        continue
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set missing {}
    foreach name {peak_sndr_db peak_level_dbfs spread_mean_sndr_db spread_std_db spread_min_mean_db
            spread_max_mean_db spread_min_record_db spread_max_record_db long_sndr_db long_tone_dbfs} {
        if {[regexp -line "^$name = (\\S+)$" $text -> value]} {
            lappend lines "$name = $value"
        } else {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        lappend lines "failed: no [join $missing {, }] in $log"
        regexp -line {^model_records: .*$} $text error
        if {[info exists error]} {
            lappend lines "failed: $error"
            unset error
        }
        continue
    }
    set table [file join $folder sndr_$corner.txt]
    if {![file exists $table]} {
        lappend lines "failed: $table is missing"
        continue
    }
    set handle [open $table]
    lappend lines {*}[split [string trim [read $handle]] \n]
    close $handle
}

set handle [open $output w]
puts $handle [join $lines \n]
close $handle
puts "collect_records: wrote $output"

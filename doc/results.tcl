#!/usr/bin/env tclsh
# DABIF results table

package require json
package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
set reports [file join $root build signoff]
if {[lindex $argv 0] eq "-reports"} {
    set argv [lassign $argv -> reports]
    set reports [file normalize $reports]
}
if {[llength $argv] < 2} {
    puts stderr "usage: results.tcl ?-reports DIR? OUTPUT CONFIG ?CONFIG ...?"
    exit 2
}
set output [file normalize [lindex $argv 0]]
set configs [lrange $argv 1 end]
cd $root

proc stop {message} {
    puts stderr "results: $message"
    exit 1
}

proc slurp {path} {
    if {![file isfile $path]} {
        stop "$path is missing; run signoff run on its configuration first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read one TOML value of the configuration files.
# The configurations hold only strings, numbers, booleans and lists of
# strings, so anything else is an error rather than a guess.
proc toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> string]} {
        return [subst -nocommands -novariables $string]
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        set values {}
        foreach item [regexp -all -inline {"[^"]*"} $items] {
            lappend values [string trim $item \"]
        }
        return $values
    }
    stop "$where: cannot read the value '$text'"
}

# Collect the rows of a configuration and its includes, in file order
proc spec_rows {config} {
    set rows {}
    set table ""
    set row {}
    set number 0
    foreach line [split [slurp $config] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> name]} {
            if {$table eq "spec"} {
                lappend rows $row
            }
            set table $name
            set row {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set value [toml_value $value "$config:$number"]
        if {$table eq "" && $key eq "include"} {
            set rows [concat $rows [spec_rows $value]]
        } elseif {$table eq "spec"} {
            dict set row $key $value
        }
    }
    if {$table eq "spec"} {
        lappend rows $row
    }
    return $rows
}

# State a row's limit in words
proc limit_text {row unit} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "[dict get $row min]$unit or more"
    }
    if {[dict exists $row max]} {
        lappend parts "[dict get $row max]$unit or less"
    }
    join $parts ", "
}

# Name the netlist or model behind a figure
proc source_of {row netlist} {
    set bench [lindex [split [dict get $row figure] .] 0]
    switch -- $bench {
        model     { return model }
        agreement { return "model and extracted" }
        sequencer { return "logic in Icarus" }
        flow {
            if {[dict get $row figure] eq "flow.route_violations"} {
                return "routed logic"
            }
            return "routed and committed logic"
        }
    }
    switch -- $netlist {
        layout    { return extracted }
        schematic { return schematic }
    }
    stop "no source is known for the netlist '$netlist' of [dict get $row name]"
}

# Say where a figure of a bench without corners fell.
# The flow prints the worst setup and hold paths of the worse netlist, which
# stand in for the corner; the logic bench runs in Icarus, which has none.
proc place_of {row folder where} {
    set bench [lindex [split [dict get $row figure] .] 0]
    set figure [lindex [split [dict get $row figure] .] 1]
    switch -- $bench {
        sequencer { return "Icarus, no corner" }
        flow {
            if {$figure eq "route_violations"} {
                return "routed layout"
            }
            set kinds {setup_slack_ns setup hold_slack_ns hold}
            if {![dict exists $kinds $figure]} {
                stop "no path is known for the flow figure $figure"
            }
            set logs [glob -nocomplain -directory [file join $folder spec flow] */command.log]
            if {[llength $logs] != 1} {
                stop "$folder/spec/flow has [llength $logs] command logs, not one"
            }
            set pattern "^flow: worst [dict get $kinds $figure] path in the (.+)$"
            if {![regexp -line $pattern [slurp [lindex $logs 0]] -> path]} {
                stop "[lindex $logs 0] names no worst [dict get $kinds $figure] path"
            }
            return $path
        }
    }
    return $where
}

# Date the run by its report and the tree by its commit
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
if {[string trim [exec git -C $root status --porcelain --untracked-files=no -- . :!doc/results.md]] ne ""} {
    append commit " with local changes"
}

set lines [list \
    "# DABIF results" \
    "" \
    "Written by doc/results.tcl from the reports of \`signoff run\`, do not edit. Each row gives the worst figure" \
    "that the sign-off found over the corners and mismatch samples that the row is judged at, and where it fell." \
    "A stretch row is printed and gates nothing. A pending row is listed with its reason in \`signoff/pending\`." \
    "A source reads schematic when the sign-off judged the row on a netlist in which at least one block is not" \
    "extracted from a layout. The sign-off's notes name those blocks."]

foreach config $configs {
    set name [file rootname [file tail $config]]
    set folder [file join $reports $name]
    set report_path [file join $folder report.json]
    if {[catch {json::json2dict [slurp $report_path]} report]} {
        stop "$report_path is not readable JSON: $report"
    }
    set date [clock format [file mtime $report_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {
            stop "$report_path has no $key"
        }
    }
    set verdict [dict get $report verdict]

    # Read the sign-off's own table of worst figures, keyed by each row's text
    set table [dict create]
    set lines_of_table [split [string trim [slurp [file join $folder spec table.md]]] \n]
    if {[lindex $lines_of_table 0] ne "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"} {
        stop "$folder/spec/table.md has the header '[lindex $lines_of_table 0]'"
    }
    foreach line [lrange $lines_of_table 2 end] {
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {[llength $cells] != 8} {
            stop "$folder/spec/table.md has the line '$line'"
        }
        dict set table [lindex $cells 0] $cells
    }

    # Read the netlist that each row was judged on
    set netlists [dict create]
    set each [dict create]
    set csv [split [string trim [slurp [file join $folder spec values.csv]]] \n]
    if {[lindex $csv 0] ne "row,where,value,unit,netlist"} {
        stop "$folder/spec/values.csv has the header '[lindex $csv 0]'"
    }
    foreach line [lrange $csv 1 end] {
        # A sampled row's place is quoted, as in "ss_hot_low, mean of 30 samples"
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            stop "$folder/spec/values.csv has the line '$line'"
        }
        dict lappend netlists [lindex $fields 0] [lindex $fields 4]
        dict lappend each [lindex $fields 0] "[lindex $fields 1] [lindex $fields 2]"
    }

    lappend lines "" "## $name" "" \
        "Run of commit $commit, report of $date, verdict $verdict." "" \
        "| Row | Limit | Figure | Where | Source | Status | Each corner or sample |" \
        "|---|---|---|---|---|---|---|"
    set rows [spec_rows $config]
    foreach row $rows {
        set row_name [dict get $row name]
        set unit [expr {[dict exists $row unit] ? " [dict get $row unit]" : ""}]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $row_name}]
        if {![dict exists $table $about]} {
            stop "$folder/spec/table.md has no row '$about'"
        }
        lassign [dict get $table $about] -> -> worst -> where -> -> state
        set sources {}
        if {[dict exists $netlists $row_name]} {
            set sources [lsort -unique [lmap netlist [dict get $netlists $row_name] {source_of $row $netlist}]]
        }
        set source [join $sources " and "]
        set values [expr {[dict exists $each $row_name] ? [dict get $each $row_name] : {}}]
        if {[lindex [split [dict get $row figure] .] 0] in {sequencer flow}} {
            set values [lmap value $values {lindex $value 1}]
        }
        set values [join $values ", "]
        if {[dict exists $row stretch] && [dict get $row stretch] && [string first stretch $state] < 0} {
            append state ", stretch"
        }
        set where [place_of $row $folder $where]
        set figure [expr {[string is double -strict $worst] ? "$worst$unit" : $worst}]
        set about [string trimright [lindex [split [string map {". " \x01} $about] \x01] 0] .]
        lappend lines "| $about (`$row_name`) | [limit_text $row $unit] | $figure | $where | $source | $state | $values |"
    }

    # List the planted faults and what caught them
    if {![dict exists $report checks faults items]} {
        stop "$report_path has no faults check"
    }
    set faults [dict get $report checks faults items]
    if {![llength $faults]} {
        if {![dict exists $report checks faults status] || [dict get $report checks faults status] ne "n/a"} {
            stop "$report_path lists no planted fault, but its faults check is not N/A"
        }
        lappend lines "" "No planted fault is listed in this configuration."
    } else {
        lappend lines "" "| Planted fault | Status | Result |" "|---|---|---|"
    }
    foreach item $faults {
        set text [lindex [split [dict get $item text] \;] 0]
        if {[string length $text] > 160} {
            set text "[string range $text 0 156]..."
        }
        lappend lines "| [dict get $item name] | [dict get $item status] | [string map {| /} $text] |"
    }
    puts "results: $name, verdict $verdict, [llength $rows] rows"
}

set handle [open $output w]
puts $handle [join $lines \n]
close $handle
puts "results: wrote $output"

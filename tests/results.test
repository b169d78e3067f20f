# Results table tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases results]
set script [file join $root doc results.tcl]
set config tests/cases/results/results_case.toml

# Run the script on a copy of the case's reports, edited by a command
proc tabulate {{edit {}}} {
    global cases script config
    set reports [makeDirectory results_reports]
    file delete -force $reports
    file copy [file join $cases reports] $reports
    if {$edit ne ""} {
        {*}$edit [file join $reports results_case]
    }
    set output [file join [temporaryDirectory] results.md]
    file delete $output
    try {
        exec tclsh $script -reports $reports $output $config
        set handle [open $output]
        set text [read $handle]
        close $handle
    } finally {
        file delete -force $reports $output
    }
    return $text
}

proc row {text name} {
    if {![regexp -line "^\\| (\[^|\]*) \\(`$name`\\) \\|(.*)\\|$" $text -> about rest]} {
        error "no row $name"
    }
    concat [list $about] [lmap cell [split $rest |] {string trim $cell}]
}

proc rewrite {file map folder} {
    set path [file join $folder {*}$file]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map $map $text]
    close $handle
}

# Known rows
test minimum-row {a min row takes the sign-off's worst, its corner and the extracted source} -body {
    row [tabulate] gain
} -result {{Loaded DC gain} {40 dB or more} {40.8 dB} slow_cold extracted met {tt 41.9, slow_cold 40.8}}

test model-row {a model figure is named model whatever netlist it ran on} -body {
    lrange [row [tabulate] sndr] 2 end
} -result {{41.74 dB} fast_hot model pending {fast_hot 41.74}}

test stretch-row {a stretch row says so} -body {
    lrange [row [tabulate] leak] 1 end
} -result {{2.0 uA or less} {1.7 uA} fast_hot extracted {met, stretch} {fast_hot 1.7}}

test both-bounds {a row with both bounds states both, from the project's own configuration} -body {
    lrange [row [tabulate] swing] 1 end
} -result {{0.1 V or more, 0.5 V or less} {0.354 V} tt schematic {met on the schematic} {tt 0.354}}

test row-order {rows follow the limits and then the project's own rows} -body {
    set text [tabulate]
    lmap name {gain sndr leak swing hold} {string first "(`$name`)" $text}
} -match regexp -result {^\d+ \d+ \d+ \d+ \d+$}

test row-order-rising {each row stands after the one before it} -body {
    set text [tabulate]
    set places [lmap name {gain sndr leak swing hold} {string first "(`$name`)" $text}]
    expr {[lsort -integer $places] eq $places}
} -result 1

test verdict-and-fault {the verdict and the planted fault are printed} -body {
    set text [tabulate]
    list [regexp {verdict OPEN\.} $text] [regexp -line {^\| amp_swap \| pass \| caught by spec:gain at 12.5 dB \|$} $text]
} -result {1 1}

test swapped-corners {a worst at another corner is read from the table, not recomputed} -body {
    lrange [row [tabulate {rewrite {spec table.md} {"| 40.8 | dB | slow_cold |" "| 41.9 | dB | tt |"}}] gain] 2 3
} -result {{41.9 dB} tt}

test flow-path {a flow row names its worst path instead of a corner} -body {
    lrange [row [tabulate] hold] 1 end
} -result {{0 ns or more} {0.078 ns} {committed netlist at the fast corner, from _59_/Q to clock_enable (output)} {routed and committed logic} met 0.078}

test stretch-once {a status that names the stretch already is not marked twice} -body {
    lindex [row [tabulate {rewrite {spec table.md} {"| 1.7 | 1.7 | met |" "| 1.7 | 1.7 | met (stretch) |"}}] leak] 5
} -result {met (stretch)}

# Missing or garbled input
test missing-path {a flow log that names no worst path fails} -body {
    tabulate {rewrite {spec flow tt command.log} {"worst hold path" "hold path"}}
} -returnCodes error -match glob -result {*names no worst hold path*}


test missing-report {a missing report fails} -body {
    tabulate {apply {folder {file delete [file join $folder report.json]}}}
} -returnCodes error -match glob -result {*report.json is missing*}

test garbled-json {a report that is no JSON fails} -body {
    tabulate [list rewrite report.json [list {"verdict": "OPEN"} {"verdict" OPEN}]]
} -returnCodes error -match glob -result {*not readable JSON*}

test garbled-table {a table line with a cell missing fails} -body {
    tabulate {rewrite {spec table.md} {"| 1.7 | uA |" "| 1.7 |"}}
} -returnCodes error -match glob -result {*table.md has the line*}

test missing-row {a row that the table lacks fails} -body {
    tabulate {rewrite {spec table.md} {"Leakage in power-down" "Leakage"}}
} -returnCodes error -match glob -result {*has no row 'Leakage in power-down'*}

test garbled-values {a values line with a field missing fails} -body {
    tabulate {rewrite {spec values.csv} {"leak,fast_hot,1.7,uA,layout" "leak,fast_hot,1.7"}}
} -returnCodes error -match glob -result {*values.csv has the line*}

test unknown-netlist {a netlist that names no known source fails} -body {
    tabulate {rewrite {spec values.csv} {"gain,tt,41.9,dB,layout" "gain,tt,41.9,dB,gds"}}
} -returnCodes error -match glob -result {*no source is known*}

test no-verdict {a report without its verdict fails} -body {
    tabulate [list rewrite report.json [list {"verdict":} {"outcome":}]]
} -returnCodes error -match glob -result {*has no verdict*}

test no-faults {a report without its faults check fails} -body {
    tabulate [list rewrite report.json [list {"faults":} {"planted":}]]
} -returnCodes error -match glob -result {*has no faults check*}

test sampled-place {a sampled row's quoted place with a comma is read as one field} -body {
    lindex [row [tabulate {rewrite {spec values.csv} {"gain,tt,41.9,dB,layout" "gain,\"tt, mean of 2 samples\",41.9,dB,layout"}}] gain] end
} -result {tt, mean of 2 samples 41.9, slow_cold 40.8}

# The case's faults check, and the same check with nothing planted
set faults_case {"faults": {"status": "pass", "items": [{"name": "amp_swap", "status": "pass", "text": "caught by spec:gain at 12.5 dB; 3 values"}]}}

test no-planted-fault {a configuration with no planted fault says so} -body {
    set text [tabulate [list rewrite report.json [list $faults_case {"faults": {"status": "n/a", "items": []}}]]]
    list [regexp -line {^No planted fault is listed in this configuration\.$} $text] [regexp {amp_swap} $text]
} -result {1 0}

test empty-faults-not-na {an empty faults check that is not N/A fails} -body {
    tabulate [list rewrite report.json [list $faults_case {"faults": {"status": "fail", "items": []}}]]
} -returnCodes error -match glob -result {*lists no planted fault*}

# Report the tally in the plain form
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

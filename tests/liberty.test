# Liberty hold reader tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools liberty.tcl]
set scratch [makeDirectory liberty_scratch]

set case [liberty::read_file [file join $here cases liberty_hold.lib]]

proc hold {text {cell sg13g2_dfrbp_1} {pin D} {clock CLK}} {
    set result [liberty::hold_ns $text $cell $pin $clock]
    list [format %.4f [dict get $result rise]] [format %.4f [dict get $result fall]] \
        [format %.4f [dict get $result largest]]
}

# Known answer
test known-answer {rise 0.053 and fall 0.156 ns, largest 0.156 ns} -body {
    hold $case
} -result {0.0530 0.1560 0.1560}

test other-cell {the _2 cell has its own hold} -body {
    dict get [liberty::hold_ns $case sg13g2_dfrbp_2 D CLK] largest
} -result 0.99

# Largest of unequal values, in both orders
test rise-largest {with the tables swapped the rise table gives the largest} -body {
    set swapped [string map {rise_constraint fall_constraint fall_constraint rise_constraint} $case]
    hold $swapped
} -result {0.1560 0.0530 0.1560}

test largest-first {the largest entry first in its table} -body {
    hold [string map {{"-0.022, 0.057, 0.156"} {"0.156, 0.057, -0.022"}} $case]
} -result {0.0530 0.1560 0.1560}

test largest-last-row {the largest entry in the last row} -body {
    hold [string map {{"-0.207, -0.153, -0.055"} {"-0.207, -0.153, 0.175"}} $case]
} -result {0.0530 0.1750 0.1750}

# Units
test unit-ps {the same table in ps reads the same in ns} -body {
    set text [string map {{"1ns"} {"1ps"} 0.053 53 0.156 156 -0.039 -39 -0.0002 -0.2 -0.186 -186 -0.158 -158
        -0.106 -106 -0.022 -22 0.057 57 -0.207 -207 -0.153 -153 -0.055 -55} $case]
    hold $text
} -result {0.0530 0.1560 0.1560}

test unit-garbled {a garbled time unit fails} -body {
    hold [string map {{"1ns"} {"1 fortnight"}} $case]
} -returnCodes error -match glob -result "*unreadable time_unit*"

test unit-missing {a library without a time unit fails} -body {
    hold [string map {{time_unit : "1ns";} {}} $case]
} -returnCodes error -match glob -result "*no time_unit*"

# Missing parts
test missing-file {a missing Liberty file fails} -body {
    liberty::read_file [file join $scratch absent.lib]
} -returnCodes error -match glob -result "*no such file*"

test missing-cell {an unknown cell fails} -body {
    hold $case sg13g2_dfrbp_4
} -returnCodes error -match glob -result "*0 cells named sg13g2_dfrbp_4*"

test missing-pin {an unknown pin fails} -body {
    hold $case sg13g2_dfrbp_1 Q
} -returnCodes error -match glob -result "*0 groups pin (Q)*"

test missing-arc {a pin with no hold arc against the clock fails} -body {
    hold $case sg13g2_dfrbp_1 D RESET_N
} -returnCodes error -match glob -result "*no hold_rising arc*"

test missing-tables {a hold arc without constraint tables fails} -body {
    regsub {(hold_rising;).*?(\n      \}\n      timing)} $case "\\1\\2" text
    hold $text
} -returnCodes error -match glob -result "*no constraint table*"

test empty-file {an empty file fails} -body {
    hold ""
} -returnCodes error -match glob -result "*no library group*"

# Garbled input
test garbled-value {a garbled table entry fails} -body {
    hold [string map {0.156 0.15.6} $case]
} -returnCodes error -match glob -result "*unreadable value '0.15.6'*"

test nan-value {a nan in a table fails} -body {
    hold [string map {0.053 nan} $case]
} -returnCodes error -match glob -result "*unreadable value 'nan'*"

test empty-values {an empty table fails} -body {
    regsub {(hold_rising;.*?fall_constraint.*?values \().*?(\);)} $case {\1\2} text
    hold $text
} -returnCodes error -match glob -result "*empty values*"

test empty-entry {an empty entry in a row fails} -body {
    hold [string map {{"-0.022, 0.057, 0.156"} {"-0.022, , 0.156"}} $case]
} -returnCodes error -match glob -result "*unreadable value ''*"

test cut-file {a file cut short fails} -body {
    hold [string range $case 0 [expr {[string length $case] / 2}]]
} -returnCodes error -match glob -result "*unbalanced braces*"

# Report the tally in the plain form
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

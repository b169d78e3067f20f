# Trim search tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

source [file join [file dirname [info script]] .. tools trim.tcl]

# Notch error of each code from a straight line, in percent
proc line {start step code} {
    expr {$start + $step * $code}
}

# Count the codes that a search measures
proc counted {start step code} {
    incr ::measured
    line $start $step $code
}

proc table {values code} {
    lindex $values $code
}

# Nearer code around the crossing
test nearer-below {+0.26 at 7 against -0.36 at 8 picks 7} -body {
    set result [trim::search {line 4.6 -0.62}]
    list [dict get $result code] [format %.2f [dict get $result error]]
} -result {7 0.26}

test nearer-above {+0.56 at 7 against -0.06 at 8 picks 8} -body {
    set result [trim::search {line 4.9 -0.62}]
    list [dict get $result code] [format %.2f [dict get $result error]]
} -result {8 -0.06}

test exact-zero {a code on the target is taken} -body {
    dict get [trim::search {line 3.0 -0.5}] code
} -result 6

# Ends of the range
test low-end {a notch already low at code 0 picks 0} -body {
    dict get [trim::search {line -0.4 -0.62}] code
} -result 0

test high-end {a notch still high at code 15 picks 15} -body {
    dict get [trim::search {line 9.7 -0.62}] code
} -result 15

test near-low-end {+1.0 at 0 against -0.2 at 1 picks 1} -body {
    dict get [trim::search {line 1.0 -1.2}] code
} -result 1

test near-high-end {+0.1 at 14 against -0.5 at 15 picks 14} -body {
    dict get [trim::search {line 8.78 -0.62}] code
} -result 14

# Target away from zero
test target-offset-moves {a target of +0.4 picks 6 where zero picks 8} -body {
    list [dict get [trim::search {line 4.9 -0.62}] code] [dict get [trim::search {line 4.9 -0.62} 0.4] code]
} -result {8 7}

# Bisection, not a sweep
test few-measurements {at most six codes are simulated} -body {
    set ::measured 0
    trim::search {counted 4.6 -0.62}
    expr {$::measured <= 6}
} -result 1

# Uneven steps from a measured table
test uneven-table {the nearer of 5 and 6 is found in an uneven table} -body {
    set values {9.1 7.5 6.2 4.0 2.2 0.9 -0.7 -2.0 -3.5 -4.1 -5.6 -6.0 -7.2 -8.0 -9.1 -9.9}
    dict get [trim::search [list table $values]] code
} -result 6

test uneven-table-other-order {the nearer of 5 and 6 with the errors swapped in size} -body {
    set values {9.1 7.5 6.2 4.0 2.2 0.7 -0.9 -2.0 -3.5 -4.1 -5.6 -6.0 -7.2 -8.0 -9.1 -9.9}
    dict get [trim::search [list table $values]] code
} -result 5

# Bad measurements
test rising-notch {a notch that rises with the code is refused} -body {
    trim::search {line -4.6 0.62}
} -returnCodes error -match glob -result "*does not fall*"

test garbled-error {a garbled measurement fails the search} -body {
    trim::search {table {4 3 2 1 0.5 ? -1 -2 -3 -4 -5 -6 -7 -8 -9 -10}}
} -returnCodes error -match glob -result "*gave no notch error*"

test nan-error {a NaN from a measurement fails the search} -body {
    trim::search {table {4 3 2 1 0.5 nan -1 -2 -3 -4 -5 -6 -7 -8 -9 -10}}
} -returnCodes error -match glob -result "*gave no notch error*"

# Reading ngspice's output
test read-notch {notch_hz is read from an ngspice log} -body {
    trim::notch_hz "Circuit: notch\nnotch_hz            =  9.930178e+05\nngspice done"
} -result 9.930178e+05

test read-missing {a log without notch_hz fails} -body {
    trim::notch_hz "Error: measure notch_hz failed\nngspice done"
} -returnCodes error -match glob -result "*holds no notch_hz*"

test read-garbled {a garbled notch_hz fails} -body {
    trim::notch_hz "notch_hz = failed"
} -returnCodes error -match glob -result "*not a positive number*"

test read-negative {a negative notch_hz fails} -body {
    trim::notch_hz "notch_hz = -1.0e6"
} -returnCodes error -match glob -result "*not a positive number*"

# Report the tally in the plain form
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# Wiring reduction tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file normalize [file dirname [info script]]]
set script [file join $here .. layout reduce_wiring.tcl]
set scratch [makeDirectory reduce_scratch]

proc reduced {input {threshold 0.1e-15}} {
    global script scratch
    set output [file join $scratch reduced.spice]
    exec tclsh $script vss $threshold $input $output
    set handle [open $output]
    set text [read $handle]
    close $handle
    return $text
}

# Capacitance between two nets, in fF
proc femtofarads {text one other} {
    set sum 0.0
    foreach {- first second farads} [regexp -all -inline -line {^C\S+ (\S+) (\S+) (\S+)$} $text] {
        if {[lsort [list $first $second]] eq [lsort [list $one $other]]} {
            set sum [expr {$sum + $farads * 1e15}]
        }
    }
    format %.4g $sum
}

# Total capacitance on one net, in F
proc net_farads {text net} {
    set sum 0.0
    foreach {- one other farads} [regexp -all -inline -line {^C\S+ (\S+) (\S+) (\S+)$} $text] {
        if {$net in [list $one $other]} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}

set case [file join $here cases wiring.spice]

# Devices
test resistors-kept {every resistor segment passes through unchanged} -body {
    set text [reduced $case]
    list [regexp -line {^X0 a n1 vss rppd l=0.1m w=0.5u$} $text] [regexp -line {^X1 n2 n1 vss rppd l=100u w=0.5u$} $text] \
        [regexp -line {^X2 n2 b vss rppd l=200u w=0.5u$} $text]
} -result {1 1 1}

test transistor-kept {the transistor passes through} -body {
    regexp -line {^X5 t g vss vss sg13_lv_nmos w=1u l=1u$} [reduced $case]
} -result 1

test ground-written-last {a capacitor to ground is written with ground second, its suffix read} -body {
    set text [reduced $case]
    list [femtofarads $text n2 vss] [regexp -line {^Cw\d+ n2 vss } $text] [regexp -line {^Cw\d+ vss } $text]
} -result {1 1 0}

# Small couplings
test small-coupling-grounded {parallel couplings under the threshold go to ground at both ends} -body {
    set text [reduced $case]
    list [femtofarads $text a b] [femtofarads $text t vss]
} -result {0 0}

test parallel-joined-first {parallel couplings are joined before the threshold applies} -body {
    set text [reduced $case 0.06e-15]
    femtofarads $text a b
} -result 0.08

test large-coupling-kept {a coupling over the threshold is kept, joined with its parallel part} -body {
    set text [reduced $case]
    list [femtofarads $text t g] [femtofarads $text g vss] [femtofarads $text n2 g]
} -result {1.04 2 8}

test small-coupling-both-ends {each end of a grounded coupling takes its whole value} -body {
    set text [reduced $case]
    list [femtofarads $text a vss] [femtofarads $text b vss]
} -result {0.08 0.08}

test total-kept {every net keeps its total capacitance} -body {
    set before [reduced $case 0]
    set after [reduced $case]
    set sums {}
    foreach net {a b t g n2} {
        lappend sums [expr {abs([net_farads $before $net] - [net_farads $after $net]) < 1e-21}]
    }
    set sums
} -result {1 1 1 1 1}

# Unreadable input
test garbled-capacitor {a capacitor without a readable value fails} -body {
    set input [makeFile ".subckt w a vss\nCw0 a vss 4x\n.ends w\n" garbled.spice $scratch]
    reduced $input
} -returnCodes error -match glob -result "*unreadable value*"

test short-capacitor {a capacitor line without its value fails} -body {
    set input [makeFile ".subckt w a vss\nCw0 a vss\n.ends w\n" short.spice $scratch]
    reduced $input
} -returnCodes error -match glob -result "*unreadable capacitor*"

test no-subcircuit {a netlist without a whole subcircuit fails} -body {
    set input [makeFile "X0 a vss vss rppd l=1u w=0.5u\n" bare.spice $scratch]
    reduced $input
} -returnCodes error -match glob -result "*no whole subcircuit*"

test bad-threshold {a threshold that is not a capacitance fails} -body {
    reduced $case small
} -returnCodes error -match glob -result "*not a capacitance*"

test missing-file {a missing netlist fails} -body {
    reduced [file join $scratch absent.spice]
} -returnCodes error -match glob -result "*no such file*"

# Report the tally in the plain form
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

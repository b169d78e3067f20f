# Finger merge tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set here [file normalize [file dirname [info script]]]
set script [file join $here .. layout merge_fingers.tcl]
set scratch [makeDirectory merge_scratch]

proc merged {input} {
    global script scratch
    set output [file join $scratch merged.spice]
    exec tclsh $script $input $output
    set handle [open $output]
    set text [read $handle]
    close $handle
    return $text
}

# Fingers of one device
test three-fingers {three fingers, one reversed, become one device with m=3} -body {
    set text [merged [file join $here cases fingers.spice]]
    regexp -all -line {^Xmerged\d+ a g s vss sg13_lv_nmos .*m=3$} $text
} -result 1

test neighbour-kept {a finger on another drain stays apart} -body {
    set text [merged [file join $here cases fingers.spice]]
    list [regexp -all -line {^Xmerged\d+ b g s vss .* w=10u$} $text] [regexp -all -line {^Xmerged} $text]
} -result {1 2}

test junctions-swapped {the reversed finger's junctions are swapped, not lost} -body {
    set text [merged [file join $here cases fingers.spice]]
    regexp -line {^Xmerged\d+ a g s vss sg13_lv_nmos ad=3.4p as=2.1p .*pd=20.68u .*ps=10.4u} $text
} -result 1

test others-kept {capacitors and the MIM pass through} -body {
    set text [merged [file join $here cases fingers.spice]]
    list [regexp -line {^X4 a s cap_cmim} $text] [regexp -line {^Cw0 a b} $text]
} -result {1 1}

# Unreadable input
test garbled-parameter {a garbled parameter fails} -body {
    set input [makeFile "X0 a g s vss sg13_lv_nmos w=10u l\n" garbled.spice $scratch]
    merged $input
} -returnCodes error -match glob -result "*unreadable parameter*"

test missing-file {a missing netlist fails} -body {
    merged [file join $scratch absent.spice]
} -returnCodes error -match glob -result "*no such file*"

# Report the tally in the plain form
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

# Spectrum measurement tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

source [file join [file dirname [info script]] .. tools spectrum.tcl]

set fs 8e6
set low 0.95e6
set high 1.05e6
set count 256
set pi [expr {acos(-1)}]

# Build a sum of coherent tones: {bin amplitude phase} ...
proc tones {count components} {
    global pi
    set stream {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {bin amplitude phase} $components {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend stream $value
    }
    return $stream
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Known amplitudes
test tone-half-scale {0.5 at 1.03125 MHz reads -6.02 dBFS} -body {
    set result [spectrum::measure [tones $count {33 0.5 0.3}] $fs $low $high]
    list [near [dict get $result tone_dbfs] -6.0206 0.001] [dict get $result tone_hz]
} -result {1 1031250.0}

test tone-quarter-scale {halving the amplitude costs 6.02 dB, not 3} -body {
    set result [spectrum::measure [tones $count {33 0.25 1.1}] $fs $low $high]
    near [dict get $result tone_dbfs] -12.0412 0.001
} -result 1

test square-at-fs-over-8 {a period-8 one-bit square has a fundamental of 1.3066} -body {
    set stream {}
    for {set n 0} {$n < $count} {incr n} {
        lappend stream [expr {($n % 8) < 4 ? 1 : -1}]
    }
    set result [spectrum::measure $stream $fs $low $high]
    list [near [dict get $result tone_dbfs] 2.3226 0.001] [dict get $result tone_hz]
} -result {1 1000000.0}

test sign-does-not-matter {an inverted stream has the same tone} -body {
    set stream [tones $count {31 0.3 0.0}]
    set inverted [lmap value $stream {expr {-$value}}]
    expr {[dict get [spectrum::measure $stream $fs $low $high] tone_dbfs]
        == [dict get [spectrum::measure $inverted $fs $low $high] tone_dbfs]}
} -result 1

# Picking the tone, both orders
test larger-tone-first {the larger of two in-band tones is the tone} -body {
    set result [spectrum::measure [tones $count {31 0.5 0.0 33 0.1 0.0}] $fs $low $high]
    list [dict get $result tone_hz] [near [dict get $result sndr_db] 13.979 0.001]
} -result {968750.0 1}

test larger-tone-second {the same with the order swapped} -body {
    set result [spectrum::measure [tones $count {31 0.1 0.0 33 0.5 0.0}] $fs $low $high]
    list [dict get $result tone_hz] [near [dict get $result sndr_db] 13.979 0.001]
} -result {1031250.0 1}

# Noise and distortion inside and outside the band
test sndr-forty-db {a component 40 dB down inside the band} -body {
    set result [spectrum::measure [tones $count {33 0.5 0.0 32 0.005 0.7}] $fs $low $high]
    near [dict get $result sndr_db] 40.0 0.001
} -result 1

test out-of-band-ignored {a large tone outside the band leaves SNDR alone} -body {
    set result [spectrum::measure [tones $count {33 0.5 0.0 32 0.005 0.7 100 0.9 0.0}] $fs $low $high]
    list [near [dict get $result sndr_db] 40.0 0.001] [near [dict get $result tone_dbfs] -6.0206 0.001]
} -result {1 1}

# Bad input must fail
test empty-stream {an empty stream is refused} -body {
    spectrum::measure {} $fs $low $high
} -returnCodes error -match glob -result "*at least 16*"

test garbled-sample {a sample that is not a number is refused} -body {
    set stream [tones $count {33 0.5 0.0}]
    lset stream 17 x1
    spectrum::measure $stream $fs $low $high
} -returnCodes error -match glob -result "*not a number*"

test nan-sample {a NaN sample is refused} -body {
    set stream [tones $count {33 0.5 0.0}]
    lset stream 3 NaN
    spectrum::measure $stream $fs $low $high
} -returnCodes error -match glob -result "*not a number*"

test band-above-nyquist {a band past fs/2 is refused} -body {
    spectrum::measure [tones $count {33 0.5 0.0}] $fs 3.9e6 4.1e6
} -returnCodes error -match glob -result "*within 0 to fs/2*"

test band-too-narrow {a band with fewer than two bins is refused} -body {
    spectrum::measure [tones $count {33 0.5 0.0}] $fs 1.0e6 1.01e6
} -returnCodes error -match glob -result "*at least 2 are needed*"

test zero-fs {fs of zero is refused} -body {
    spectrum::measure [tones $count {33 0.5 0.0}] 0 $low $high
} -returnCodes error -match glob -result "*fs must be positive*"

# Reading bits off waveforms
# The clock has a 100 ns period and rises at 50 ns, 150 ns, ... The bit moves
# 2 ns after each rising edge to the next value of the pattern.
proc waveforms {pattern} {
    set times {}; set clock {}; set bits {}
    set level 0.0
    for {set step 0} {$step <= 10 * ([llength $pattern] + 1)} {incr step} {
        set time [expr {$step * 10e-9}]
        set phase [expr {$step % 10}]
        lappend times $time
        lappend clock [expr {($phase >= 5) ? 1.2 : 0.0}]
        set edge [expr {($step - 5) / 10}]
        if {$step >= 6 && $edge < [llength $pattern]} {
            set level [expr {[lindex $pattern $edge] ? 1.2 : 0.0}]
        }
        lappend bits $level
    }
    list $times $clock $bits
}

test sample-rising-edges {bits are read once per rising edge, in order} -body {
    lassign [waveforms {1 0 0 1 1 1 0 1}] times clock bits
    spectrum::sample $times $clock $bits 0.6
} -result {1 -1 -1 1 1 1 -1 1}

test sample-not-at-the-edge {a bit is read after it has moved, not at its own edge} -body {
    lassign [waveforms {0 1 1 0}] times clock bits
    lset bits 0 1.2
    lset bits 1 1.2
    lset bits 2 1.2
    lset bits 3 1.2
    lset bits 4 1.2
    lindex [spectrum::sample $times $clock $bits 0.6] 0
} -result -1

test sample-garbled {a garbled level is refused} -body {
    lassign [waveforms {1 0 1}] times clock bits
    lset bits 4 ?
    spectrum::sample $times $clock $bits 0.6
} -returnCodes error -match glob -result "*not a number*"

test sample-short-lists {lists of unequal length are refused} -body {
    lassign [waveforms {1 0 1}] times clock bits
    spectrum::sample $times [lrange $clock 1 end] $bits 0.6
} -returnCodes error -match glob -result "*one length*"

test sample-no-clock {a flat clock is refused} -body {
    lassign [waveforms {1 0 1}] times clock bits
    spectrum::sample $times [lmap level $clock {expr {0.0}}] $bits 0.6
} -returnCodes error -match glob -result "*fewer than two rising edges*"

# Report the tally in the plain form
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

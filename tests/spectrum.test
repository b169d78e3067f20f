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
set tone31 [expr {31 * $fs / $count}]
set tone33 [expr {33 * $fs / $count}]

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
    set result [spectrum::measure [tones $count {33 0.5 0.3}] $fs $low $high $tone33]
    list [near [dict get $result tone_dbfs] -6.0206 0.001] [dict get $result tone_hz]
} -result {1 1031250.0}

test tone-quarter-scale {halving the amplitude costs 6.02 dB, not 3} -body {
    set result [spectrum::measure [tones $count {33 0.25 1.1}] $fs $low $high $tone33]
    near [dict get $result tone_dbfs] -12.0412 0.001
} -result 1

test square-at-fs-over-8 {a period-8 one-bit square has a fundamental of 1.3066} -body {
    set stream {}
    for {set n 0} {$n < $count} {incr n} {
        lappend stream [expr {($n % 8) < 4 ? 1 : -1}]
    }
    set result [spectrum::measure $stream $fs $low $high 1e6]
    list [near [dict get $result tone_dbfs] 2.3226 0.001] [dict get $result tone_hz]
} -result {1 1000000.0}

test sign-does-not-matter {an inverted stream has the same tone} -body {
    set stream [tones $count {31 0.3 0.0}]
    set inverted [lmap value $stream {expr {-$value}}]
    expr {[dict get [spectrum::measure $stream $fs $low $high $tone31] tone_dbfs]
        == [dict get [spectrum::measure $inverted $fs $low $high $tone31] tone_dbfs]}
} -result 1

# Reading the tone at the input's bin, with the larger line on either side
test input-weaker {a weaker input is read at its own bin, not at the larger line} -body {
    set result [spectrum::measure [tones $count {31 0.5 0.0 33 0.1 0.0}] $fs $low $high $tone33]
    list [dict get $result tone_hz] [near [dict get $result tone_dbfs] -20.0 0.001] \
        [near [dict get $result sndr_db] -13.979 0.001] [dict get $result strongest_hz]
} -result {1031250.0 1 1 968750.0}

test input-stronger {the same with the larger line at the input} -body {
    set result [spectrum::measure [tones $count {31 0.1 0.0 33 0.5 0.0}] $fs $low $high $tone33]
    list [dict get $result tone_hz] [near [dict get $result tone_dbfs] -6.0206 0.001] \
        [near [dict get $result sndr_db] 13.979 0.001] [dict get $result strongest_hz]
} -result {1031250.0 1 1 1031250.0}

test input-below-limit-cycle {a square at fs/8 does not stand in for a weaker input} -body {
    set stream {}
    set n 0
    foreach value [tones $count {33 0.05 0.4}] {
        lappend stream [expr {$value + (($n % 8) < 4 ? 0.9 : -0.9)}]
        incr n
    }
    set result [spectrum::measure $stream $fs $low $high $tone33]
    list [near [dict get $result tone_dbfs] -26.0206 0.001] [dict get $result strongest_hz] \
        [expr {[dict get $result sndr_db] < -20}]
} -result {1 1000000.0 1}

# Noise and distortion inside and outside the band
test sndr-forty-db {a component 40 dB down inside the band} -body {
    set result [spectrum::measure [tones $count {33 0.5 0.0 32 0.005 0.7}] $fs $low $high $tone33]
    near [dict get $result sndr_db] 40.0 0.001
} -result 1

test out-of-band-ignored {a large tone outside the band leaves SNDR alone} -body {
    set result [spectrum::measure [tones $count {33 0.5 0.0 32 0.005 0.7 100 0.9 0.0}] $fs $low $high $tone33]
    list [near [dict get $result sndr_db] 40.0 0.001] [near [dict get $result tone_dbfs] -6.0206 0.001]
} -result {1 1}

# Bad input must fail
test empty-stream {an empty stream is refused} -body {
    spectrum::measure {} $fs $low $high $tone33
} -returnCodes error -match glob -result "*at least 16*"

test garbled-sample {a sample that is not a number is refused} -body {
    set stream [tones $count {33 0.5 0.0}]
    lset stream 17 x1
    spectrum::measure $stream $fs $low $high $tone33
} -returnCodes error -match glob -result "*not a number*"

test nan-sample {a NaN sample is refused} -body {
    set stream [tones $count {33 0.5 0.0}]
    lset stream 3 NaN
    spectrum::measure $stream $fs $low $high $tone33
} -returnCodes error -match glob -result "*not a number*"

test band-above-nyquist {a band past fs/2 is refused} -body {
    spectrum::measure [tones $count {33 0.5 0.0}] $fs 3.9e6 4.1e6 $tone33
} -returnCodes error -match glob -result "*within 0 to fs/2*"

test band-too-narrow {a band with fewer than two bins is refused} -body {
    spectrum::measure [tones $count {33 0.5 0.0}] $fs 1.0e6 1.01e6 $tone33
} -returnCodes error -match glob -result "*at least 2 are needed*"

test zero-fs {fs of zero is refused} -body {
    spectrum::measure [tones $count {33 0.5 0.0}] 0 $low $high $tone33
} -returnCodes error -match glob -result "*fs must be positive*"

test missing-input-frequency {a call without the input's frequency is refused} -body {
    spectrum::measure [tones $count {33 0.5 0.0}] $fs $low $high
} -returnCodes error -match glob -result "*wrong # args*"

test garbled-input-frequency {an input frequency that is not a number is refused} -body {
    spectrum::measure [tones $count {33 0.5 0.0}] $fs $low $high 1.03125e6x
} -returnCodes error -match glob -result "*input frequency is not a number*"

test input-outside-band {an input outside the band is refused} -body {
    spectrum::measure [tones $count {33 0.5 0.0}] $fs $low $high 2e6
} -returnCodes error -match glob -result "*outside the band*"

test input-off-bin {an input between bins of a coherent record is refused} -body {
    spectrum::measure [tones $count {33 0.5 0.0}] $fs $low $high 1.0054e6
} -returnCodes error -match glob -result "*not on a bin*"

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

# Reading a signal before each rising edge
test at-edges-ramp {a ramp is read the lead before each edge, in order} -body {
    lassign [waveforms {1 0 1}] times clock bits
    set values [spectrum::at_edges $times $clock $times 0.6 2e-9]
    lmap value $values {format %.1f [expr {$value * 1e9}]}
} -result {43.0 143.0 243.0 343.0}

test at-edges-lead-matters {a lead of 10 ns reads 8 ns earlier than one of 2 ns, not later} -body {
    lassign [waveforms {1 0}] times clock bits
    set near [lindex [spectrum::at_edges $times $clock $times 0.6 2e-9] 1]
    set far [lindex [spectrum::at_edges $times $clock $times 0.6 10e-9] 1]
    format %.1f [expr {($near - $far) * 1e9}]
} -result 8.0

test at-edges-garbled {a garbled signal level is refused} -body {
    lassign [waveforms {1 0 1}] times clock bits
    lset times 7 zz
    spectrum::at_edges $times $clock [lrepeat [llength $times] 0.0] 0.6 1e-9
} -returnCodes error -match glob -result "*not a number*"

test at-edges-short-lists {a signal shorter than its times is refused} -body {
    lassign [waveforms {1 0 1}] times clock bits
    spectrum::at_edges $times $clock [lrange $bits 1 end] 0.6 1e-9
} -returnCodes error -match glob -result "*one length*"

# Reading wrdata files
test wrdata-three-signals {three signals come back in their columns} -body {
    set path [makeFile "0 1 0 2 0 3\n1e-9 4 1e-9 5 1e-9 6" three.txt]
    spectrum::wrdata $path 3
} -result {{0 1e-9} {1 4} {2 5} {3 6}}

test wrdata-wrong-columns {a line with the columns of two signals is refused when three are read} -body {
    set path [makeFile "0 1 0 2 0 3\n1e-9 4 1e-9 5" short.txt]
    spectrum::wrdata $path 3
} -returnCodes error -match glob -result "*unreadable line*"

test wrdata-missing {a missing file is refused} -body {
    spectrum::wrdata /nonexistent/loop_states.txt 4
} -returnCodes error -match glob -result "*is missing*"

# Windowed FFT of long records
# Bins are 488.28 Hz apart at 16384 samples, so 1.0054 MHz sits 0.06 bin off
# the centre of bin 2059 and 1.0056152 MHz exactly half a bin off it.
set long 16384
set windows {hann blackman-harris}

# Build a sum of sines at any frequency: {hertz amplitude phase} ...
proc sines {count components} {
    global pi fs
    set stream {}
    for {set n 0} {$n < $count} {incr n} {
        set value 0.0
        foreach {hertz amplitude phase} $components {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $hertz * $n / $fs + $phase)}]
        }
        lappend stream $value
    }
    return $stream
}

set near_centre [sines $long {1.0054e6 0.5 0.3}]
set half_bin [sines $long {1.005615234375e6 0.5 1.2}]
set quarter_scale [sines $long {1.0054e6 0.25 0.3}]
set two_tones [sines $long {1.0054e6 0.5 0.3 0.9713e6 0.005 2.1}]

# The transform against a plain DFT, for even and odd counts of radix-2 passes
test fft-matches-dft {the FFT matches a plain DFT at 1 to 64 points} -body {
    set worst 0.0
    foreach size {1 2 4 8 16 32 64} {
        set real {}
        set imaginary {}
        for {set n 0} {$n < $size} {incr n} {
            lappend real [expr {sin(1.7 * $n + 0.2)}]
            lappend imaginary [expr {cos(0.3 * $n * $n)}]
        }
        lassign [spectrum::plan $size] order stages last
        lassign [spectrum::fft [lmap index $order {lindex $real $index}] \
            [lmap index $order {lindex $imaginary $index}] $stages $last] fast_real fast_imaginary
        for {set k 0} {$k < $size} {incr k} {
            set sum_real 0.0
            set sum_imaginary 0.0
            for {set n 0} {$n < $size} {incr n} {
                set angle [expr {-2.0 * $pi * $k * $n / $size}]
                set x [lindex $real $n]
                set y [lindex $imaginary $n]
                set sum_real [expr {$sum_real + $x * cos($angle) - $y * sin($angle)}]
                set sum_imaginary [expr {$sum_imaginary + $x * sin($angle) + $y * cos($angle)}]
            }
            set worst [expr {max($worst, abs($sum_real - [lindex $fast_real $k]),
                abs($sum_imaginary - [lindex $fast_imaginary $k]))}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

# Known amplitudes off the bin centre
foreach window $windows {
    test windowed-near-centre-$window "0.5 at 1.0054 MHz reads -6.02 dBFS ($window)" -body {
        set result [spectrum::windowed $near_centre $fs $low $high 1.0054e6 -window $window]
        list [near [dict get $result tone_dbfs] -6.0206 0.1] [dict get $result tone_hz] [dict get $result bins]
    } -result {1 1005371.09375 205}

    test windowed-half-bin-$window "a tone half a bin off the centre reads -6.02 dBFS ($window)" -body {
        set result [spectrum::windowed $half_bin $fs $low $high 1.005615234375e6 -window $window]
        near [dict get $result tone_dbfs] -6.0206 0.1
    } -result 1

    test windowed-half-scale-$window "halving the amplitude costs 6.02 dB, not 3 or 12 ($window)" -body {
        set full [dict get [spectrum::windowed $near_centre $fs $low $high 1.0054e6 -window $window] tone_dbfs]
        set half [dict get [spectrum::windowed $quarter_scale $fs $low $high 1.0054e6 -window $window] tone_dbfs]
        list [near [expr {$full - $half}] 6.0206 0.01] [near $half -12.0412 0.1]
    } -result {1 1}
}

test windowed-narrow-exclusion {a half-bin tone counted on its peak bin alone reads 3.2 dB low} -body {
    set result [spectrum::windowed $half_bin $fs $low $high 1.005615234375e6 -window hann -tone_bins 0]
    near [dict get $result tone_dbfs] [expr {-6.0206 - 3.18}] 0.05
} -result 1

test windowed-band-edge {a tone near the band edge keeps the power it spreads outside the band} -body {
    set result [spectrum::windowed [sines $long {0.9502e6 0.5 0.0}] $fs $low $high 0.9502e6]
    near [dict get $result tone_dbfs] -6.0206 0.1
} -result 1

test windowed-square-at-fs-over-8 {a period-8 one-bit square reads 2.32 dBFS at 1 MHz} -body {
    set stream {}
    for {set n 0} {$n < $long} {incr n} {
        lappend stream [expr {($n % 8) < 4 ? 1 : -1}]
    }
    set result [spectrum::windowed $stream $fs $low $high 1e6 -window blackman-harris]
    list [near [dict get $result tone_dbfs] 2.3226 0.01] [dict get $result tone_hz]
} -result {1 1000000.0}

test windowed-agrees-with-measure {a coherent tone reads the same as the rectangular DFT} -body {
    set stream [tones 1024 {129 0.5 0.3 125 0.02 0.0}]
    set rectangular [spectrum::measure $stream $fs $low $high 1007812.5]
    set windowed [spectrum::windowed $stream $fs $low $high 1007812.5 -tone_bins 1]
    list [near [dict get $windowed tone_dbfs] [dict get $rectangular tone_dbfs] 0.001] \
        [near [dict get $windowed sndr_db] [dict get $rectangular sndr_db] 0.001] \
        [expr {[dict get $windowed tone_hz] == [dict get $rectangular tone_hz]}]
} -result {1 1 1}

# Known SNDR, tone over noise
foreach {window tolerance} {hann 0.05 blackman-harris 0.01} {
    test windowed-sndr-forty-db-$window "a second tone 40 dB down reads SNDR +40 dB ($window)" -body {
        set result [spectrum::windowed $two_tones $fs $low $high 1.0054e6 -window $window]
        list [near [dict get $result sndr_db] 40.0 $tolerance] [near [dict get $result tone_dbfs] -6.0206 0.1]
    } -result {1 1}
}

test windowed-sign-does-not-matter {a negated stream reads the same tone and SNDR} -body {
    set negated [lmap value $two_tones {expr {-$value}}]
    set result [spectrum::windowed $two_tones $fs $low $high 1.0054e6]
    set inverted [spectrum::windowed $negated $fs $low $high 1.0054e6]
    list [near [dict get $inverted tone_dbfs] [dict get $result tone_dbfs] 1e-9] \
        [near [dict get $inverted sndr_db] [dict get $result sndr_db] 1e-9]
} -result {1 1}

test windowed-out-of-band-ignored {a large tone outside the band leaves SNDR alone} -body {
    set stream [sines $long {1.0054e6 0.5 0.3 0.9713e6 0.005 2.1 2.5e6 0.9 0.0}]
    set result [spectrum::windowed $stream $fs $low $high 1.0054e6 -window blackman-harris]
    near [dict get $result sndr_db] 40.0 0.01
} -result 1

# Reading the tone at the input's bin, with the larger line on either side
test windowed-input-weaker {a weaker input is read at its own bin, not at the larger line} -body {
    set result [spectrum::windowed [sines $long {0.98e6 0.5 0.0 1.02e6 0.1 0.4}] $fs $low $high 1.02e6]
    list [near [dict get $result tone_hz] 1.02e6 245] [near [dict get $result tone_dbfs] -20.0 0.1] \
        [near [dict get $result sndr_db] -13.979 0.01] [near [dict get $result strongest_hz] 0.98e6 245]
} -result {1 1 1 1}

test windowed-input-stronger {the same with the larger line at the input} -body {
    set result [spectrum::windowed [sines $long {0.98e6 0.1 0.0 1.02e6 0.5 0.4}] $fs $low $high 1.02e6]
    list [near [dict get $result tone_hz] 1.02e6 245] [near [dict get $result tone_dbfs] -6.0206 0.1] \
        [near [dict get $result sndr_db] 13.979 0.01] [near [dict get $result strongest_hz] 1.02e6 245]
} -result {1 1 1 1}

test windowed-input-below-limit-cycle {a square at fs/8 does not stand in for a weaker input} -body {
    set stream {}
    set n 0
    foreach value [sines $long {1.0054e6 0.05 0.3}] {
        lappend stream [expr {$value + (($n % 8) < 4 ? 0.9 : -0.9)}]
        incr n
    }
    set result [spectrum::windowed $stream $fs $low $high 1.0054e6 -window blackman-harris]
    list [near [dict get $result tone_dbfs] -26.0206 0.1] [dict get $result strongest_hz] \
        [expr {[dict get $result sndr_db] < -20}]
} -result {1 1000000.0 1}

# Bad input must fail
test windowed-empty-stream {an empty stream is refused} -body {
    spectrum::windowed {} $fs $low $high 1.0054e6
} -returnCodes error -match glob -result "*at least 16*"

test windowed-garbled-sample {a sample that is not a number is refused} -body {
    set stream $near_centre
    lset stream 17 x1
    spectrum::windowed $stream $fs $low $high 1.0054e6
} -returnCodes error -match glob -result "*a sample is not a number: 'x1'"

test windowed-nan-sample {a NaN sample is refused} -body {
    set stream $near_centre
    lset stream 3 NaN
    spectrum::windowed $stream $fs $low $high 1.0054e6
} -returnCodes error -match glob -result "*a sample is not a number: 'NaN'"

test windowed-infinite-sample {an infinite sample is refused} -body {
    set stream $near_centre
    lset stream 100 -Inf
    spectrum::windowed $stream $fs $low $high 1.0054e6
} -returnCodes error -match glob -result "*a sample is not a number: '-Inf'"

test windowed-not-power-of-2 {a record of 12000 samples is refused} -body {
    spectrum::windowed [lrange $near_centre 0 11999] $fs $low $high 1.0054e6
} -returnCodes error -match glob -result "*12000 samples, the FFT needs a power of 2"

test windowed-one-sample-short {a record one sample short of 16384 is refused} -body {
    spectrum::windowed [lrange $near_centre 1 end] $fs $low $high 1.0054e6
} -returnCodes error -match glob -result "*power of 2"

test windowed-garbled-fs {an fs that is not a number is refused} -body {
    spectrum::windowed $near_centre 8e6x $low $high 1.0054e6
} -returnCodes error -match glob -result "*fs is not a number*"

test windowed-zero-fs {fs of zero is refused} -body {
    spectrum::windowed $near_centre 0 $low $high 1.0054e6
} -returnCodes error -match glob -result "*fs must be positive*"

test windowed-band-above-nyquist {a band past fs/2 is refused} -body {
    spectrum::windowed $near_centre $fs 3.9e6 4.1e6 1.0054e6
} -returnCodes error -match glob -result "*within 0 to fs/2*"

test windowed-band-below-zero {a band below 0 Hz is refused} -body {
    spectrum::windowed $near_centre $fs -0.05e6 0.05e6 1.0054e6
} -returnCodes error -match glob -result "*within 0 to fs/2*"

test windowed-band-reversed {a band given upper edge first is refused} -body {
    spectrum::windowed $near_centre $fs $high $low 1.0054e6
} -returnCodes error -match glob -result "*within 0 to fs/2*"

test windowed-band-too-narrow {a band with fewer bins than the tone needs is refused} -body {
    spectrum::windowed $near_centre $fs 1.0e6 1.004e6 1.0054e6
} -returnCodes error -match glob -result "*the band holds 9 bins, at least 10 are needed*"

test windowed-short-record {a band of 100 kHz at 256 samples is refused} -body {
    spectrum::windowed [tones $count {33 0.5 0.3}] $fs $low $high 1.0054e6
} -returnCodes error -match glob -result "*the band holds 3 bins, at least 10 are needed*"

test windowed-unknown-window {an unknown window is refused} -body {
    spectrum::windowed $near_centre $fs $low $high 1.0054e6 -window kaiser
} -returnCodes error -match glob -result "*window 'kaiser' is not one of*"

test windowed-negative-tone-bins {a negative tone width is refused} -body {
    spectrum::windowed $near_centre $fs $low $high 1.0054e6 -tone_bins -1
} -returnCodes error -match glob -result "*tone_bins must be a whole number*"

test windowed-fractional-tone-bins {a fractional tone width is refused} -body {
    spectrum::windowed $near_centre $fs $low $high 1.0054e6 -tone_bins 2.5
} -returnCodes error -match glob -result "*tone_bins must be a whole number*"

test windowed-option-without-value {an option without its value is refused} -body {
    spectrum::windowed $near_centre $fs $low $high 1.0054e6 -window
} -returnCodes error -match glob -result "*-window has no value*"

test windowed-unknown-option {an unknown option is refused} -body {
    spectrum::windowed $near_centre $fs $low $high 1.0054e6 -overlap 0.5
} -returnCodes error -match glob -result "*unknown option '-overlap'*"

test windowed-missing-input-frequency {a call without the input's frequency is refused} -body {
    spectrum::windowed $near_centre $fs $low $high
} -returnCodes error -match glob -result "*wrong # args*"

test windowed-garbled-input-frequency {an input frequency that is not a number is refused} -body {
    spectrum::windowed $near_centre $fs $low $high 1.0054e6x
} -returnCodes error -match glob -result "*input frequency is not a number*"

test windowed-input-outside-band {an input outside the band is refused} -body {
    spectrum::windowed $near_centre $fs $low $high 0.9e6
} -returnCodes error -match glob -result "*outside the band*"

test windowed-silent-band {a record with nothing in the band is refused} -body {
    spectrum::windowed [lrepeat $long 0.0] $fs $low $high 1.0054e6
} -returnCodes error -match glob -result "*holds no signal*"

# Report the tally in the plain form
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

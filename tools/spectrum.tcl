# Bitstream spectrum measurement

namespace eval spectrum {
    namespace export measure sample
}

# Check that a value is a finite number
proc spectrum::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "spectrum: $what is not a number: '$value'"
    }
    return $value
}

# Tone and in-band SNDR of a coherently sampled stream.
# The stream is taken as full scale at 1, so a one-bit stream of +1 and -1
# gives dBFS directly. The window is rectangular, so the tone must sit on a
# bin (a whole number of cycles in the record) to avoid leakage.
proc spectrum::measure {stream fs low high} {
    set count [llength $stream]
    if {$count < 16} {
        error "spectrum: the stream has $count samples, at least 16 are needed"
    }
    foreach value $stream {
        number $value "a sample"
    }
    foreach {value what} [list $fs "fs" $low "the band's lower edge" $high "the band's upper edge"] {
        number $value $what
    }
    if {$fs <= 0} {
        error "spectrum: fs must be positive"
    }
    if {$low < 0 || $high <= $low || $high > $fs / 2.0} {
        error "spectrum: the band $low to $high Hz must lie within 0 to fs/2"
    }

    # List the bins inside the band, DC and Nyquist aside
    set resolution [expr {double($fs) / $count}]
    set bins {}
    for {set bin [expr {int(ceil($low / $resolution))}]} {$bin * $resolution <= $high} {incr bin} {
        if {$bin > 0 && 2 * $bin < $count} {
            lappend bins $bin
        }
    }
    if {[llength $bins] < 2} {
        error "spectrum: the band holds [llength $bins] bins, at least 2 are needed (use a longer record)"
    }

    # Transform the in-band bins only
    set pi [expr {acos(-1)}]
    set powers {}
    foreach bin $bins {
        set real 0.0
        set imaginary 0.0
        set step [expr {2.0 * $pi * $bin / $count}]
        for {set n 0} {$n < $count} {incr n} {
            set value [lindex $stream $n]
            set real [expr {$real + $value * cos($step * $n)}]
            set imaginary [expr {$imaginary - $value * sin($step * $n)}]
        }
        set amplitude [expr {2.0 * hypot($real, $imaginary) / $count}]
        lappend powers [expr {$amplitude * $amplitude / 2.0}]
    }

    # Take the strongest bin as the tone and the rest as noise and distortion
    set tone_index 0
    for {set index 1} {$index < [llength $powers]} {incr index} {
        if {[lindex $powers $index] > [lindex $powers $tone_index]} {
            set tone_index $index
        }
    }
    set tone [lindex $powers $tone_index]
    set noise 0.0
    for {set index 0} {$index < [llength $powers]} {incr index} {
        if {$index != $tone_index} {
            set noise [expr {$noise + [lindex $powers $index]}]
        }
    }
    if {$tone <= 0} {
        error "spectrum: the band holds no signal"
    }
    set floor 1e-30
    return [dict create \
        tone_dbfs [expr {10.0 * log10(2.0 * $tone)}] \
        tone_hz   [expr {[lindex $bins $tone_index] * $resolution}] \
        sndr_db   [expr {10.0 * log10($tone / max($noise, $floor))}] \
        bins      [llength $bins]]
}

# Read a stream off simulated waveforms, one value per rising clock edge.
# Each bit is taken half a period after its edge, where the retimed output has
# settled and is still far from the next edge.
proc spectrum::sample {times clock bits threshold} {
    set count [llength $times]
    if {$count < 3 || [llength $clock] != $count || [llength $bits] != $count} {
        error "spectrum: times, clock and bits must be lists of one length (3 or more)"
    }
    number $threshold "the threshold"
    set previous_time -inf
    foreach time $times level $clock bit $bits {
        number $time "a time"
        number $level "a clock level"
        number $bit "a bit level"
        if {$time < $previous_time} {
            error "spectrum: the times go backwards at $time"
        }
        set previous_time $time
    }

    # Find the rising edges by linear interpolation
    set edges {}
    for {set index 1} {$index < $count} {incr index} {
        set before [lindex $clock [expr {$index - 1}]]
        set after [lindex $clock $index]
        if {$before < $threshold && $after >= $threshold} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            lappend edges [expr {$t0 + ($t1 - $t0) * ($threshold - $before) / ($after - $before)}]
        }
    }
    if {[llength $edges] < 2} {
        error "spectrum: the clock has fewer than two rising edges"
    }

    # Sample half a period after each edge that has a successor
    set stream {}
    set index 0
    for {set edge 0} {$edge < [llength $edges] - 1} {incr edge} {
        set when [expr {([lindex $edges $edge] + [lindex $edges [expr {$edge + 1}]]) / 2.0}]
        while {$index < $count - 1 && [lindex $times [expr {$index + 1}]] < $when} {
            incr index
        }
        lappend stream [expr {[lindex $bits $index] >= $threshold ? 1 : -1}]
    }
    return $stream
}

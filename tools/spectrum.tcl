# Bitstream spectrum measurement

namespace eval spectrum {
    namespace export measure sample windowed

    # Define the windows as cosine series and their default tone widths
    variable windows {
        hann            {0.5 0.5}
        blackman-harris {0.35875 0.48829 0.14128 0.01168}
    }
    variable default_tone_bins {
        hann            4
        blackman-harris 4
    }
}

# Check that a value is a finite number
proc spectrum::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "spectrum: $what is not a number: '$value'"
    }
    return $value
}

# Bins of a record inside a band, DC and Nyquist aside
proc spectrum::band {fs low high count} {
    foreach {value what} [list $fs "fs" $low "the band's lower edge" $high "the band's upper edge"] {
        number $value $what
    }
    if {$fs <= 0} {
        error "spectrum: fs must be positive"
    }
    if {$low < 0 || $high <= $low || $high > $fs / 2.0} {
        error "spectrum: the band $low to $high Hz must lie within 0 to fs/2"
    }
    set resolution [expr {double($fs) / $count}]
    set bins {}
    for {set bin [expr {int(ceil($low / $resolution))}]} {$bin * $resolution <= $high} {incr bin} {
        if {$bin > 0 && 2 * $bin < $count} {
            lappend bins $bin
        }
    }
    return $bins
}

# Bin of the input's own frequency, which must lie in the band
proc spectrum::input_bin {tone_hz fs bins count} {
    number $tone_hz "the input frequency"
    set position [expr {$tone_hz * $count / double($fs)}]
    set bin [expr {int(round($position))}]
    if {$bin ni $bins} {
        error "spectrum: the input at $tone_hz Hz lies outside the band"
    }
    list $bin [expr {$position - $bin}]
}

# Strongest bin among those listed, for reporting only
proc spectrum::strongest {bins powers first} {
    set peak [lindex $bins 0]
    foreach bin $bins {
        if {[lindex $powers $bin-$first] > [lindex $powers $peak-$first]} {
            set peak $bin
        }
    }
    return $peak
}

# Tone and in-band SNDR of a coherently sampled stream.
# The stream is taken as full scale at 1, so a one-bit stream of +1 and -1
# gives dBFS directly. The tone is read at the bin of the input's frequency,
# never at the strongest bin, because a loop in a limit cycle near fs/8 has
# its strongest line away from the input. The window is rectangular, so the
# input must sit on a bin (a whole number of cycles in the record).
proc spectrum::measure {stream fs low high tone_hz} {
    set count [llength $stream]
    if {$count < 16} {
        error "spectrum: the stream has $count samples, at least 16 are needed"
    }
    foreach value $stream {
        number $value "a sample"
    }
    set bins [band $fs $low $high $count]
    set resolution [expr {double($fs) / $count}]
    if {[llength $bins] < 2} {
        error "spectrum: the band holds [llength $bins] bins, at least 2 are needed (use a longer record)"
    }
    lassign [input_bin $tone_hz $fs $bins $count] input_bin offset
    if {abs($offset) > 1e-3} {
        error "spectrum: the input at $tone_hz Hz is not on a bin of a $count-sample record"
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

    # Take the input's bin as the tone and the rest as noise and distortion
    set tone_index [lsearch -exact $bins $input_bin]
    set tone [lindex $powers $tone_index]
    set noise 0.0
    for {set index 0} {$index < [llength $powers]} {incr index} {
        if {$index != $tone_index} {
            set noise [expr {$noise + [lindex $powers $index]}]
        }
    }
    if {$tone + $noise <= 0} {
        error "spectrum: the band holds no signal"
    }
    set floor 1e-30
    set strongest [strongest $bins $powers [lindex $bins 0]]
    return [dict create \
        tone_dbfs      [expr {10.0 * log10(max(2.0 * $tone, $floor))}] \
        tone_hz        [expr {$input_bin * $resolution}] \
        sndr_db        [expr {10.0 * log10(max($tone, $floor) / max($noise, $floor))}] \
        strongest_hz   [expr {$strongest * $resolution}] \
        bins           [llength $bins]]
}

# Read signals that ngspice's wrdata wrote, each with its time column.
# Returns the times and one list for each signal.
proc spectrum::wrdata {path {signals 2}} {
    if {![file exists $path]} {
        error "spectrum: $path is missing"
    }
    set columns [expr {2 * $signals}]
    set times {}
    set values [lrepeat $signals {}]
    set handle [open $path]
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != $columns} {
            close $handle
            error "spectrum: unreadable line in $path: $line"
        }
        lappend times [lindex $line 0]
        for {set signal 0} {$signal < $signals} {incr signal} {
            lset values $signal end+1 [lindex $line [expr {2 * $signal + 1}]]
        }
    }
    close $handle
    list $times {*}$values
}

# Rising edges of a clock, found by linear interpolation
proc spectrum::rising_edges {times clock threshold} {
    set count [llength $times]
    number $threshold "the threshold"
    set previous_time -inf
    foreach time $times level $clock {
        number $time "a time"
        number $level "a clock level"
        if {$time < $previous_time} {
            error "spectrum: the times go backwards at $time"
        }
        set previous_time $time
    }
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
    return $edges
}

# Read a stream off simulated waveforms, one value per rising clock edge.
# Each bit is taken half a period after its edge, where the retimed output has
# settled and is still far from the next edge.
proc spectrum::sample {times clock bits threshold} {
    set count [llength $times]
    if {$count < 3 || [llength $clock] != $count || [llength $bits] != $count} {
        error "spectrum: times, clock and bits must be lists of one length (3 or more)"
    }
    foreach bit $bits {
        number $bit "a bit level"
    }
    set edges [rising_edges $times $clock $threshold]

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

# Value of a signal a lead time before each rising clock edge, interpolated
# linearly. The lead keeps the reading clear of what the edge itself kicks.
proc spectrum::at_edges {times clock signal threshold lead} {
    set count [llength $times]
    if {$count < 3 || [llength $clock] != $count || [llength $signal] != $count} {
        error "spectrum: times, clock and signal must be lists of one length (3 or more)"
    }
    number $lead "the lead"
    foreach value $signal {
        number $value "a signal level"
    }
    set values {}
    set index 0
    foreach edge [rising_edges $times $clock $threshold] {
        set when [expr {$edge - $lead}]
        if {$when < [lindex $times 0]} {
            error "spectrum: the edge at $edge s comes less than the lead after the first time"
        }
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $when} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $signal $index]
        set v1 [lindex $signal [expr {$index + 1}]]
        lappend values [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0) : $v0}]
    }
    return $values
}

# Periodic window of a given length, with its sum of squares
proc spectrum::window {name count} {
    variable windows
    variable cache
    if {[info exists cache(window,$name,$count)]} {
        return $cache(window,$name,$count)
    }
    set coefficients [dict get $windows $name]
    set step [expr {2.0 * acos(-1) / $count}]

    # Sum the series over the first half and mirror it
    set indices {}
    for {set n 0} {2 * $n <= $count} {incr n} {
        lappend indices $n
    }
    set weights [lrepeat [llength $indices] 0.0]
    set order 0
    foreach coefficient $coefficients {
        set term [expr {$order % 2 ? -$coefficient : $coefficient}]
        set weights [lmap weight $weights n $indices {
            expr {$weight + $term * cos($order * $step * $n)}
        }]
        incr order
    }
    lappend weights {*}[lreverse [lrange $weights 1 end-1]]

    set squares 0.0
    foreach weight $weights {
        set squares [expr {$squares + $weight * $weight}]
    }
    set cache(window,$name,$count) [list $weights $squares]
}

# Bit-reversed order and twiddles of a complex transform
proc spectrum::plan {size} {
    variable cache
    if {[info exists cache(plan,$size)]} {
        return $cache(plan,$size)
    }
    set order {0}
    set passes 0
    for {set length 1} {$length < $size} {incr length $length} {
        set order [concat [lmap index $order {expr {2 * $index}}] \
            [lmap index $order {expr {2 * $index + 1}}]]
        incr passes
    }

    # Store the twiddles of the radix-4 passes after the first
    set pi [expr {acos(-1)}]
    set stages {}
    for {set quarter 4} {4 * $quarter <= $size} {set quarter [expr {4 * $quarter}]} {
        set twiddles {}
        for {set k 0} {$k < $quarter} {incr k} {
            set angle [expr {-2.0 * $pi * $k / (4 * $quarter)}]
            lappend twiddles [expr {cos($angle)}] [expr {sin($angle)}] \
                [expr {cos(2 * $angle)}] [expr {sin(2 * $angle)}] \
                [expr {cos(3 * $angle)}] [expr {sin(3 * $angle)}]
        }
        lappend stages $quarter $twiddles
    }

    # Finish with one radix-2 pass when the number of passes is odd
    set last {}
    if {$passes % 2} {
        for {set k 0} {$k < $size / 2} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            lappend last [expr {cos($angle)}] [expr {sin($angle)}]
        }
    }
    set cache(plan,$size) [list $order $stages $last]
}

# Radix-2 decimation in time over flat lists of real and imaginary parts given
# in bit-reversed order. Pairs of radix-2 passes run as one radix-4 pass, which
# halves the list traffic, so a radix-2 pass is left only for an odd count.
proc spectrum::fft {real imaginary stages last} {
    set size [llength $real]

    # Combine sets of four without twiddles
    if {$size >= 4} {
        set new_real {}
        set new_imaginary {}
        foreach {ar br cr dr} $real {ai bi ci di} $imaginary {
            set t0r [expr {$ar + $br}]
            set t0i [expr {$ai + $bi}]
            set t1r [expr {$ar - $br}]
            set t1i [expr {$ai - $bi}]
            set t2r [expr {$cr + $dr}]
            set t2i [expr {$ci + $di}]
            set t3r [expr {$cr - $dr}]
            set t3i [expr {$ci - $di}]
            lappend new_real [expr {$t0r + $t2r}] [expr {$t1r + $t3i}] \
                [expr {$t0r - $t2r}] [expr {$t1r - $t3i}]
            lappend new_imaginary [expr {$t0i + $t2i}] [expr {$t1i - $t3r}] \
                [expr {$t0i - $t2i}] [expr {$t1i + $t3r}]
        }
        set real $new_real
        set imaginary $new_imaginary
    }

    # Run the radix-4 passes
    foreach {quarter twiddles} $stages {
        set new_real {}
        set new_imaginary {}
        set span [expr {4 * $quarter}]
        for {set start 0} {$start < $size} {incr start $span} {
            set b [expr {$start + $quarter}]
            set c [expr {$b + $quarter}]
            set d [expr {$c + $quarter}]
            set end [expr {$d + $quarter - 1}]
            set real0 {}; set imaginary0 {}
            set real1 {}; set imaginary1 {}
            set real2 {}; set imaginary2 {}
            set real3 {}; set imaginary3 {}

            # Take block b as the samples of residue 2 modulo 4 and block c as
            # those of residue 1, because the input order is bit-reversed
            foreach {w1r w1i w2r w2i w3r w3i} $twiddles \
                ar [lrange $real $start $b-1] ai [lrange $imaginary $start $b-1] \
                br [lrange $real $b $c-1] bi [lrange $imaginary $b $c-1] \
                cr [lrange $real $c $d-1] ci [lrange $imaginary $c $d-1] \
                dr [lrange $real $d $end] di [lrange $imaginary $d $end] {
                set y1r [expr {$w1r * $cr - $w1i * $ci}]
                set y1i [expr {$w1r * $ci + $w1i * $cr}]
                set y2r [expr {$w2r * $br - $w2i * $bi}]
                set y2i [expr {$w2r * $bi + $w2i * $br}]
                set y3r [expr {$w3r * $dr - $w3i * $di}]
                set y3i [expr {$w3r * $di + $w3i * $dr}]
                set t0r [expr {$ar + $y2r}]
                set t0i [expr {$ai + $y2i}]
                set t1r [expr {$ar - $y2r}]
                set t1i [expr {$ai - $y2i}]
                set t2r [expr {$y1r + $y3r}]
                set t2i [expr {$y1i + $y3i}]
                set t3r [expr {$y1r - $y3r}]
                set t3i [expr {$y1i - $y3i}]
                lappend real0 [expr {$t0r + $t2r}]
                lappend imaginary0 [expr {$t0i + $t2i}]
                lappend real1 [expr {$t1r + $t3i}]
                lappend imaginary1 [expr {$t1i - $t3r}]
                lappend real2 [expr {$t0r - $t2r}]
                lappend imaginary2 [expr {$t0i - $t2i}]
                lappend real3 [expr {$t1r - $t3i}]
                lappend imaginary3 [expr {$t1i + $t3r}]
            }
            lappend new_real {*}$real0 {*}$real1 {*}$real2 {*}$real3
            lappend new_imaginary {*}$imaginary0 {*}$imaginary1 {*}$imaginary2 {*}$imaginary3
        }
        set real $new_real
        set imaginary $new_imaginary
    }

    # Join the two halves
    if {[llength $last] > 0} {
        set half [expr {$size / 2}]
        set top_real {}; set top_imaginary {}
        set bottom_real {}; set bottom_imaginary {}
        foreach {wr wi} $last \
            ar [lrange $real 0 $half-1] ai [lrange $imaginary 0 $half-1] \
            br [lrange $real $half end] bi [lrange $imaginary $half end] {
            set yr [expr {$wr * $br - $wi * $bi}]
            set yi [expr {$wr * $bi + $wi * $br}]
            lappend top_real [expr {$ar + $yr}]
            lappend top_imaginary [expr {$ai + $yi}]
            lappend bottom_real [expr {$ar - $yr}]
            lappend bottom_imaginary [expr {$ai - $yi}]
        }
        set real [concat $top_real $bottom_real]
        set imaginary [concat $top_imaginary $bottom_imaginary]
    }
    list $real $imaginary
}

# Tone and in-band SNDR of a long record through a window and an FFT.
# The tone is the bin of the input's frequency together with tone_bins bins
# each side of it, so that a tone off the bin centre keeps the power its
# window spreads.
proc spectrum::windowed {stream fs low high tone_hz args} {
    variable windows
    variable default_tone_bins

    # Read the options
    if {[llength $args] % 2} {
        error "spectrum: the option [lindex $args end] has no value"
    }
    set window hann
    set tone_bins {}
    foreach {option value} $args {
        switch -- $option {
            -window {
                if {![dict exists $windows $value]} {
                    error "spectrum: the window '$value' is not one of [join [dict keys $windows] {, }]"
                }
                set window $value
            }
            -tone_bins {
                if {![string is integer -strict $value] || $value < 0} {
                    error "spectrum: tone_bins must be a whole number of 0 or more: '$value'"
                }
                set tone_bins $value
            }
            default {
                error "spectrum: unknown option '$option', use -window or -tone_bins"
            }
        }
    }
    if {$tone_bins eq ""} {
        set tone_bins [dict get $default_tone_bins $window]
    }

    # Check the record length and the band
    set count [llength $stream]
    if {$count < 16} {
        error "spectrum: the stream has $count samples, at least 16 are needed"
    }
    if {$count & ($count - 1)} {
        error "spectrum: the stream has $count samples, the FFT needs a power of 2"
    }
    set bins [band $fs $low $high $count]
    set resolution [expr {double($fs) / $count}]
    set needed [expr {2 * $tone_bins + 2}]
    if {[llength $bins] < $needed} {
        error "spectrum: the band holds [llength $bins] bins, at least $needed are needed with tone_bins $tone_bins (use a longer record)"
    }
    set peak [lindex [input_bin $tone_hz $fs $bins $count] 0]

    # Window the record and pack even and odd samples as one complex sequence
    # of half the length, in bit-reversed order. Checking every sample first
    # costs about 20 ms a record, so the samples are checked only when the
    # arithmetic fails.
    lassign [window $window $count] weights squares
    set size [expr {$count / 2}]
    lassign [plan $size] order stages last
    if {[catch {
        set evens {}
        set odds {}
        foreach {even odd} $stream {even_weight odd_weight} $weights {
            lappend evens [expr {$even * $even_weight}]
            lappend odds [expr {$odd * $odd_weight}]
        }
        set real {}
        set imaginary {}
        foreach index $order {
            lappend real [lindex $evens $index]
            lappend imaginary [lindex $odds $index]
        }
        lassign [fft $real $imaginary $stages $last] real imaginary
    } message]} {
        foreach value $stream {
            number $value "a sample"
        }
        error "spectrum: the transform failed: $message"
    }

    # Split the packed transform into the bins near the band. Each power is
    # scaled so that a sine of amplitude A sums to A*A/2 over its bins.
    set first [expr {max(1, [lindex $bins 0] - $tone_bins)}]
    set final [expr {min($size - 1, [lindex $bins end] + $tone_bins)}]
    set scale [expr {2.0 / ($count * $squares)}]
    set step [expr {2.0 * acos(-1) / $count}]
    set powers {}
    for {set bin $first} {$bin <= $final} {incr bin} {
        set zr [lindex $real $bin]
        set zi [lindex $imaginary $bin]
        set mr [lindex $real [expr {$size - $bin}]]
        set mi [lindex $imaginary [expr {$size - $bin}]]
        set er [expr {($zr + $mr) / 2.0}]
        set ei [expr {($zi - $mi) / 2.0}]
        set or [expr {($zi + $mi) / 2.0}]
        set oi [expr {($mr - $zr) / 2.0}]
        set c [expr {cos($step * $bin)}]
        set s [expr {-sin($step * $bin)}]
        set xr [expr {$er + $c * $or - $s * $oi}]
        set xi [expr {$ei + $c * $oi + $s * $or}]
        lappend powers [expr {$scale * ($xr * $xr + $xi * $xi)}]
    }

    # Take the input's bin and its neighbours as the tone
    set tone 0.0
    for {set bin [expr {max($first, $peak - $tone_bins)}]} {$bin <= min($final, $peak + $tone_bins)} {incr bin} {
        set tone [expr {$tone + [lindex $powers $bin-$first]}]
    }
    set noise 0.0
    foreach bin $bins {
        if {abs($bin - $peak) > $tone_bins} {
            set noise [expr {$noise + [lindex $powers $bin-$first]}]
        }
    }
    if {!($tone < Inf && $noise < Inf)} {
        foreach value $stream {
            number $value "a sample"
        }
        error "spectrum: the spectrum is not finite"
    }
    if {$tone + $noise <= 0} {
        error "spectrum: the band holds no signal"
    }
    set floor 1e-30
    return [dict create \
        tone_dbfs    [expr {10.0 * log10(max(2.0 * $tone, $floor))}] \
        tone_hz      [expr {$peak * $resolution}] \
        sndr_db      [expr {10.0 * log10(max($tone, $floor) / max($noise, $floor))}] \
        strongest_hz [expr {[strongest $bins $powers $first] * $resolution}] \
        bins         [llength $bins] \
        first_bin    $first \
        powers       $powers]
}

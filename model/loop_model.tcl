# DABIF loop model runs

source [file join [file dirname [info script]] .. tools spectrum.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable binary [file join $root build model obj dabif_model]
    variable fs 8e6
    variable band {0.95e6 1.05e6}
    variable record 16384
    variable tone_bin 2059

    # Twelve input phases a level, 30 degrees apart. One record's SNDR moves by
    # 1 to 2 dB from one phase to the next, so fewer phases leave the mean too
    # loose to judge a figure near its limit.
    variable phases {}
    for {set index 0} {$index < 12} {incr index} {
        lappend phases [expr {$index * acos(-1) / 6.0}]
    }

    # Named seed of the input noise; each record adds its own index
    variable channel_noise_seed 1219

    # Mean SNDR from which a level's tone is judged against its input
    variable tone_judged_db 10.0
}

# Run the compiled model once and return its bits and figures
proc model::run {parameters args} {
    variable binary
    if {![file executable $binary]} {
        error "model: $binary is missing; run make model first"
    }
    set plusargs {}

    # Leave out full scale, which sets the stimulus and is no loop parameter
    dict for {name value} [dict remove [dict merge $parameters [dict create {*}$args]] full_scale] {
        if {$name ne "replay" && ![string is double -strict $value]} {
            error "model: $name is not a number: '$value'"
        }
        lappend plusargs "+$name=$value"
    }
    if {[catch {exec $binary {*}$plusargs 2>@1} output]} {
        error "model: the run failed: $output"
    }
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^bits ([01]*)$} $line -> bits]} {
            dict set result bits [lmap bit [split $bits ""] {expr {$bit ? 1 : -1}}]
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        } elseif {[regexp {^state \d+ (\S+) (\S+) (\S+)$} $line -> x1 x2 s]} {
            dict lappend result trace [list $x1 $x2 $s]
        } elseif {[regexp {^error} $line]} {
            error "model: $line"
        }
    }
    foreach name {bits x1_peak_v x2_peak_v clipped_cycles runaway} {
        if {![dict exists $result $name]} {
            error "model: the run printed no $name"
        }
    }
    if {![regexp -line {^done$} $output]} {
        error "model: the run did not finish"
    }
    return $result
}

# Tone frequency, coherent on the record
proc model::tone_hz {} {
    variable fs
    variable record
    variable tone_bin
    expr {$tone_bin * $fs / $record}
}

# Mean in-band SNDR over the fixed input phases at one level (dBFS).
# A level fails when an integrator reaches its output limit or runs away in
# any phase, or when, in any phase, the tone at the input's bin reads more
# than 1 dB from the level. The tone is judged only at levels whose mean SNDR
# is 10 dB or more, because below that the in-band noise and idle tones next
# to the input move a healthy loop's reading by more than 1 dB (1.4 dB at
# -40 dBFS with the notch 1.56% low at tt), and such a level cannot hold the
# peak. The reason is returned with the SNDR, which is still the mean, and
# each record's own SNDR.
proc model::level_sndr {parameters level args} {
    variable fs
    variable band
    variable record
    variable phases
    variable channel_noise_seed
    variable tone_judged_db
    set full_scale [dict get $parameters full_scale]
    set records {}
    set index 0
    set failure {}
    set tone_errors {}
    foreach phase $phases {
        set result [run $parameters \
            amplitude [expr {$full_scale * pow(10.0, $level / 20.0)}] \
            frequency [tone_hz] phase $phase cycles $record \
            seed [expr {$channel_noise_seed + $index}] {*}$args]
        set spectrum [spectrum::windowed [dict get $result bits] $fs {*}$band [tone_hz]]
        lappend records [dict get $spectrum sndr_db]
        lappend tone_errors [list [expr {[dict get $spectrum tone_dbfs] - $level}] \
            [dict get $spectrum strongest_hz]]
        incr index
        if {$failure ne ""} continue

        # Check the integrators
        if {[dict get $result runaway]} {
            set failure "runaway"
        } elseif {[dict get $result clipped_cycles] > 0} {
            set failure "integrator at its limit on [dict get $result clipped_cycles] cycles"
        }
    }
    set sndr [expr {[tcl::mathop::+ {*}$records] / [llength $records]}]

    # Check the tone of each phase
    if {$failure eq "" && $sndr >= $tone_judged_db} {
        foreach reading $tone_errors {
            lassign $reading tone_error strongest
            if {abs($tone_error) > 1.0} {
                set failure [format "tone %+.2f dB from the input, strongest line at %.4f MHz" \
                    $tone_error [expr {$strongest / 1e6}]]
                break
            }
        }
    }
    dict create sndr $sndr failure $failure records $records
}

# Sweep levels from the lowest up and return the table and the peak as a
# dict. The table holds {level sndr failure} for each level. The peak is taken
# over the levels below the first failed one. Where the lowest level fails,
# the peak is that level's own SNDR, flagged in peak_failure.
proc model::sweep {parameters levels args} {
    set table {}
    set peak {}
    set peak_level {}
    set first_failed {}
    foreach level [lsort -real $levels] {
        set figures [level_sndr $parameters $level {*}$args]
        set sndr [dict get $figures sndr]
        set failure [dict get $figures failure]
        lappend table [list $level $sndr $failure]
        if {$first_failed ne ""} continue
        if {$failure ne ""} {
            set first_failed $level
            if {$peak eq ""} {
                set peak $sndr
                set peak_level $level
            }
            continue
        }
        if {$peak eq "" || $sndr > $peak} {
            set peak $sndr
            set peak_level $level
        }
    }
    set peak_failure [expr {$first_failed ne "" && $peak_level == $first_failed}]
    dict create table $table peak $peak level $peak_level first_failed $first_failed \
        peak_failure $peak_failure
}

# Print a sweep's table, failed levels with their reason
proc model::print_table {prefix sweep} {
    foreach row [dict get $sweep table] {
        lassign $row level sndr failure
        if {$failure eq ""} {
            puts [format "%s %+4d dBFS  %6.2f dB" $prefix $level $sndr]
        } else {
            puts [format "%s %+4d dBFS  %6.2f dB  failed: %s" $prefix $level $sndr $failure]
        }
    }
}

# Ideal loop of the architecture, scaled to a supply.
# The state scale is VDD/8 per normalized unit and the DAC swings VDD, so
# full scale is VDD/2.
proc model::ideal {vdd c0 c1 c2 tau_ns} {
    set period 125e-9
    set w0 [expr {acos(-1) / 4.0}]
    set state [expr {$vdd / 8.0}]
    dict create period $period \
        g_in [expr {$state / ($vdd / 2.0 * $period)}] \
        g_dac [expr {-$state / ($vdd * $period)}] \
        g_21 [expr {-$w0 / $period}] g_12 [expr {$w0 / $period}] \
        inverse_q1 0.0 inverse_q2 0.0 \
        k1 $c1 k2 $c2 k0 [expr {-$c0 * $state}] tau [expr {$tau_ns * 1e-9}] \
        dac_level $vdd offset 0.0 comparator 2.5e-9 excess [expr {$period + 1e-9}] \
        limit 1e9 noise_rms 0.0 full_scale [expr {$vdd / 2.0}]
}

# Solve the loop coefficients for a target and summer time constant
proc model::coefficients {poles tau_ns} {
    variable root
    catch {exec tclsh [file join $root model coefficients.tcl] -poles $poles -tau $tau_ns 2>@1} output
    set result {}
    foreach name {c0 c1 c2} {
        if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
            error "model: the coefficient solve printed no $name: $output"
        }
        lappend result $value
    }
    return $result
}

# Count the edges at which the model's decisions differ from a reference's,
# among those where the reference summer node lies beyond the threshold.
# Closer to zero the comparator's own offset and noise decide, so those
# edges are left out.
proc model::decision_misses {model_bits reference_bits reference_summer threshold} {
    set count [llength $reference_bits]
    if {$count == 0 || [llength $model_bits] != $count || [llength $reference_summer] != $count} {
        error "model: the decisions and the summer levels must be lists of one length, not [llength $model_bits], $count and [llength $reference_summer]"
    }
    set misses 0
    set edges 0
    foreach mine $model_bits theirs $reference_bits level $reference_summer {
        foreach value [list $mine $theirs] {
            if {$value ni {1 -1}} {
                error "model: a decision is not 1 or -1: '$value'"
            }
        }
        if {![string is double -strict $level]} {
            error "model: a summer level is not a number: '$level'"
        }
        if {abs($level) > $threshold} {
            incr edges
            if {$mine != $theirs} {
                incr misses
            }
        }
    }
    dict create misses $misses edges $edges
}

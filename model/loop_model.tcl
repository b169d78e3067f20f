# DABIF loop model runs

source [file join [file dirname [info script]] .. tools spectrum.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable binary [file join $root build model obj dabif_model]
    variable fs 8e6
    variable band {0.95e6 1.05e6}
    variable record 16384
    variable tone_bin 2059
    variable phases {0.0 1.5707963267948966 3.141592653589793 4.71238898038469}

    # Named seed of the input noise; each record adds its own index
    variable channel_noise_seed 1219
}

# Run the compiled model once and return its bits and figures
proc model::run {parameters args} {
    variable binary
    if {![file executable $binary]} {
        error "model: $binary is missing; run make model first"
    }
    set plusargs {}
    dict for {name value} [dict merge $parameters [dict create {*}$args]] {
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
        } elseif {[regexp {^state \d+ (\S+) (\S+)$} $line -> x1 x2]} {
            dict lappend result trace [list $x1 $x2]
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

# Mean in-band SNDR over the fixed input phases at one level (dBFS)
proc model::level_sndr {parameters level args} {
    variable fs
    variable band
    variable record
    variable phases
    variable channel_noise_seed
    set full_scale [dict get $parameters full_scale]
    set sum 0.0
    set index 0
    foreach phase $phases {
        set result [run [dict remove $parameters full_scale] \
            amplitude [expr {$full_scale * pow(10.0, $level / 20.0)}] \
            frequency [tone_hz] phase $phase cycles $record \
            seed [expr {$channel_noise_seed + $index}] {*}$args]
        set spectrum [spectrum::windowed [dict get $result bits] $fs {*}$band]
        set sum [expr {$sum + [dict get $spectrum sndr_db]}]
        incr index
    }
    expr {$sum / [llength $phases]}
}

# Sweep levels and return {level sndr ...} and the peak as a dict
proc model::sweep {parameters levels args} {
    set table {}
    set peak -1e9
    set peak_level {}
    foreach level $levels {
        set sndr [level_sndr $parameters $level {*}$args]
        lappend table $level $sndr
        if {$sndr > $peak} {
            set peak $sndr
            set peak_level $level
        }
    }
    dict create table $table peak $peak level $peak_level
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

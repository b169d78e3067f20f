# DABIF block measurements for the loop model

source [file join [file dirname [info script]] notch_rig.tcl]

namespace eval model_rig {
    variable frequency 1e6
    variable pole_frequency 4.19e6

    # Input and DAC resistors of the first integrator (314.5 and 629 kOhm),
    # both 0.5 um rppd, so their ratio holds at every corner
    variable input_to_dac 0.5

    # Differential output levels of the gain against swing, as in the model
    variable swing_millivolts {25 100 200 300 400 500 600}

    # Half of the 3.1% step of the trim code, in notch frequency
    variable half_step_pct 1.56

    # Summer level beyond which a replayed decision must agree, the
    # comparator's 3-sigma offset budget
    variable decision_threshold 5e-3
}

# Integrator gain and Q from its transfer at w: H = G / (jw + w/Q).
# G is negative for an inverting path, whose phase sits near +90 degrees.
proc model_rig::integrator {real imaginary w} {
    set pi [expr {acos(-1)}]
    set phase [expr {atan2($imaginary, $real)}]
    set sign 1.0
    if {$phase > 0} {
        set sign -1.0
        set phase [expr {$phase - $pi}]
    }
    set inverse_q [expr {tan($phase + $pi / 2.0)}]
    set gain [expr {$sign * hypot($real, $imaginary) * $w * sqrt(1.0 + $inverse_q * $inverse_q)}]
    list $gain $inverse_q
}

# Measure every block that the model takes a parameter from
proc model_rig::measure {bench} {
    variable frequency
    variable pole_frequency
    variable input_to_dac
    variable swing_millivolts
    set pi [expr {acos(-1)}]
    set w [expr {2.0 * $pi * $frequency}]

    # Search the trim code at 27 C and hold it
    set search [notch_rig::search $bench $notch_rig::search_target]
    set code [dict get $search code]

    # Integrators, summer, DAC, output limit and noise at the corner
    set therm ".param code=$code"
    for {set unit 0} {$unit < 15} {incr unit} {
        append therm "\nr_therm$unit [expr {$unit < $code ? "high" : "0"}] therm$unit 1k"
    }
    set deck [notch_rig::write_deck model_blocks.sp model_blocks.sp [list {^\.param code=\d+$} $therm]]
    puts "$bench: integrators, summer and noise at code $code"
    set values [notch_rig::figures [notch_rig::ngspice $deck] {
        h21_re h21_im h12_re h12_im hin_re hin_im
        k1_re k2_re pole1_re pole1_im pole2_re pole2_im onoise_total}]
    set deck [notch_rig::write_deck model_limits.sp model_limits.sp [list {^\.param code=\d+$} $therm]]
    puts "$bench: output limit, DAC levels and direct-path step"
    set values [dict merge $values [notch_rig::figures [notch_rig::ngspice $deck] {limit_v k0_v dac_level_v}]]
    dict with values {}

    # Loaded DC gain of each integrator against its output swing
    set deck [notch_rig::write_deck model_swing.sp model_swing.sp [list {^\.param code=\d+$} $therm]]
    puts "$bench: integrator gain against output swing"
    set names {}
    foreach integrator {1 2} {
        foreach millivolts $swing_millivolts {
            lappend names int${integrator}_gain_${millivolts}mv
        }
    }
    set gains [notch_rig::figures [notch_rig::ngspice $deck] $names]

    # Comparator decision and the retiming flip-flop's clock to output
    set deck [notch_rig::write_deck comparator.sp model_comparator.sp [list {^\.endc$} [join {
        "let ff_delay = -1"
        "meas tran ff_delay trig v(clk) val=$&vhalf td=186n rise=1 targ v(ffq) val=$&vhalf td=186n cross=1"
        "print ff_delay"
        ".endc"} \n]]]
    puts "$bench: comparator deck"
    set delays [notch_rig::figures [notch_rig::ngspice $deck] {decision_ns ff_delay}]
    dict with delays {}
    if {$ff_delay <= 0} {
        error "the comparator deck found no retimed edge"
    }

    # Turn the transfers into loop parameters
    lassign [integrator $h21_re $h21_im $w] g_21 inverse_q1
    lassign [integrator $h12_re $h12_im $w] g_12 inverse_q2
    lassign [integrator $hin_re $hin_im $w] g_in inverse_q1_input

    # An integrator whose phase is far from 90 degrees is not integrating,
    # which an operating point on the bias's zero-current state would give
    foreach {name value} [list x2-to-x1 $inverse_q1 x1-to-x2 $inverse_q2 input-to-x1 $inverse_q1_input] {
        if {abs($value) > 0.3} {
            error "the $name transfer is [format %.1f [expr {atan($value) * 180 / $pi}]] degrees from an integrator's"
        }
    }
    set wp [expr {2.0 * $pi * $pole_frequency}]
    set tau [expr {(-$pole1_im / $pole1_re - $pole2_im / $pole2_re) / (2.0 * $wp)}]
    set gain_in [expr {hypot($hin_re, $hin_im)}]
    set input_noise [expr {$onoise_total / $gain_in}]
    set period 125e-9
    set parameters [dict create \
        period $period w0 $w \
        g_in $g_in g_dac [expr {-$g_in * $input_to_dac}] g_21 $g_21 g_12 $g_12 \
        inverse_q1 $inverse_q1 inverse_q2 $inverse_q2 \
        k1 $k1_re k2 $k2_re k0 $k0_v tau $tau dac_level $dac_level_v \
        offset 5e-3 comparator [expr {$decision_ns * 1e-9}] excess [expr {$period + $ff_delay}] \
        limit $limit_v \
        noise_rms [expr {$input_noise * sqrt(1.0 / ($period * 2.0 * 100e3))}] \
        full_scale [expr {$::env(SIGNOFF_VDD) * $input_to_dac}]]
    dict for {name value} $gains {
        regexp {^int(\d)_gain_(\d+)mv$} $name -> integrator millivolts
        dict set parameters gain${integrator}_${millivolts}mv $value
    }
    dict create parameters $parameters code $code \
        notch_27c_pct [format %.3f [dict get $search error]] \
        q1 [format %.1f [expr {1.0 / $inverse_q1}]] \
        q1_input [format %.1f [expr {1.0 / $inverse_q1_input}]] \
        q2 [format %.1f [expr {1.0 / $inverse_q2}]] \
        noise_estimate_uv [format %.2f [expr {$input_noise * 1e6}]]
}

# Overload burst: +6 dBFS for 400 cycles after 4096 cycles at -6 dBFS.
# The loop has recovered once both integrators stay within the 0.5 V swing of
# the loop rows and the tone of a 1024-cycle window reads within 1 dB of
# -6 dBFS.
proc model_rig::burst {parameters} {
    set start 4096
    set length 400
    set window 1024
    set swing 0.5
    set stimulus [list amplitude [expr {[dict get $parameters full_scale] / 2.0}] \
        frequency [model::tone_hz] phase 0.0 cycles 16384 \
        burst_gain [expr {pow(10.0, 12.0 / 20.0)}] burst_start $start burst_length $length]
    set bounded [model::run $parameters {*}$stimulus trace 1]
    set unbounded [model::run [dict replace $parameters limit 1e9] \
        {*}$stimulus first_measured [expr {$start + $length + 2048}]]

    # Find the last cycle with an integrator beyond the swing
    set end [expr {$start + $length}]
    set last [expr {$end - 1}]
    set cycle 0
    foreach state [dict get $bounded trace] {
        lassign $state x1 x2
        if {abs($x1) > $swing || abs($x2) > $swing} {
            set last $cycle
        }
        incr cycle
    }
    set stable [expr {$last + 1 - $end}]

    # Find the first window after that whose tone is back
    set bits [dict get $bounded bits]
    set recovery -1
    for {set offset $stable} {$end + $offset + $window <= [llength $bits]} {incr offset 16} {
        set first [expr {$end + $offset}]
        set spectrum [spectrum::windowed [lrange $bits $first [expr {$first + $window - 1}]] \
            $model::fs {*}$model::band [model::tone_hz]]
        if {abs([dict get $spectrum tone_dbfs] + 6.0206) <= 1.0} {
            set recovery $offset
            break
        }
    }
    if {$recovery < 0} {
        set recovery [expr {[llength $bits] - $end}]
    }
    set runaway [expr {[dict get $unbounded runaway]
        || [dict get $unbounded x1_peak_v] > 10.0 * [dict get $parameters limit]}]
    dict create recovery $recovery stable $stable runaway_unbounded $runaway \
        clipped [dict get $bounded clipped_cycles]
}

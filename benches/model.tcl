#!/usr/bin/env tclsh
# DABIF loop model with this corner's block parameters

set here [file normalize [file dirname [info script]]]
source [file join $here model_rig.tcl]
source [file join $here .. model loop_model.tcl]
notch_rig::environment model
cd $env(SIGNOFF_DIR)

# Measure the blocks at this corner
set blocks [model_rig::measure model]
set parameters [dict get $blocks parameters]
dict for {name value} $parameters {
    puts [format "model: %-12s %.6g" $name $value]
}
foreach name {code notch_27c_pct q1 q1_input q2 noise_estimate_uv} {
    puts "$name = [dict get $blocks $name]"
}

# Sweep the input level with this corner's parameters
set started [clock milliseconds]
set levels {}
for {set level -40} {$level <= 0} {incr level 2} {
    lappend levels $level
}
set nominal [model::sweep $parameters $levels]
model::print_table model: $nominal
set peak [dict get $nominal peak]
set peak_level [dict get $nominal level]
if {[dict get $nominal peak_failure]} {
    puts "model: the lowest level failed, so the peak is that level's own SNDR"
}
puts [format "peak_sndr_db = %.2f" $peak]
puts "peak_level_dbfs = $peak_level"

# Move the notch half a trim step in the direction of its drift from 27 C.
# A part between two codes can sit anywhere within half a step at 27 C, so
# the gains of both integrators, which follow the shared capacitance, are
# scaled by that much. At 27 C there is no drift, so both directions run and
# the worse counts.
set code [dict get $blocks code]
set notch_27c [dict get $blocks notch_27c_pct]
if {$env(SIGNOFF_TEMP) == 27} {
    set directions {-1.0 1.0}
    set drift_pct 0.0
} else {
    set drift_pct [expr {[notch_rig::error_pct $code $env(SIGNOFF_TEMP)] - $notch_27c}]
    set directions [expr {$drift_pct < 0 ? -1.0 : 1.0}]
}
puts [format "model: notch drift %+.2f%% from 27 C at code %d" $drift_pct $code]
set residual_peak {}
foreach direction $directions {
    set scale [expr {1.0 + $direction * $model_rig::half_step_pct / 100.0}]
    set residual $parameters
    foreach name {g_in g_dac g_21 g_12} {
        dict set residual $name [expr {$scale * [dict get $parameters $name]}]
    }
    set between [model::sweep $residual $levels]
    set label [format "model: notch %+.2f%%," [expr {$direction * $model_rig::half_step_pct}]]
    model::print_table $label $between
    puts [format "%s peak %.2f dB at %+d dBFS" $label [dict get $between peak] [dict get $between level]]
    if {$residual_peak eq "" || [dict get $between peak] < $residual_peak} {
        set residual_peak [dict get $between peak]
    }
}
puts [format "residual_peak_sndr_db = %.2f" $residual_peak]

# Repeat the levels around the peak with the excess delay 10% off
set near {}
foreach level $levels {
    if {abs($level - $peak_level) <= 2} {
        lappend near $level
    }
}
set excess [dict get $parameters excess]
set worst_eld $peak
set clipped 0
foreach factor {0.9 1.1} {
    set shifted [dict replace $parameters excess [expr {$factor * $excess}]]
    set delayed_sweep [model::sweep $shifted $near]
    model::print_table [format "model: excess delay x%.1f" $factor] $delayed_sweep
    set delayed [dict get $delayed_sweep peak]
    puts [format "model: excess delay x%.1f, peak %.2f dB" $factor $delayed]
    set worst_eld [expr {min($worst_eld, $delayed)}]

    # Count cycles at the output limit at -6 dBFS
    foreach phase $model::phases {
        set result [model::run $shifted \
            amplitude [expr {[dict get $parameters full_scale] / 2.0}] \
            frequency [model::tone_hz] phase $phase cycles $model::record]
        set clipped [expr {max($clipped, [dict get $result clipped_cycles])}]
    }
}
puts [format "eld_loss_db = %.2f" [expr {$peak - $worst_eld}]]
puts "eld_clipped_cycles = $clipped"

# Compare with the ideal loop and with the three-pole target near the peak
set vdd $env(SIGNOFF_VDD)
set upper [lrange $levels end-5 end]
lassign [model::coefficients 4 38.0] c0 c1 c2
set ideal [model::sweep [model::ideal $vdd $c0 $c1 $c2 38.0] $upper]
puts [format "ideal_peak_sndr_db = %.2f" [dict get $ideal peak]]
lassign [model::coefficients 3 16.5] t0 t1 t2
set three_pole [dict replace $parameters \
    k1 [expr {[dict get $parameters k1] * $t1 / $c1}] \
    k2 [expr {[dict get $parameters k2] * $t2 / $c2}] \
    k0 [expr {[dict get $parameters k0] * $t0 / $c0}] \
    tau [expr {[dict get $parameters tau] * 16.5 / 38.0}]]
puts [format "three_pole_peak_sndr_db = %.2f" [dict get [model::sweep $three_pole $upper] peak]]

# Overload burst of 400 cycles at +6 dBFS between -6 dBFS records
set burst [model_rig::burst $parameters]
puts "burst_clipped_cycles = [dict get $burst clipped]"
puts "burst_stable_cycles = [dict get $burst stable]"
puts "burst_recovery_cycles = [dict get $burst recovery]"
puts "burst_runaway_unbounded = [dict get $burst runaway_unbounded]"
puts [format "model: sweeps took %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

#!/usr/bin/env tclsh
# DABIF model against the transistor loop on the first integrator's swing

set here [file normalize [file dirname [info script]]]
source [file join $here loop_rig.tcl]
source [file join $here model_rig.tcl]
source [file join $here .. model loop_model.tcl]
notch_rig::environment agreement
cd $env(SIGNOFF_DIR)

# Measure the blocks, then run the transistor loop at the same trim code
if {[catch {
    set blocks [model_rig::measure agreement]
    set code [dict get $blocks code]
    set loop [notch_rig::loop agreement $code 256]
} message]} {
    puts stderr "agreement: $message"
    exit 1
}
set parameters [dict get $blocks parameters]
puts "code = $code"

# Read the retimed bit after every rising clock edge
if {[catch {spectrum::wrdata loop_bits.txt} columns]} {
    puts stderr "agreement: $columns"
    exit 1
}
lassign $columns times clock levels
set vdd $env(SIGNOFF_VDD)
set bits [spectrum::sample $times $clock $levels [expr {$vdd / 2.0}]]

# Replay through the model's loop filter.
# Model time counts periods from the first rising clock edge at 62.5 ns. The
# bit read after edge m + 1 is the decision of edge m, which drives the DAC
# from one period plus the retiming delay after edge m.
set period 125e-9
set first_edge 62.5e-9
set replay [file join $env(SIGNOFF_DIR) replay_bits.txt]
set handle [open $replay w]
puts $handle [join [lrange $bits 1 end] \n]
close $handle
set tone [expr {33.0 * 8e6 / 256.0}]
set result [model::run [dict remove $parameters full_scale] replay $replay \
    amplitude [expr {$vdd / 4.0}] frequency $tone \
    phase [expr {2.0 * acos(-1) * $tone * $first_edge}] noise_rms 0.0 \
    release_time [expr {([dict get $loop release_at] - $first_edge) / $period}] \
    cycles 288 first_measured 32]

# Compare the first integrator's peak over the measured cycles
set transistor [dict get $loop int1_peak_v]
set model [dict get $result x1_peak_v]
puts [format "transistor_int1_peak_v = %.4f" $transistor]
puts [format "model_int1_peak_v = %.4f" $model]
puts [format "model_int2_peak_v = %.4f" [dict get $result x2_peak_v]]
puts [format "transistor_int2_peak_v = %.4f" [dict get $loop int2_peak_v]]
puts [format "int1_swing_error_pct = %.2f" [expr {100.0 * abs($model - $transistor) / $transistor}]]

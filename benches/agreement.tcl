#!/usr/bin/env tclsh
# DABIF model against the transistor loop on swing and decisions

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

# Read the retimed bit after every rising clock edge, and the states and
# summer node just before each edge
set vdd $env(SIGNOFF_VDD)
if {[catch {
    lassign [spectrum::wrdata loop_bits.txt] times clock levels
    set bits [spectrum::sample $times $clock $levels [expr {$vdd / 2.0}]]
    lassign [spectrum::wrdata loop_states.txt 4] times clock x1 x2 summer
    foreach name {x1 x2 summer} {
        set $name [spectrum::at_edges $times $clock [set $name] [expr {$vdd / 2.0}] 1e-9]
    }
} message]} {
    puts stderr "agreement: $message"
    exit 1
}

# Replay through the model's loop filter from the first measured cycle.
# Model time counts periods from the deck's first rising clock edge. The
# bit read after edge m + 1 is the decision of edge m, which drives the DAC
# from one period plus the retiming delay after edge m and the direct path
# from the comparator's decision on. The model starts from the transistors'
# states at that edge and makes its own decisions, which drive nothing.
set timing [notch_rig::loop_timing]
set first_edge [dict get $timing first_edge]
set first [expr {round([dict get $timing start] / [dict get $timing period])}]
set cycles [expr {$first + 256}]
set decisions [lrange $bits 1 end]
if {[llength $decisions] < $cycles - 1 || [llength $summer] < $cycles} {
    puts stderr "agreement: the transistor run has [llength $decisions] decisions, [expr {$cycles - 1}] needed"
    exit 1
}
set replay [file join $env(SIGNOFF_DIR) replay_bits.txt]
set handle [open $replay w]
puts $handle [join $decisions \n]
close $handle
set tone [dict get $timing tone]
set result [model::run $parameters replay $replay \
    amplitude [expr {$vdd / 4.0}] frequency $tone \
    phase [expr {2.0 * acos(-1) * $tone * $first_edge}] noise_rms 0.0 \
    first_cycle $first x1_init [lindex $x1 $first] x2_init [lindex $x2 $first] \
    s_init [lindex $summer $first] cycles $cycles first_measured $first]

# Compare the first integrator's peak over the measured cycles
set transistor [dict get $loop int1_peak_v]
set model [dict get $result x1_peak_v]
puts [format "transistor_int1_peak_v = %.4f" $transistor]
puts [format "model_int1_peak_v = %.4f" $model]
puts [format "model_int2_peak_v = %.4f" [dict get $result x2_peak_v]]
puts [format "transistor_int2_peak_v = %.4f" [dict get $loop int2_peak_v]]
puts [format "int1_swing_error_pct = %.2f" [expr {100.0 * abs($model - $transistor) / $transistor}]]

# Compare the decisions where the transistor summer is clear of the offset.
# The run ends before the last edge's decision is retimed, so that edge is
# left out.
set last [expr {$cycles - 2}]
set misses [model::decision_misses [lrange [dict get $result bits] 0 end-1] \
    [lrange $decisions $first $last] [lrange $summer $first $last] $model_rig::decision_threshold]
puts "decision_edges = [dict get $misses edges]"
puts "decision_misses = [dict get $misses misses]"

#!/usr/bin/env tclsh
# DABIF wake-up: four supply ramps with en tied high and both phases of en
#
# The macro runs the 1 us and 10 us ramps (benches/wake.sp, the second with
# both phases of en at full supply). The 100 us and 1 ms ramps run on the
# bias block with the sequencer's delay after bias_ready (benches/wake_ramp.sp),
# where the whole macro would take too long. Each case is printed, and the
# rows take the worst.

set here [file normalize [file dirname [info script]]]
source [file join $here notch_rig.tcl]
notch_rig::environment wake
cd $env(SIGNOFF_DIR)

# Run one deck and read its figures, or stop
proc run_case {template name edits names} {
    if {[catch {
        set deck [notch_rig::write_deck $template $name $edits]
        notch_rig::figures [notch_rig::ngspice $deck] $names
    } result]} {
        puts stderr "wake: $name: $result"
        exit 1
    }
    return $result
}

set ramp_names {valid_ramp_us ready_ramp_vdd valid_ramp_vdd ramp_delay_periods bias_ramp_error_pct}
set phase_names {valid_after_us valid_before_us valid_clock_after_ns valid_clock_before_ns valid_clock_ns
    bias_after_error_pct bias_before_error_pct int1_reset_mv release_us}

# The macro with a 1 us ramp, then with a 10 us ramp and both phases of en.
# The 10 us run goes last, so that the datasheet's plot takes its waveforms.
set macro_1us [run_case wake.sp wake_1us.sp \
    [list {^\.param ramp=\S+ } {.param ramp=1u } {^\.param phases=\S+$} {.param phases=0}] $ramp_names]
set macro_10us [run_case wake.sp wake_10us.sp {} [concat $ramp_names $phase_names]]

# The logic's delay after bias_ready on the macro must be the 15 to 16 periods
# that the bias block's cases assume at their shortest
foreach {label figures} [list 1us $macro_1us 10us $macro_10us] {
    set periods [dict get $figures ramp_delay_periods]
    if {$periods < 15.0 || $periods > 16.05} {
        puts stderr "wake: the macro's $label ramp raised valid $periods periods after bias_ready, not 15 to 16"
        exit 1
    }
}

# The bias block with 100 us and 1 ms ramps
set block_names {ready_vdd valid_vdd valid_us bias_error_pct}
set block_100us [run_case wake_ramp.sp wake_ramp_100us.sp \
    [list {^\.param ramp=\S+ } {.param ramp=100u }] $block_names]
set block_1ms [run_case wake_ramp.sp wake_ramp_1ms.sp \
    [list {^\.param ramp=\S+ } {.param ramp=1m }] $block_names]

# Put the four ramp cases in the same terms, print each, then the worst of
# each figure
set cases {}
foreach {label figures} [list 1us $macro_1us 10us $macro_10us] {
    lappend cases $label [dict create \
        ready_vdd [dict get $figures ready_ramp_vdd] valid_vdd [dict get $figures valid_ramp_vdd] \
        valid_us [dict get $figures valid_ramp_us] bias_error_pct [dict get $figures bias_ramp_error_pct]]
}
lappend cases 100us $block_100us 1ms $block_1ms
set valid_cases {}
set bias_cases {}
foreach {label figures} $cases {
    foreach name {ready_vdd valid_vdd valid_us bias_error_pct} {
        puts [format "ramp_%s_%s = %.4g" $label $name [dict get $figures $name]]
    }
    lappend valid_cases [dict get $figures valid_us]
    lappend bias_cases [dict get $figures bias_error_pct]
}
foreach {label figures} [list 1us $macro_1us 10us $macro_10us] {
    puts [format "ramp_%s_delay_periods = %.3f" $label [dict get $figures ramp_delay_periods]]
}
foreach name $phase_names {
    puts "$name = [dict get $macro_10us $name]"
}
lappend valid_cases [dict get $macro_10us valid_after_us] [dict get $macro_10us valid_before_us]
lappend bias_cases [dict get $macro_10us bias_after_error_pct] [dict get $macro_10us bias_before_error_pct]
puts "valid_us = [tcl::mathfunc::max {*}$valid_cases]"
puts "bias_error_pct = [tcl::mathfunc::max {*}$bias_cases]"

#!/usr/bin/env tclsh
# DABIF model records too long for CI

set here [file normalize [file dirname [info script]]]
source [file join $here model_rig.tcl]
source [file join $here .. model loop_model.tcl]
notch_rig::environment model_records
cd $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

if {[catch {model_rig::measure model_records} blocks]} {
    puts stderr "model_records: $blocks"
    exit 1
}
set parameters [dict get $blocks parameters]

# SNDR against level, as in the model bench, written as a table
set levels {}
for {set level -40} {$level <= 0} {incr level 2} {
    lappend levels $level
}
set sweep [model::sweep $parameters $levels]
set handle [open sndr_$corner.txt w]
puts $handle "# level_dbfs sndr_db, model at $corner, 16384 samples, Hann, mean of [llength $model::phases] input phases"
foreach row [dict get $sweep table] {
    lassign $row level sndr failure
    if {$failure eq ""} {
        puts $handle [format "%+4d %6.2f" $level $sndr]
    } else {
        puts $handle [format "# %+4d %6.2f failed: %s" $level $sndr $failure]
    }
}
close $handle
puts [format "peak_sndr_db = %.2f" [dict get $sweep peak]]
puts "peak_level_dbfs = [dict get $sweep level]"

# Spread of the figure at the peak level over twelve sets of noise seeds
set means {}
set singles {}
set base $model::channel_noise_seed
for {set set_index 0} {$set_index < 12} {incr set_index} {
    set model::channel_noise_seed [expr {$base + 1000 * $set_index}]
    set figures [model::level_sndr $parameters [dict get $sweep level]]
    lappend means [dict get $figures sndr]
    lappend singles {*}[dict get $figures records]
}
set model::channel_noise_seed $base
set mean [expr {[tcl::mathop::+ {*}$means] / [llength $means]}]
set variance 0.0
foreach value $means {
    set variance [expr {$variance + ($value - $mean) ** 2 / ([llength $means] - 1)}]
}
puts [format "spread_mean_sndr_db = %.2f" $mean]
puts [format "spread_std_db = %.2f" [expr {sqrt($variance)}]]
puts [format "spread_min_mean_db = %.2f" [tcl::mathfunc::min {*}$means]]
puts [format "spread_max_mean_db = %.2f" [tcl::mathfunc::max {*}$means]]
puts [format "spread_min_record_db = %.2f" [tcl::mathfunc::min {*}$singles]]
puts [format "spread_max_record_db = %.2f" [tcl::mathfunc::max {*}$singles]]

# Spectrum of 65536 samples at the peak level, coherent tone, one phase
set count 65536
set frequency [expr {4 * $model::tone_bin * $model::fs / $count}]
set result [model::run $parameters \
    amplitude [expr {[dict get $parameters full_scale] * pow(10.0, [dict get $sweep level] / 20.0)}] \
    frequency $frequency phase 0.0 cycles $count seed $model::channel_noise_seed]
set long [spectrum::windowed [dict get $result bits] $model::fs {*}$model::band $frequency]
puts [format "long_sndr_db = %.2f" [dict get $long sndr_db]]
puts [format "long_tone_dbfs = %.2f" [dict get $long tone_dbfs]]

# Write the spectrum from 0.5 to 1.5 MHz for the datasheet plot
set wide [spectrum::windowed [dict get $result bits] $model::fs 0.5e6 1.5e6 $frequency]
set handle [open spectrum_$corner.txt w]
puts $handle "# frequency_hz power_dbfs, model at $corner, 65536 samples, Hann"
set bin [dict get $wide first_bin]
foreach power [dict get $wide powers] {
    puts $handle [format "%.1f %.2f" [expr {$bin * $model::fs / $count}] [expr {10.0 * log10(max(2.0 * $power, 1e-20))}]]
    incr bin
}
close $handle

#!/usr/bin/env tclsh
# DABIF transistor loop through a +6 dBFS burst

set here [file normalize [file dirname [info script]]]
source [file join $here loop_rig.tcl]
notch_rig::environment burst
cd $env(SIGNOFF_DIR)

# Take 256 cycles at -6 dBFS, 400 at +6 dBFS and 400 at -6 dBFS again
set timing [notch_rig::loop_timing]
set fs [dict get $timing fs]
set settle [expr {round([dict get $timing start] * $fs)}]
set before 256
set length 400
set after 400
set cycles [expr {$before + $length + $after}]
set burst_start [expr {$settle + 1 + $before}]
set burst_stop [expr {$burst_start + $length}]

# Search the code, then run the loop with the input's envelope stepped
set search [notch_rig::search burst $notch_rig::search_target]
set code [dict get $search code]
set rise [expr {$burst_start / $fs}]
set fall [expr {$burst_stop / $fs}]
set edits [list \
    {^vinp inp_source if_cm sin\(0 \{vdd/4\*pow\(10, level_dbfs/20\)\} \{tone\}\)$} \
    [join [list \
        "venvelope envelope 0 pwl(0 1 $rise 1 [expr {$rise + 1e-9}] 4 $fall 4 [expr {$fall + 1e-9}] 1)" \
        "binp inp_source if_cm v=vdd/4*pow(10, level_dbfs/20)*sin(2*pi*tone*time)*v(envelope)"] \n] \
    {^vinn inn_source if_cm sin\(0 \{-vdd/4\*pow\(10, level_dbfs/20\)\} \{tone\}\)$} \
    "binn inn_source if_cm v=-vdd/4*pow(10, level_dbfs/20)*sin(2*pi*tone*time)*v(envelope)" \
    {^linearize v\(clk\) v\(bit\)} "linearize v(clk) v(bit) vg1 vg2" \
    {^wrdata loop_bits.txt v\(clk\) v\(bit\)$} \
    "wrdata loop_bits.txt v(clk) v(bit)\nwrdata burst_errors.txt vg1 vg2"]
if {[catch {notch_rig::loop burst $code $cycles $edits} figure]} {
    puts stderr "burst: $figure"
    exit 1
}
puts "code = $code"
puts "vg_error_mv = [dict get $figure vg_error_mv]"
puts "int1_peak_v = [dict get $figure int1_peak_v]"

# Measure the recovery after the burst
if {[catch {exec tclsh [file join $here burst_post.tcl] $burst_stop 2>@1} output]} {
    puts stderr "burst: $output"
    exit 1
}
puts $output

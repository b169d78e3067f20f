#!/usr/bin/env tclsh
# DABIF transistor loop through a +6 dBFS burst

set here [file normalize [file dirname [info script]]]
source [file join $here loop_rig.tcl]
source [file join $here .. tools spectrum.tcl]
notch_rig::environment burst
cd $env(SIGNOFF_DIR)

# Take 256 cycles at -6 dBFS, 400 at +6 dBFS and 400 at -6 dBFS again
set settle 32
set before 256
set length 400
set after 400
set cycles [expr {$before + $length + $after}]
set burst_start [expr {$settle + 1 + $before}]
set burst_stop [expr {$burst_start + $length}]

# Search the code, then run the loop with the input's envelope stepped
set search [notch_rig::search burst $notch_rig::search_target]
set code [dict get $search code]
set edits [list \
    {^vinp inp_source if_cm sin\(0 \{vdd/8\} \{tone\}\)$} \
    [join [list \
        "venvelope envelope 0 pwl(0 1 [expr {$burst_start / 8e6}] 1 [expr {$burst_start / 8e6 + 1e-9}] 4 [expr {$burst_stop / 8e6}] 4 [expr {$burst_stop / 8e6 + 1e-9}] 1)" \
        "binp inp_source if_cm v=vdd/8*sin(2*pi*tone*time)*v(envelope)"] \n] \
    {^vinn inn_source if_cm sin\(0 \{-vdd/8\} \{tone\}\)$} \
    "binn inn_source if_cm v=-vdd/8*sin(2*pi*tone*time)*v(envelope)" \
    {^linearize v\(clk\) v\(bit\)$} "linearize v(clk) v(bit) vg1 vg2" \
    {^wrdata loop_bits.txt v\(clk\) v\(bit\)$} \
    "wrdata loop_bits.txt v(clk) v(bit)\nwrdata burst_errors.txt vg1 vg2"]
if {[catch {notch_rig::loop burst $code $cycles $edits} figure]} {
    puts stderr "burst: $figure"
    exit 1
}
puts "code = $code"

# Read the bitstream and the virtual-ground errors
foreach {name path} {columns loop_bits.txt errors burst_errors.txt} {
    if {[catch {spectrum::wrdata $path} $name]} {
        puts stderr "burst: [set $name]"
        exit 1
    }
}
lassign $columns times clock levels
set bits [spectrum::sample $times $clock $levels [expr {$env(SIGNOFF_VDD) / 2.0}]]

# Find the last cycle whose virtual-ground error exceeds the stability limit
set last_unstable -1
foreach time [lindex $errors 0] vg1 [lindex $errors 1] vg2 [lindex $errors 2] {
    if {max($vg1, $vg2) > 0.05} {
        set last_unstable [expr {int(floor(($time - 62.5e-9) * 8e6))}]
    }
}
set stable [expr {max(0, $last_unstable + 1 - $burst_stop)}]

# Find the first 1024-cycle window after the burst whose tone reads -6 dBFS
# within 1 dB
set recovery -1
for {set offset $stable} {$burst_stop + $offset + 1024 <= [llength $bits]} {incr offset 16} {
    set first [expr {$burst_stop + $offset}]
    set spectrum [spectrum::windowed [lrange $bits $first [expr {$first + 1023}]] 8e6 0.95e6 1.05e6]
    if {abs([dict get $spectrum tone_dbfs] + 6.0206) <= 1.0} {
        set recovery $offset
        break
    }
}
puts "vg_error_mv = [dict get $figure vg_error_mv]"
puts "int1_peak_v = [dict get $figure int1_peak_v]"
puts "stable_after_cycles = $stable"
puts "tone_recovery_cycles = $recovery"

#!/usr/bin/env tclsh
# DABIF resonator notch with the trim held from 27 C

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "notch: $name is not set; run this bench through signoff"
        exit 2
    }
}
set folder $env(SIGNOFF_DIR)
set corner_temp $env(SIGNOFF_TEMP)
set target 1e6
set search_temp 27

# Write and run the AC deck for one code and temperature
proc notch_hz {code temp} {
    global env root folder
    set deck [file join $folder notch_${code}_${temp}.sp]
    set handle [open $deck w]
    puts $handle "* DABIF notch, code $code at $temp C"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".temp $temp"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ".include $root/circuit/dabif_resonator.sp"
    puts $handle {
vdd vdd 0 {vdd}

* Bias enabled, integrators out of reset
ven en_source 0 {vdd}
ren en_source en 1k
rrst 0 rst 1k
xbias vdd 0 en ib1 ib2 vcm ready dabif_bias

* IF input, differential AC around VDD/2, 1 kOhm on each leg
vinp inp_source 0 dc {vdd/2} ac 0.5
vinn inn_source 0 dc {vdd/2} ac 0.5 180
rinp inp_source inp 1k
rinn inn_source inn 1k

* Resonator loaded by the summer and the enabled DAC, as in the loop.
* The DAC inputs sit at mid-rail, so its drivers hold their outputs near VDD/2
* and no DC feedback current pushes the resonator off its operating point.
vhigh high 0 {vdd}
vmid mid 0 {vdd/2}
rmid_y mid y 1k
rmid_yb mid yb 1k
rmid_q mid q 1k
rmid_qb mid qb 1k}
    for {set unit 0} {$unit < 15} {incr unit} {
        puts $handle "r_therm$unit [expr {$unit < $code ? "high" : "0"}] therm$unit 1k"
    }
    puts $handle {xres vdd 0 sum1p sum1n x1p x1n x2p x2n inp inn vcm ib1 ib2 en rst therm0 therm1 therm2
+ therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_resonator
xsummer x1p x1n x2p x2n tapp tapn sump sumn 0 dabif_summer
xdac vdd 0 en y yb q qb sum1p sum1n tapp tapn dabif_dac

.control
ac lin 801 0.4meg 2meg
let magnitude = mag(v(x2p) - v(x2n))
let slope = deriv(magnitude)
meas ac notch_hz when slope=0 fall=1
.endc
.end}
    close $handle

    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        puts stderr "notch: ngspice failed on $deck: $message"
        exit 1
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^notch_hz\s*=\s*(\S+)} $text -> frequency] || ![string is double -strict $frequency]} {
        puts stderr "notch: no resonance found in $log"
        exit 1
    }
    return $frequency
}

proc error_pct {frequency} {
    global target
    expr {100.0 * ($frequency - $target) / $target}
}

# Search the code at 27 C
# The notch falls monotonically with the code, so bisect for the sign change
# and then keep the nearer of the two codes around it.
set errors [dict create]
proc measured {code} {
    global errors search_temp
    if {![dict exists $errors $code]} {
        set error [error_pct [notch_hz $code $search_temp]]
        puts [format "notch: code %2d at %g C is %+.2f%%" $code $search_temp $error]
        dict set errors $code $error
    }
    dict get $errors $code
}
set low 0
set high 15
if {[measured $low] <= 0} {
    set high 0
} elseif {[measured $high] >= 0} {
    set low 15
} else {
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[measured $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
}
set best_code $low
if {abs([measured $high]) < abs([measured $low])} {
    set best_code $high
}
set best_error [measured $best_code]

# Hold the code at the corner's temperature
if {$corner_temp == $search_temp} {
    set held_error $best_error
} else {
    set held_error [error_pct [notch_hz $best_code $corner_temp]]
}
puts "code = $best_code"
puts [format "error_27c_pct = %.3f" [expr {abs($best_error)}]]
puts [format "error_pct = %.3f" [expr {abs($held_error)}]]
puts [format "signed_error_pct = %.3f" $held_error]

#!/usr/bin/env tclsh
# DABIF loop coefficient solve

# Normalized time: Ts = 1, resonator at fs/8
set pi [expr {acos(-1)}]
set w0 [expr {$pi / 4}]

# Delay-free target NTFs (numerator, denominator in z^-1).
# The fourth pole, at -0.44, is the one that the summer node supplies. The
# three-pole target is the one that the first design used.
set ntf_zeros {1.0 -1.4142135623730951 1.0}
set ntf_targets(4) {1.0 -0.85 0.3909 0.051 -0.162}
set ntf_targets(3) {1.0 -0.85 0.38 -0.10}

proc usage {} {
    puts stderr "usage: coefficients.tcl ?-poles 3|4? ?-tau NS? ?-comparator NS? ?-excess NS? ?-vdd V? ?-c PF? ?-load FF?"
    exit 2
}

# Read the measured loop timing.
# -load is the summer node's capacitance other than the bars and the
# differential capacitor (comparator input and wiring).
array set option {-poles 4 -tau 38.0 -comparator 2.5 -excess 1.0 -vdd 1.2 -c 1.59 -period 125.0 -load 20.0}
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {![info exists option($key)] || ![string is double -strict $value]} usage
    set option($key) $value
}
if {![info exists ntf_targets($option(-poles))]} usage
set ntf_poles $ntf_targets($option(-poles))
set tau        [expr {$option(-tau) / $option(-period)}]
set comparator [expr {$option(-comparator) / $option(-period)}]
set excess     [expr {$option(-excess) / $option(-period)}]
if {$tau < 0 || $comparator < 0 || $excess < 0 || $comparator >= 1 || $excess >= 1} {
    puts stderr "coefficients: delays must lie within one period"
    exit 2
}

# Target loop impulse response, L = 1/NTF - 1
proc target_response {zeros poles count} {
    set numerator {}
    for {set k 0} {$k < [llength $poles]} {incr k} {
        set zero [expr {$k < [llength $zeros] ? [lindex $zeros $k] : 0.0}]
        lappend numerator [expr {[lindex $poles $k] - $zero}]
    }
    set response {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$n < [llength $numerator] ? [lindex $numerator $n] : 0.0}]
        for {set k 1} {$k < [llength $zeros]} {incr k} {
            if {$n - $k >= 0} {
                set value [expr {$value - [lindex $zeros $k] * [lindex $response [expr {$n - $k}]]}]
            }
        }
        lappend response $value
    }
    return $response
}

# Sampled responses of x1, x2 and the direct path through the summer pole
proc path_responses {w0 tau comparator excess count} {
    set steps 4000
    set h [expr {1.0 / $steps}]
    set x1 0.0; set x2 0.0
    set s1 0.0; set s2 0.0; set s0 0.0
    set r1 {}; set r2 {}; set r0 {}
    for {set n 0} {$n < $count} {incr n} {
        lappend r1 $s1; lappend r2 $s2; lappend r0 $s0
        for {set i 0} {$i < $steps} {incr i} {
            set t [expr {$n + ($i + 0.5) * $h}]
            set dac    [expr {($t >= 1 + $excess && $t < 2 + $excess) ? 1.0 : 0.0}]
            set direct [expr {($t >= $comparator && $t < 1 + $comparator) ? 1.0 : 0.0}]

            # Rotate the resonator by the midpoint rule
            set x1_mid [expr {$x1 + 0.5 * $h * (-$w0 * $x2 - $dac)}]
            set x2_mid [expr {$x2 + 0.5 * $h * $w0 * $x1}]
            set x1 [expr {$x1 + $h * (-$w0 * $x2_mid - $dac)}]
            set x2 [expr {$x2 + $h * $w0 * $x1_mid}]

            # Filter each path by the summer node
            if {$tau > 0} {
                set decay [expr {$h / $tau}]
                set s1 [expr {$s1 + $decay * ($x1 - $s1)}]
                set s2 [expr {$s2 + $decay * ($x2 - $s2)}]
                set s0 [expr {$s0 + $decay * ($direct - $s0)}]
            } else {
                set s1 $x1; set s2 $x2; set s0 $direct
            }
        }
    }
    return [list $r1 $r2 $r0]
}

# Solve a 3 by 3 system by Cramer's rule
proc determinant {m} {
    lassign $m a b c
    expr {[lindex $a 0] * ([lindex $b 1] * [lindex $c 2] - [lindex $b 2] * [lindex $c 1])
        - [lindex $a 1] * ([lindex $b 0] * [lindex $c 2] - [lindex $b 2] * [lindex $c 0])
        + [lindex $a 2] * ([lindex $b 0] * [lindex $c 1] - [lindex $b 1] * [lindex $c 0])}
}

proc solve3 {m v} {
    set d [determinant $m]
    if {abs($d) < 1e-12} { error "the coefficient match is singular" }
    set result {}
    for {set column 0} {$column < 3} {incr column} {
        set swapped {}
        for {set row 0} {$row < 3} {incr row} {
            lappend swapped [lreplace [lindex $m $row] $column $column [lindex $v $row]]
        }
        lappend result [expr {[determinant $swapped] / $d}]
    }
    return $result
}

# Match l[n] = c0 r0[n] - c1 r1[n] - c2 r2[n] to the target by least squares
set count 16
set target [target_response $ntf_zeros $ntf_poles $count]
lassign [path_responses $w0 $tau $comparator $excess $count] r1 r2 r0
set normal {{0 0 0} {0 0 0} {0 0 0}}
set right {0 0 0}
for {set n 1} {$n < $count} {incr n} {
    set row [list [lindex $r0 $n] [expr {-[lindex $r1 $n]}] [expr {-[lindex $r2 $n]}]]
    for {set i 0} {$i < 3} {incr i} {
        lset right $i [expr {[lindex $right $i] + [lindex $row $i] * [lindex $target $n]}]
        for {set j 0} {$j < 3} {incr j} {
            lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
        }
    }
}
lassign [solve3 $normal $right] c0 c1 c2

# Report the residual of the match
set worst 0.0
for {set n 1} {$n < $count} {incr n} {
    set fit [expr {$c0 * [lindex $r0 $n] - $c1 * [lindex $r1 $n] - $c2 * [lindex $r2 $n]}]
    set worst [expr {max($worst, abs($fit - [lindex $target $n]))}]
}

# Scale to resistors: state scale k = VDD/8, direct tap at VDD/10.
# The larger of the x1 and x2 weights is pinned at the 300 kOhm load floor.
set period_s [expr {$option(-period) * 1e-9}]
set cap [expr {$option(-c) * 1e-12}]
set coupling [expr {$period_s / ($w0 * $cap)}]
set dac [expr {8 * $period_s / $cap}]
set input [expr {$dac / 2}]
set floor 300e3
set scale [expr {$floor * max(abs($c1), abs($c2))}]
set summer_x1 [expr {$scale / abs($c1)}]
set summer_x2 [expr {$scale / abs($c2)}]
set summer_direct [expr {$scale / ($c0 / 0.8)}]

# Bar resistance and capacitance from the kit's rppd model (um, Ohm, F).
# Each end of a bar carries half of its area and perimeter capacitance.
proc bar_length {resistance width} {
    set sheet 260.0
    set contact [expr {35.0 / $width}]
    expr {($resistance - 2 * $contact) * ($width + 0.006) / $sheet}
}
proc bar_end_capacitance {length width} {
    set head 0.86
    expr {90e-18 * 0.5 * ($length + $head) * $width + 25e-18 * 0.5 * ($length + $head + $width)}
}

# Size the node capacitor for the summer pole.
# Each tap node sees its 45 kOhm arm to the driver in parallel with half of the
# 10 kOhm middle bar, 4.5 kOhm, which is part of the direct path, so the bar is
# that much shorter.
set tap_source [expr {1.0 / (1.0 / 45e3 + 1.0 / 5e3)}]
set width 0.5
set node_resistance [expr {1.0 / (1.0 / $summer_x1 + 1.0 / $summer_x2 + 1.0 / $summer_direct)}]
set bars 0.0
foreach resistance [list $summer_x1 $summer_x2 [expr {$summer_direct - $tap_source}]] {
    set bars [expr {$bars + [bar_end_capacitance [bar_length $resistance $width] $width]}]
}
set node_capacitance [expr {$option(-tau) * 1e-9 / $node_resistance}]
set differential [expr {($node_capacitance - $bars - $option(-load) * 1e-15) / 2.0}]

puts [format "c0 = %.4f" $c0]
puts [format "c1 = %.4f" $c1]
puts [format "c2 = %.4f" $c2]
puts [format "match_error = %.2e" $worst]
puts [format "r_coupling_kohm = %.1f" [expr {$coupling / 1e3}]]
puts [format "r_dac_kohm = %.1f" [expr {$dac / 1e3}]]
puts [format "r_input_kohm = %.1f" [expr {$input / 1e3}]]
puts [format "r_summer_x1_kohm = %.1f" [expr {$summer_x1 / 1e3}]]
puts [format "r_summer_x2_kohm = %.1f" [expr {$summer_x2 / 1e3}]]
puts [format "r_summer_direct_kohm = %.1f" [expr {$summer_direct / 1e3}]]
puts [format "bar_x1_um = %.1f" [bar_length $summer_x1 $width]]
puts [format "bar_x2_um = %.1f" [bar_length $summer_x2 $width]]
puts [format "bar_direct_um = %.1f" [bar_length [expr {$summer_direct - $tap_source}] $width]]
puts [format "load_int1_kohm = %.1f" [expr {1e-3 / (1.0 / $summer_x1 + 1.0 / $coupling)}]]
puts [format "load_int2_kohm = %.1f" [expr {1e-3 / (1.0 / $summer_x2 + 1.0 / $coupling)}]]
puts [format "node_resistance_kohm = %.1f" [expr {$node_resistance / 1e3}]]
puts [format "node_capacitance_ff = %.1f" [expr {$node_capacitance * 1e15}]]
puts [format "bars_ff = %.1f" [expr {$bars * 1e15}]]
puts [format "differential_cap_ff = %.1f" [expr {$differential * 1e15}]]
if {$differential <= 0} {
    puts stderr "coefficients: the bars alone exceed the node capacitance for this time constant"
    exit 1
}

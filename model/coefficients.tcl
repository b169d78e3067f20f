#!/usr/bin/env tclsh
# DABIF loop coefficient solve

# Normalized time: Ts = 1, resonator at fs/8
set pi [expr {acos(-1)}]
set w0 [expr {$pi / 4}]

# Delay-free target NTF (numerator, denominator in z^-1)
set ntf_zeros {1.0 -1.4142135623730951 1.0}
set ntf_poles {1.0 -0.85 0.38 -0.10}

proc usage {} {
    puts stderr "usage: coefficients.tcl ?-tau NS? ?-comparator NS? ?-excess NS? ?-vdd V? ?-c PF?"
    exit 2
}

# Read the measured loop timing
array set option {-tau 11.0 -comparator 2.0 -excess 1.0 -vdd 1.2 -c 1.59 -period 125.0}
if {[llength $argv] % 2} usage
foreach {key value} $argv {
    if {![info exists option($key)] || ![string is double -strict $value]} usage
    set option($key) $value
}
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

# Scale to resistors: state scale k = VDD/8, direct tap at VDD/10
set period_s [expr {$option(-period) * 1e-9}]
set cap [expr {$option(-c) * 1e-12}]
set coupling [expr {$period_s / ($w0 * $cap)}]
set dac [expr {8 * $period_s / $cap}]
set input [expr {$dac / 2}]
set summer_x2 300e3
set summer_x1 [expr {$summer_x2 * abs($c2) / $c1}]
set summer_direct [expr {$summer_x2 * abs($c2) / ($c0 / 0.8)}]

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

# Loop model tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

source [file join [file dirname [info script]] .. model loop_model.tcl]
source [file join [file dirname [info script]] .. benches model_rig.tcl]

set pi [expr {acos(-1)}]
set theta [expr {$pi / 4.0}]
set period 125e-9
set w [expr {$theta / $period}]

# Resonator alone: no input, no DAC, no loss, so only the states rotate
set free [dict create period $period g_in 0.0 g_dac 0.0 g_21 [expr {-$w}] g_12 $w \
    inverse_q1 0.0 inverse_q2 0.0 k1 0.5 k2 -0.7 k0 -0.09 tau 38e-9 dac_level 1.2 \
    offset 0.0 comparator 2.5e-9 excess 126e-9 limit 1e9]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Largest relative amplitude error of a traced free run
proc amplitude_error {trace amplitude} {
    set worst 0.0
    foreach state $trace {
        lassign $state x1 x2
        set worst [expr {max($worst, abs(hypot($x1, $x2) - $amplitude) / $amplitude)}]
    }
    return $worst
}

# Free resonator
test free-resonator-holds-amplitude {256 cycles of the free resonator stay within 0.5%} -body {
    set result [model::run $free x1_init 0.1 cycles 256 trace 1]
    set error [amplitude_error [dict get $result trace] 0.1]
    puts "free resonator: largest amplitude error [format %.2e $error]"
    expr {[llength [dict get $result trace]] == 256 && $error < 0.005}
} -result 1

test free-resonator-rotates-at-fs-over-8 {the states turn by pi/4 each period} -body {
    set trace [dict get [model::run $free x1_init 0.1 cycles 9 trace 1] trace]
    lassign [lindex $trace 2] x1 x2
    lassign [lindex $trace 8] x1_end x2_end
    list [near $x1 0.0 1e-9] [near $x2 0.1 1e-9] [near $x1_end 0.1 1e-9] [near $x2_end 0.0 1e-9]
} -result {1 1 1 1}

test free-resonator-loss-decays {a positive Q damps the resonator and a negative one grows it} -body {
    set damped [dict get [model::run [dict replace $free inverse_q1 0.02] x1_init 0.1 cycles 257 trace 1] trace]
    set grown [dict get [model::run [dict replace $free inverse_q1 -0.02] x1_init 0.1 cycles 257 trace 1] trace]
    lassign [lindex $damped end] a b
    lassign [lindex $grown end] c d
    # 32 turns of e^(-w0 T / (2 Q)) each, with w0 T = 2 pi
    set expected [expr {0.1 * exp(-0.02 * 2.0 * $pi * 32 / 2.0)}]
    list [near [expr {hypot($a, $b)}] $expected [expr {0.01 * $expected}]] \
        [expr {hypot($c, $d) > 0.1}]
} -result {1 1}

# Gain against swing: with the gain halved beyond 100 mV, a state of 0.5 V
# leaks at G/A0 and decays as exp(-G t / A0)
proc swing_case {halved} {
    global free period
    set parameters [dict replace $free g_21 0.0 g_12 0.0 g_in 2e6 gain1_25mv 100.0]
    foreach millivolts {100 200 300 400 500 600} {
        dict set parameters gain1_${millivolts}mv [expr {100.0 / $halved}]
    }
    set trace [dict get [model::run $parameters x1_init 0.5 cycles 11 trace 1] trace]
    lindex $trace 10 0
}

test swing-gain-leaks {a gain halved at large swing damps the state as exp(-G t / A0)} -body {
    set expected [expr {0.5 * exp(-2e6 / 100.0 * 10 * $period)}]
    set halved [swing_case 2.0]
    set quartered [swing_case 4.0]
    puts [format "gain against swing: %.6f V after 10 periods, %.6f V expected" $halved $expected]
    list [near $halved $expected 1e-5] [expr {abs($quartered - $expected) > 1e-3}]
} -result {1 1}

# Replay a known bitstream through the loop filter.
# With the DAC changing on the clock edge each period is a rotation by
# pi/4 plus the response to a constant input c: (c/theta)(sin, 1 - cos).
proc replay_case {bits g_dac level} {
    global free period theta
    set path [makeFile [join $bits \n] bits.txt]
    set parameters [dict replace $free g_dac $g_dac dac_level $level excess 0.0 comparator [expr {$period / 2}]]
    set trace [dict get [model::run $parameters replay $path cycles [llength $bits] trace 1] trace]
    set x1 0.0
    set x2 0.0
    set worst 0.0
    set scale [expr {abs($g_dac * $level * $period / $theta)}]
    for {set n 0} {$n < [llength $bits]} {incr n} {
        lassign [lindex $trace $n] model_x1 model_x2
        set worst [expr {max($worst, abs($model_x1 - $x1) / $scale, abs($model_x2 - $x2) / $scale)}]
        set c [expr {$g_dac * $level * [lindex $bits $n] * $period}]
        set next_x1 [expr {$x1 * cos($theta) - $x2 * sin($theta) + $c / $theta * sin($theta)}]
        set x2 [expr {$x1 * sin($theta) + $x2 * cos($theta) + $c / $theta * (1.0 - cos($theta))}]
        set x1 $next_x1
    }
    return $worst
}

# Fixed bit pattern from a named seed
proc pattern {count} {
    set replay_pattern_seed 20261
    set state $replay_pattern_seed
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        lappend bits [expr {($state >> 16) & 1 ? 1 : -1}]
    }
    return $bits
}

test replay-matches-closed-form {a known bitstream gives the closed-form integrator waveform} -body {
    set worst [replay_case [pattern 256] -1e6 1.2]
    puts "replay: largest error [format %.2e $worst] of the step response"
    expr {$worst < 1e-6}
} -result 1

test replay-catches-factor-of-two {a DAC weight off by 2 leaves the closed form} -body {
    set bits [pattern 64]
    set path [makeFile [join $bits \n] bits.txt]
    set doubled [dict get [model::run [dict replace $free g_dac -2e6 dac_level 1.2 excess 0.0] \
        replay $path cycles 64 trace 1] trace]
    set single [dict get [model::run [dict replace $free g_dac -1e6 dac_level 1.2 excess 0.0] \
        replay $path cycles 64 trace 1] trace]
    lassign [lindex $doubled 40] a
    lassign [lindex $single 40] b
    near $a [expr {2.0 * $b}] 1e-9
} -result 1

test replay-catches-swapped-coupling {a swapped coupling sign changes the waveform} -body {
    set bits [pattern 64]
    set path [makeFile [join $bits \n] bits.txt]
    set right [dict get [model::run [dict replace $free g_dac -1e6 excess 0.0] replay $path cycles 64 trace 1] trace]
    set swapped [dict get [model::run [dict replace $free g_dac -1e6 excess 0.0 g_21 $w g_12 [expr {-$w}]] \
        replay $path cycles 64 trace 1] trace]
    lassign [lindex $right 20] a b
    lassign [lindex $swapped 20] c d
    expr {abs($b + $d) < 1e-9 && abs($b) > 1e-3}
} -result 1

# Closed loop
test ideal-loop-noise-shapes {the ideal loop at -6 dBFS reads its tone and an SNDR above 30 dB} -body {
    lassign [model::coefficients 4 38.0] c0 c1 c2
    set ideal [model::ideal 1.2 $c0 $c1 $c2 38.0]
    set result [model::run $ideal amplitude 0.3 frequency [model::tone_hz] cycles 16384]
    set spectrum [spectrum::windowed [dict get $result bits] 8e6 0.95e6 1.05e6 [model::tone_hz]]
    puts [format "ideal loop at -6 dBFS: tone %.2f dBFS, SNDR %.2f dB" \
        [dict get $spectrum tone_dbfs] [dict get $spectrum sndr_db]]
    list [near [dict get $spectrum tone_dbfs] -6.02 0.5] [expr {[dict get $spectrum sndr_db] > 30}] \
        [dict get $result clipped_cycles] [dict get $result runaway]
} -result {1 1 0 0}

test reversed-dac-runs-away {a DAC of the wrong sign leaves the loop unstable} -body {
    lassign [model::coefficients 4 38.0] c0 c1 c2
    set ideal [model::ideal 1.2 $c0 $c1 $c2 38.0]
    set result [model::run [dict replace $ideal g_dac 1e6 limit 1.0] \
        amplitude 0.3 frequency [model::tone_hz] cycles 4096]
    expr {[dict get $result clipped_cycles] > 100}
} -result 1

# Integrator gain and Q from an AC transfer
test integrator-inverting {an inverting integrator with Q 100 is read back} -body {
    set w0 [expr {2.0 * $pi * 1e6}]
    set gain [expr {-1.3 * $w0}]
    # H = G / (j w + w / Q) at w = w0
    set denominator_re [expr {$w0 / 100.0}]
    set denominator_im $w0
    set magnitude [expr {$denominator_re ** 2 + $denominator_im ** 2}]
    set h_re [expr {$gain * $denominator_re / $magnitude}]
    set h_im [expr {-$gain * $denominator_im / $magnitude}]
    lassign [model_rig::integrator $h_re $h_im $w0] measured inverse_q
    list [near [expr {$measured / $gain}] 1.0 1e-9] [near $inverse_q 0.01 1e-9]
} -result {1 1}

test integrator-negative-q {excess phase gives a negative Q of the right size} -body {
    set w0 [expr {2.0 * $pi * 1e6}]
    set gain [expr {0.7 * $w0}]
    set denominator_re [expr {-$w0 / 150.0}]
    set denominator_im $w0
    set magnitude [expr {$denominator_re ** 2 + $denominator_im ** 2}]
    set h_re [expr {$gain * $denominator_re / $magnitude}]
    set h_im [expr {-$gain * $denominator_im / $magnitude}]
    lassign [model_rig::integrator $h_re $h_im $w0] measured inverse_q
    list [near [expr {$measured / $gain}] 1.0 1e-9] [near [expr {1.0 / $inverse_q}] -150.0 1e-6]
} -result {1 1}

# Block parameters of the locked corners, as the model bench printed them
set cases [file join [file dirname [file normalize [info script]]] cases]
set root [file dirname [file dirname [file normalize [info script]]]]
proc corners {} {
    global cases
    set handle [open [file join $cases model_corners.txt]]
    set result [dict create]
    while {[gets $handle line] >= 0} {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        dict set result {*}$line
    }
    close $handle
    return $result
}

# A bound of a row, read from the sign-off configuration that holds it
proc row_bound {file name key} {
    global root
    set handle [open [file join $root signoff $file]]
    set text [read $handle]
    close $handle
    if {![regexp "name = \"$name\"\n(\[^\\\[\]*)" $text -> body]
        || ![regexp -line "^$key = (\\S+)$" $body -> value]} {
        error "$file has no $key for the row $name"
    }
    return $value
}

set levels {}
for {set level -40} {$level <= 0} {incr level 2} {
    lappend levels $level
}

# A flipped x2 weight must fail the headline at every corner
test x2-flipped-fails-every-corner {the x2 weight's sign flipped reads below the headline limit at each corner} -body {
    set limit [row_bound dabif.limits.toml model_sndr min]
    set verdicts {}
    dict for {corner parameters} [corners] {
        set flipped [dict replace $parameters k2 [expr {-[dict get $parameters k2]}]]
        set sweep [model::sweep $flipped $levels]
        lassign [lindex [dict get $sweep table] 0] level sndr failure
        puts [format "x2 flipped at %s: peak %.2f dB, first failed level %s (%s)" \
            $corner [dict get $sweep peak] [dict get $sweep first_failed] $failure]
        lappend verdicts $corner [expr {[dict get $sweep peak] < $limit}]
    }
    set verdicts
} -result {tt 1 slow_cold 1 fast_hot 1}

test x2-right-passes-tt {the same parameters with the right sign reach the headline limit at tt} -body {
    set limit [row_bound dabif.limits.toml model_sndr min]
    set sweep [model::sweep [dict get [corners] tt] [lrange $levels end-2 end]]
    puts [format "x2 right at tt: peak %.2f dB" [dict get $sweep peak]]
    expr {[dict get $sweep peak] >= $limit}
} -result 1

# Replayed decisions against a reference loop, the model standing in for the
# transistors
proc decision_case {edits} {
    set parameters [dict replace [dict get [corners] tt] noise_rms 0.0]
    set tone [expr {33.0 * 8e6 / 256.0}]
    set stimulus [list amplitude [expr {[dict get $parameters full_scale] / 2.0}] \
        frequency $tone phase 0.3]
    set reference [model::run [dict replace $parameters offset 0.0] {*}$stimulus cycles 288 trace 1]
    set decisions [dict get $reference bits]
    set path [makeFile [join $decisions \n] reference_bits.txt]
    set summer [lmap state [dict get $reference trace] {lindex $state 2}]
    lassign [lindex [dict get $reference trace] 32] x1 x2 s
    set replay [model::run [dict replace $parameters {*}$edits] replay $path {*}$stimulus \
        first_cycle 32 x1_init $x1 x2_init $x2 s_init $s cycles 288 first_measured 32]
    model::decision_misses [dict get $replay bits] [lrange $decisions 32 end] \
        [lrange $summer 32 end] 5e-3
}

test decisions-agree {the unchanged loop replays every clear decision} -body {
    set limit [row_bound dabif.toml agreement_decisions max]
    set result [decision_case {}]
    puts "decisions, unchanged: $result, limit $limit"
    expr {[dict get $result misses] <= $limit && [dict get $result edges] > 150}
} -result 1

test decisions-catch-flipped-x2 {a flipped x2 weight misses more decisions than the limit} -body {
    set limit [row_bound dabif.toml agreement_decisions max]
    set k2 [dict get [corners] tt k2]
    set result [decision_case [list k2 [expr {-$k2}]]]
    puts "decisions, x2 flipped: $result, limit $limit"
    expr {[dict get $result misses] > $limit}
} -result 1

test decisions-catch-missing-direct-path {a removed direct path misses more decisions than the limit} -body {
    set limit [row_bound dabif.toml agreement_decisions max]
    set result [decision_case {k0 0.0}]
    puts "decisions, no direct path: $result, limit $limit"
    expr {[dict get $result misses] > $limit}
} -result 1

test decision-count-known {misses are counted only beyond the threshold} -body {
    model::decision_misses {1 -1 1 1 -1} {1 1 -1 1 1} {0.01 0.002 -0.02 0.03 -0.004} 5e-3
} -result {misses 1 edges 3}

test decision-count-unequal {lists of unequal length are refused} -body {
    model::decision_misses {1 -1} {1 -1 1} {0.1 0.1 0.1} 5e-3
} -returnCodes error -match glob -result "*one length*"

test decision-count-garbled {a decision that is not 1 or -1 is refused} -body {
    model::decision_misses {1 0} {1 -1} {0.1 0.1} 5e-3
} -returnCodes error -match glob -result "*not 1 or -1*"

# Missing or garbled input
test missing-binary-fails {a model that is not built fails the run} -body {
    set saved $model::binary
    set model::binary /nonexistent/dabif_model
    set code [catch {model::run $free cycles 16} message]
    set model::binary $saved
    list $code [string match "*make model*" $message]
} -result {1 1}

test missing-replay-fails {a replay file that is missing fails the run} -body {
    catch {model::run $free replay /nonexistent/bits.txt cycles 16} message
} -result 1

test garbled-replay-fails {a replay file without bits fails the run} -body {
    set path [makeFile "high\nlow" garbled.txt]
    catch {model::run $free replay $path cycles 16} message
} -result 1

test garbled-parameter-fails {a parameter that is not a number fails the run} -body {
    catch {model::run [dict replace $free g_21 fast] cycles 16} message
} -result 1

# Report the tally in the plain form
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

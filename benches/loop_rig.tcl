# DABIF loop transient with its solver repeats

source [file join [file dirname [info script]] notch_rig.tcl]

# Write the loop deck for a trim code and record length, run it, and return
# the deck's figures. Each pair of edits is a line pattern of the deck and
# its replacement.
proc notch_rig::loop {bench code cycles {edits {}}} {
    variable root

    # Write the loop deck with that code
    set body [expand [file join $root benches loop.sp]]
    if {![regsub -line {^\.param code=\d+$} $body ".param code=$code" body]
        || ![regsub -line {^(\.param start=\S+) stop=\{289/fs\}$} $body "\\1 stop={[expr {$cycles + 33}]/fs}" body]} {
        error "benches/loop.sp has no '.param code=' or stop line to set"
    }
    foreach {pattern replacement} $edits {
        if {![regsub -line $pattern $body [string map {\\ \\\\ & \\&} $replacement] body]} {
            error "benches/loop.sp has no line matching '$pattern'"
        }
    }
    set deck [file join $::env(SIGNOFF_DIR) loop.sp]
    set handle [open $deck w]
    puts $handle "* DABIF loop, trim code $code"
    puts $handle ".include $::env(SIGNOFF_HEADER)"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    puts $handle ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    puts $handle [join [lrange [split $body \n] 1 end] \n]
    close $handle

    # Run the transient at the corner's temperature.
    # Trapezoidal integration stopped with "timestep too small" at slow_cold,
    # once during the bias start-up and once at a rising clock edge. Such a run
    # is repeated with gear integration at the same reltol of 1e-4, then also
    # with a voltage tolerance of 10 uV, far below the millivolts measured
    # here. The relative tolerance is never loosened, because reltol 1e-3 moves
    # the swings by about 2%. Any other failure, or a stop on the last
    # settings, fails.
    set tolerances [list {} {method=gear} {method=gear vntol=1e-5}]
    foreach options $tolerances {
        set attempt $deck
        if {$options ne ""} {
            set attempt [file join $::env(SIGNOFF_DIR) "loop_[string map {= _ " " _} $options].sp"]
            set handle [open $deck]
            set body [read $handle]
            close $handle
            if {![regsub -line {^\.option method=trap$} $body ".option $options" body]} {
                error "the deck has no '.option method=trap' line to replace"
            }
            set handle [open $attempt w]
            puts -nonewline $handle $body
            close $handle
            puts "$bench: running the transient again with [string map {= " "} $options]"
        } else {
            puts "$bench: running the transient"
        }
        if {![catch {ngspice $attempt} text]} {
            break
        }
        set log [file rootname $attempt].log
        set stopped ""
        if {[file exists $log]} {
            set handle [open $log]
            regexp {Timestep too small; time = (\S+),} [read $handle] -> stopped
            close $handle
        }
        if {![string is double -strict $stopped] || $options eq [lindex $tolerances end]} {
            error $text
        }
        puts "$bench: the transient stopped with 'timestep too small' at [format %.4f [expr {$stopped * 1e6}]] us"
    }

    # Read the deck's figures, each of which must have been measured
    set figures [dict create]
    foreach name {vg_error_mv int1_peak_v int2_peak_v valid_at} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "the deck printed no $name"
        }
        dict set figures $name $value
    }
    return $figures
}

# DABIF loop transient with its solver repeats

source [file join [file dirname [info script]] notch_rig.tcl]

# Write the loop deck for a trim code and record length, run it, and return
# the deck's figures. Each pair of edits is a line pattern of the deck and
# its replacement.
proc notch_rig::loop {bench code cycles {edits {}}} {
    # Write the loop deck with that code, stopping one clock after the record
    set timing [loop_timing]
    set fs [dict get $timing fs]
    set stop [expr {round([dict get $timing start] * $fs) + $cycles + 1}]
    set edits [concat [list {^\.param code=\d+$} ".param code=$code" \
        " stop=\\{[expr {round([dict get $timing stop] * $fs)}]/fs\\}\$" " stop={$stop/fs}"] $edits]
    set deck [write_deck loop.sp loop.sp $edits "DABIF loop, trim code $code"]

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
    figures $text {vg_error_mv int1_peak_v int2_peak_v valid_at}
}

# Read the loop deck's clock, tone and record timing from its .param lines
# and clock source, so that the scripts that read its waveforms follow it
proc notch_rig::loop_timing {} {
    variable root
    set handle [open [file join $root benches loop.sp]]
    set text [read $handle]
    close $handle
    set known [dict create]
    foreach {-> assignments} [regexp -all -inline -line {^\.param\s+(.*)$} $text] {
        foreach {-> name value} [regexp -all -inline {(\w+)=(\{[^\}]*\}|\S+)} $assignments] {
            if {![catch {evaluate $value $known} number]} {
                dict set known $name $number
            }
        }
    }
    if {![regexp -line {^vclk \S+ 0 pulse\(\S+ \S+ \{([^\}]*)\}} $text -> delay]} {
        error "benches/loop.sp has no clock source to time"
    }
    dict set known first_edge [evaluate $delay $known]
    foreach name {fs period tone start stop first_edge} {
        if {![dict exists $known $name]} {
            error "benches/loop.sp gives no value for $name"
        }
    }
    return $known
}

# Evaluate a deck's parameter formula with the values known so far
proc notch_rig::evaluate {formula known} {
    expr [subst -nobackslashes [regsub -all {\m([a-z_]\w*)\M(?!\()} [string trim $formula "{}"] {[dict get $known \1]}]]
}

# Read one bound of a row of the specification's limits
proc notch_rig::limit {row bound} {
    variable root
    set handle [open [file join $root signoff dabif.limits.toml]]
    set text [read $handle]
    close $handle
    foreach table [regexp -all -inline {\[\[spec\]\][^\[]*} $text] {
        if {[regexp -line "^name = \"$row\"$" $table]
            && [regexp -line "^$bound = (\\S+)$" $table -> value]} {
            return $value
        }
    }
    error "the limits give no $bound for the row $row"
}

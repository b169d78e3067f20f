# DABIF resonator AC rig for the trim search

source [file join [file dirname [info script]] .. tools trim.tcl]

namespace eval notch_rig {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable target 1e6
    variable search_target 0.0

    # Leaf blocks, which the run's netlist holds
    variable leaf_cells {dabif_ota_core.sp dabif_capbank.sp dabif_summer.sp dabif_comparator.sp dabif_dac.sp
        dabif_bias.sp}
}

# Stop with a plain message when signoff did not start the bench
proc notch_rig::environment {bench} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} {
            puts stderr "$bench: $name is not set; run this bench through signoff"
            exit 2
        }
    }
}

# Inline a project deck, its own project includes, and the project root.
# Files named in skip are left out, for cells that the run's netlist holds.
proc notch_rig::expand {path {skip {}}} {
    variable root
    set handle [open $path]
    set text [string map [list {$ROOT} $root {$PDK_ROOT} $::env(PDK_ROOT)] [read $handle]]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name] && [file pathtype $name] eq "relative"} {
            if {[file tail $name] in $skip} {
                lappend lines "* $name is in the run's netlist"
                continue
            }
            lappend lines "* from $name" [expand [file normalize [file join [file dirname $path] $name]] $skip]
        } else {
            lappend lines $line
        }
    }
    join $lines \n
}

# Write a run's deck from a project template.
# The deck takes this run's header, netlist and the kit's standard cells, and
# each pair of edits is a line pattern of the template and its replacement.
proc notch_rig::write_deck {template name {edits {}} {title ""}} {
    variable root
    variable leaf_cells
    set body [expand [file join $root benches $template] $leaf_cells]
    foreach {pattern value} $edits {
        if {![regsub -line $pattern $body [string map {\\ \\\\ & \\&} $value] body]} {
            error "$template has no line matching '$pattern'"
        }
    }
    if {$title eq ""} {
        set title "[string range [lindex [split $body \n] 0] 2 end], $name"
    }
    set deck [file join $::env(SIGNOFF_DIR) $name]
    set handle [open $deck w]
    puts $handle "* $title"
    puts $handle ".include $::env(SIGNOFF_HEADER)"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    if {[string first $cells $body] < 0} {
        puts $handle ".include $cells"
    }
    puts $handle [join [lrange [split $body \n] 1 end] \n]
    close $handle
    return $deck
}

# Read printed figures, each of which must be there and be a number
proc notch_rig::figures {text names} {
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
            error "the deck printed no $name"
        }
        dict set result $name $value
    }
    return $result
}

# Run an ngspice deck in batch mode and return what it printed.
# Its notes go to stderr unbuffered and broke a printed figure in two when both
# streams shared the log, so stderr is kept apart and added to the log's end.
proc notch_rig::ngspice {deck} {
    set log [file rootname $deck].log
    set notes [file rootname $deck].stderr
    set status [catch {exec ngspice -b $deck > $log 2> $notes} message]
    set text ""
    set stderr ""
    foreach {path name} [list $log text $notes stderr] {
        if {[file exists $path]} {
            set handle [open $path]
            set $name [read $handle]
            close $handle
        }
    }
    file delete $notes
    set handle [open $log a]
    puts $handle "\n* stderr of ngspice\n$stderr"
    close $handle
    if {$status} {
        error "ngspice failed on $deck: $message"
    }
    if {[regexp -line {^.*(Timestep too small|Error:|ERROR|simulation\(s\) aborted).*$} "$text\n$stderr" line]} {
        error "ngspice reported a failure in $log: [string trim $line]"
    }
    return $text
}

# Notch error in percent for one code at one temperature.
# The resonator is placed first, so that it draws the same mismatch sample as
# the resonator inside dabif_modulator, which is also its first instance.
proc notch_rig::error_pct {code temp} {
    variable root
    variable target
    set deck [file join $::env(SIGNOFF_DIR) notch_${code}_${temp}.sp]
    set handle [open $deck w]
    puts $handle "* DABIF notch, code $code at $temp C"
    puts $handle ".include $::env(SIGNOFF_HEADER)"
    puts $handle ".temp $temp"
    puts $handle ".include $::env(SIGNOFF_NETLIST)"
    puts $handle ".include $root/circuit/dabif_resonator.sp"
    puts $handle {
* Resonator loaded by the summer and the enabled DAC, as in the loop
xres vdd 0 sum1p sum1n x1p x1n x2p x2n inp inn vcm ib1 ib2 en rst therm0 therm1 therm2
+ therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 dabif_resonator
xsummer x1p x1n x2p x2n tapp tapn sump sumn 0 dabif_summer
xdac vdd 0 en y yb q qb sum1p sum1n tapp tapn dabif_dac
xbias vdd 0 en ib1 ib2 vcm ready dabif_bias

vdd vdd 0 {vdd}

* Bias enabled, integrators out of reset
ven en_source 0 {vdd}
ren en_source en 1k
rrst 0 rst 1k

* IF input, differential AC around VDD/2, 1 kOhm on each leg
vinp inp_source 0 dc {vdd/2} ac 0.5
vinn inn_source 0 dc {vdd/2} ac 0.5 180
rinp inp_source inp 1k
rinn inn_source inn 1k

* Hold the DAC inputs at mid-rail.
* Static levels would push a DC current into the first integrator and move the
* resonator off its operating point, so the drivers are held near VDD/2, which
* loads the virtual ground as the running loop does.
vhigh high 0 {vdd}
vmid mid 0 {vdd/2}
rmid_y mid y 1k
rmid_yb mid yb 1k
rmid_q mid q 1k
rmid_qb mid qb 1k}
    for {set unit 0} {$unit < 15} {incr unit} {
        puts $handle "r_therm$unit [expr {$unit < $code ? "high" : "0"}] therm$unit 1k"
    }
    puts $handle {
* Shunt every node with 1 TOhm.
* The drawn OTA's sense resistors are chains of bars, whose inner nodes left
* gmin and source stepping singular, and ngspice's transient fallback then
* took minutes for an operating point that this finds in seconds.
.option rshunt=1e12

.control
ac lin 801 0.4meg 2meg
let magnitude = mag(v(x2p) - v(x2n))
let slope = deriv(magnitude)
meas ac notch_hz when slope=0 fall=1
.endc
.end}
    close $handle

    set frequency [trim::notch_hz [ngspice $deck]]
    expr {100.0 * ($frequency - $target) / $target}
}

# Search the code at 27 C and report each step
proc notch_rig::search {bench target} {
    trim::search [list notch_rig::logged $bench] $target
}

proc notch_rig::logged {bench code} {
    set error [error_pct $code 27]
    puts [format "%s: code %2d at 27 C is %+.2f%%" $bench $code $error]
    return $error
}

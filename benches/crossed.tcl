#!/usr/bin/env tclsh
# DABIF block benches at the crossed corners

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set folder build/crossed
file mkdir $folder

# Crossings of process, supply, temperature and passives
set corners {
    ss_cold_high  {process ss vdd 1.32 temp -40 res wcs cap wcs}
    ff_hot_low    {process ff vdd 1.08 temp 85  res bcs cap bcs}
    ss_bcs_cold   {process ss vdd 1.08 temp -40 res bcs cap bcs}
    ss_bcs_hot    {process ss vdd 1.08 temp 85  res bcs cap bcs}
    ff_wcs_cold   {process ff vdd 1.08 temp -40 res wcs cap wcs}
    ff_wcs_hot    {process ff vdd 1.08 temp 85  res wcs cap wcs}
}
set benches {ota cmfb_loaded capbank summer comparator notch bias startup detector wake}
if {[llength $argv]} {
    set benches $argv
}

# Write the scratch configuration: the project's, with the crossings added
set handle [open signoff/dabif.toml]
set project [read $handle]
close $handle
set config [file join $folder dabif_crossed.toml]
set handle [open $config w]
puts $handle $project
foreach {name settings} $corners {
    puts $handle "\[\[corner\]\]\nname = \"$name\""
    dict for {key value} $settings {
        puts $handle [expr {[string is double -strict $value] ? "$key = $value" : "$key = \"$value\""}]
    }
    puts $handle "hbt = \"[dict get $settings res]\"\n"
}
close $handle
puts "crossed: wrote $config"

# Run every bench at every crossing, four at a time
set jobs {}
foreach bench $benches {
    foreach {name settings} $corners {
        lappend jobs $bench $name
    }
}
set running 0
set failures 0
proc finished {channel label} {
    global running failures results
    append results($label) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel}]} {
            incr failures
        }
        incr running -1
        puts "crossed: $label done"
    }
}
foreach {bench name} $jobs {
    while {$running >= 4} {
        vwait running
    }
    set label "$bench $name"
    set results($label) ""
    set channel [open "|signoff sim $config $bench --corner $name --samples 0 --out $folder/$bench.$name 2>@1"]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finished $channel $label]
    incr running
}
while {$running > 0} {
    vwait running
}

# Collect the figures and verdicts
set handle [open [file join $folder results.txt] w]
foreach {bench name} $jobs {
    foreach line [split $results($bench $name) \n] {
        if {[regexp {^(\S+ \S+:|row |.*error|.*failed)} $line]} {
            puts $handle $line
        }
    }
}
close $handle
puts "crossed: figures in $folder/results.txt, $failures runs failed"
exit [expr {$failures > 0}]

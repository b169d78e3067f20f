#!/usr/bin/env tclsh
# DABIF datasheet plots

if {[llength $argv] < 1} {
    puts stderr "usage: figures.tcl BUILD ?FIGURE.png ...?"
    puts stderr "Plots every figure, or only those named."
    exit 2
}
set build [lindex $argv 0]
set wanted [lrange $argv 1 end]
foreach name $wanted {
    if {$name ni {sndr_level.png spectrum.png notch_code.png wake.png}} {
        puts stderr "figures: no figure is named $name"
        exit 2
    }
}

# Say whether a figure is asked for
proc wanted {name} {
    expr {![llength $::wanted] || $name in $::wanted}
}
set doc [file dirname [file normalize [info script]]]

# Check that every input is there before plotting
proc input {path} {
    if {![file exists $path]} {
        puts stderr "figures: $path is missing (make records, make burst or the wake run)"
        exit 1
    }
    return $path
}

# Run one gnuplot script
proc plot {name script} {
    global doc
    set output [file join $doc $name]
    set text "set terminal png size 640,400 font ',10' noenhanced\nset output '$output'\nset grid\n$script\n"
    if {[catch {exec gnuplot << $text} message]} {
        puts stderr "figures: gnuplot failed on $name: $message"
        exit 1
    }
    puts "figures: wrote $output"
}

# SNDR against input level at each corner
if {[wanted sndr_level.png]} {
    set curves {}
    foreach corner {tt slow_cold fast_hot} {
        set path [input [file join $build records $corner spec model_records $corner sndr_$corner.txt]]
        lappend curves "'$path' using 1:2 with linespoints title '$corner'"
    }
    plot sndr_level.png "set xlabel 'Input level (dBFS)'
set ylabel 'SNDR over 100 kHz (dB)'
set key left top
set title 'Model, 16384 samples, mean of twelve input phases'
plot [join $curves {, }]"
}

# Output spectrum at the peak level
if {[wanted spectrum.png]} {
    set path [input [file join $build records tt spec model_records tt spectrum_tt.txt]]
    plot spectrum.png "set xlabel 'Frequency (MHz)'
set ylabel 'Power (dBFS per bin)'
set title 'Model at tt, 65536 samples, Hann window'
set xrange \[0.5:1.5\]
set arrow from 0.95,graph 0 to 0.95,graph 1 nohead dt 2
set arrow from 1.05,graph 0 to 1.05,graph 1 nohead dt 2
plot '$path' using (\$1/1e6):2 with lines notitle"
}

# Notch against the trim code
if {[wanted notch_code.png]} {
    set path [input [file join $build records codes spec notch_codes tt notch_codes.txt]]
    plot notch_code.png "set xlabel 'Trim code'
set ylabel 'Notch error against fs/8 (%)'
set title 'Extracted bank, tt, 27 C'
set xrange \[-0.5:15.5\]
plot '$path' using 1:2 with linespoints notitle"
}

# Wake-up waveform, the logic levels stacked 1.5 V apart
if {[wanted wake.png]} {
    set path [input [file join $build fig_wake spec wake tt wake_waves.txt]]
    plot wake.png "set xlabel 'Time (us)'
set ylabel 'Logic levels (V, stacked)'
set y2label 'Bias current (uA)'
set ytics nomirror
set y2tics
set yrange \[-0.2:5\]
set key right top
set title 'Wake-up at tt, extracted OTA'
plot '$path' using (\$1*1e6):(\$2+3.0) with lines title 'en', \
     '$path' using (\$5*1e6):(\$6+1.5) with lines title 'integrator reset', \
     '$path' using (\$3*1e6):4 with lines title 'valid', \
     '$path' using (\$7*1e6):8 axes x1y2 with lines title 'bias'"
}

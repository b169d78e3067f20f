# DABIF drawn core

# Capacitor bank

# Paint one rectangle, corners in um
proc capbank_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generated device centred on x, y
proc capbank_place {device instance x y} {
    set bbox [cellname list property $device FIXED_BBOX]
    set left [expr {$x + [lindex $bbox 0]}]
    set bottom [expr {$y + [lindex $bbox 1]}]
    box values ${left}um ${bottom}um ${left}um ${bottom}um
    getcell $device
    identify $instance
}

# Label a port on metal
proc capbank_pin {name index layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Bring drain and source out sideways, clear of the top gate contact
proc capbank_jogs {x width} {
    set top [expr {$width / 2.0 - 0.03}]
    capbank_rect m2 [expr {$x - 1.4}] -0.2 [expr {$x - 0.59}] $top
    capbank_rect m2 [expr {$x + 0.59}] -0.2 [expr {$x + 1.4}] $top
}

# Climb from metal2 to metal4 in one column, one via a step
proc capbank_climb {x y} {
    capbank_rect m2 [expr {$x - 0.2}] -0.2 [expr {$x + 0.2}] [expr {$y + 0.35}]
    capbank_rect via2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.3}]
    capbank_rect m3 [expr {$x - 0.2}] [expr {$y - 0.05}] [expr {$x + 0.2}] [expr {$y + 1.0}]
    capbank_rect via3 [expr {$x - 0.15}] [expr {$y + 0.65}] [expr {$x + 0.15}] [expr {$y + 0.95}]
}

# Tap a capacitor's top plate from the column at x down to metal4.
# Magic takes any TopMetal1 that crosses the MIM edge for unrelated metal
# (MIM.e), also in the kit's own arrays, so the plate leaves on TopMetal2
# and comes down to a TopMetal1 pad 1.64 um below the plate's Vmim.
proc capbank_tap {x plate_bottom} {
    set via_x [expr {$x - 1.7}]
    capbank_rect via6 [expr {$via_x - 0.95}] [expr {$plate_bottom + 1.0}] \
        [expr {$via_x + 0.95}] [expr {$plate_bottom + 2.9}]
    capbank_rect m7 [expr {$via_x - 1.0}] [expr {$plate_bottom - 2.95}] \
        [expr {$via_x + 1.0}] [expr {$plate_bottom + 2.95}]
    capbank_rect m6 [expr {$via_x - 0.95}] [expr {$plate_bottom - 2.9}] \
        [expr {$x + 0.69}] [expr {$plate_bottom - 0.95}]
    capbank_rect via6 [expr {$via_x - 0.95}] [expr {$plate_bottom - 2.9}] \
        [expr {$via_x + 0.95}] [expr {$plate_bottom - 1.0}]
    capbank_rect m5 [expr {$x - 0.35}] [expr {$plate_bottom - 2.9}] \
        [expr {$x + 0.47}] [expr {$plate_bottom - 1.63}]
    capbank_rect via5 [expr {$x - 0.25}] [expr {$plate_bottom - 2.25}] \
        [expr {$x + 0.37}] [expr {$plate_bottom - 1.63}]
    capbank_rect via4 [expr {$x - 0.15}] [expr {$plate_bottom - 2.85}] \
        [expr {$x + 0.15}] [expr {$plate_bottom - 2.55}]
}

# Wire a switch centred on x: drain to the virtual-ground bus, source up to
# metal4 for its plate, gate down to its pin, guard ring to the vss strap.
# Returns the source column.
proc capbank_switch {x width pin index floor} {
    dict with floor {}
    set drain [expr {$x - 1.2}]
    set source [expr {$x + 1.2}]
    capbank_jogs $x $width
    capbank_rect m2 [expr {$drain - 0.2}] -0.2 [expr {$drain + 0.2}] [expr {$bus_top - 0.1}]
    capbank_rect via2 [expr {$drain - 0.15}] [expr {$bus_bottom + 0.15}] \
        [expr {$drain + 0.15}] [expr {$bus_top - 0.15}]
    capbank_climb $source $climb_y
    capbank_rect m4 [expr {$source - 0.2}] [expr {$climb_y + 0.6}] \
        [expr {$source + 0.2}] [expr {$via4_top + 0.05}]

    set gate_y [expr {-($width / 2.0 + 0.22)}]
    capbank_rect m2 [expr {$x - 0.2}] $pin_bottom [expr {$x + 0.2}] $gate_y
    capbank_rect m1 [expr {$x - 1.28}] $vss_bottom [expr {$x - 0.78}] [expr {-($width / 2.0 + 0.51)}]
    capbank_pin $pin $index m2 [expr {$x - 0.2}] $pin_bottom [expr {$x + 0.2}] $pin_top
    return $source
}

proc draw_dabif_capbank {} {
    # Take the sizes from circuit/dabif_capbank.sp
    set main_side 28.58
    set unit_sides {5.02 5.10 5.18 5.27 5.35 5.43 5.52 5.61 5.69 5.78 5.87 5.97 6.06 6.16 6.25}
    set trim_width 2
    set reset_width 4
    set channel 1

    # Set the floorplan in um. The switches sit in a row at y = 0 under
    # their capacitors, whose bottom plates line up at plate_bottom.
    set pitch 8.4
    set plate_bottom 8.0
    set bus_bottom 2.3
    set bus_top 2.9
    set climb_y 3.45
    set via4_top [expr {$plate_bottom - 2.55}]
    set pin_bottom -4.4
    set pin_top -4.0
    set vss_bottom -3.6
    set vss_top -3.1
    set reset_x [expr {-$pitch}]
    set main_tap_x [expr {-2 * $pitch + 1.2}]
    set main_x [expr {-([lindex $unit_sides 0] / 2.0 + 1.2 + $main_side / 2.0 + 0.6)}]
    set main_y [expr {$plate_bottom + 0.6 + $main_side / 2.0}]
    set last_x [expr {14 * $pitch}]
    set widest [lindex $unit_sides end]
    set floor [dict create bus_bottom $bus_bottom bus_top $bus_top climb_y $climb_y \
        via4_top $via4_top pin_bottom $pin_bottom pin_top $pin_top vss_bottom $vss_bottom]

    load dabif_capbank

    # Generate the devices
    set trim_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w $trim_width l $channel nf 1 m 1 guard 1]
    set reset_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos \
        w $reset_width l $channel nf 1 m 1 guard 1]
    set main_cell [magic::gencell_makecell sg13g2::cap_cmim w $main_side l $main_side]
    load dabif_capbank

    # Place the fixed capacitor and tap its top plate down to the bus
    capbank_place $main_cell xcmain $main_x $main_y
    capbank_tap $main_tap_x $plate_bottom
    capbank_rect m4 [expr {$main_tap_x - 0.2}] [expr {$bus_bottom + 0.1}] \
        [expr {$main_tap_x + 0.2}] [expr {$via4_top + 0.05}]
    capbank_rect via3 [expr {$main_tap_x - 0.15}] [expr {$bus_bottom + 0.15}] \
        [expr {$main_tap_x + 0.15}] [expr {$bus_top - 0.15}]

    # Place the reset switch between the bus and the fixed capacitor's bottom plate
    capbank_place $reset_cell xmreset $reset_x 0
    set source [capbank_switch $reset_x $reset_width rst 3 $floor]
    capbank_rect via4 [expr {$source - 0.15}] [expr {$via4_top - 0.3}] \
        [expr {$source + 0.15}] $via4_top
    capbank_rect m5 [expr {$source - 0.41}] [expr {$via4_top - 0.35}] \
        [expr {$source + 0.41}] [expr {$plate_bottom + 0.3}]

    # Place the trim units, each switch below its capacitor
    for {set unit 0} {$unit < 15} {incr unit} {
        set x [expr {$unit * $pitch}]
        set side [lindex $unit_sides $unit]
        set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
        load dabif_capbank
        capbank_place $cell xcu$unit $x [expr {$plate_bottom + 0.6 + $side / 2.0}]
        capbank_place $trim_cell xmtrim$unit $x 0
        set source [capbank_switch $x $trim_width therm$unit [expr {$unit + 5}] $floor]
        capbank_tap $source $plate_bottom
    }

    # Run the virtual-ground bus on metal3
    set bus_left [expr {$main_tap_x - 0.3}]
    set bus_right [expr {$last_x - 0.9}]
    capbank_rect m3 $bus_left $bus_bottom $bus_right $bus_top
    capbank_pin vg 1 m3 $bus_left $bus_bottom [expr {$bus_left + 0.6}] $bus_top

    # Join the bottom plates on metal5
    set strap_bottom [expr {$plate_bottom + 1.2 + [lindex $unit_sides 0] - 0.5}]
    set strap_top [expr {$plate_bottom + 1.2 + $widest + 1.0}]
    set strap_right [expr {$last_x + $widest / 2.0 + 0.6}]
    capbank_rect m5 [expr {$main_x + $main_side / 2.0}] $strap_bottom $strap_right $strap_top
    capbank_pin out 2 m5 [expr {$strap_right - 1.0}] $strap_bottom $strap_right $strap_top

    # Tie the guard rings to vss on metal1
    capbank_rect m1 [expr {$reset_x - 1.28}] $vss_bottom [expr {$last_x + 1.28}] $vss_top
    capbank_pin vss 4 m1 [expr {$reset_x - 1.28}] $vss_bottom [expr {$reset_x - 0.28}] $vss_top

    select top cell
}

# OTA core with CMFB

# Snap to the 5 nm grid
proc ota_snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Paint one rectangle, corners in um
proc ota_rect {layer x1 y1 x2 y2} {
    box values [ota_snap [expr {min($x1, $x2)}]]um [ota_snap [expr {min($y1, $y2)}]]um \
        [ota_snap [expr {max($x1, $x2)}]]um [ota_snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Draw a via of the kit's minimum size centred on a point
proc ota_via {level x y} {
    box values [ota_snap [expr {$x - 0.105}]]um [ota_snap [expr {$y - 0.105}]]um \
        [ota_snap [expr {$x + 0.105}]]um [ota_snap [expr {$y + 0.105}]]um
    # The kit's via procedures measure the box in internal units
    units internal
    switch $level {
        1 { sg13g2::via1_draw vert }
        2 { sg13g2::via2_draw }
        3 { sg13g2::via3_draw }
        4 { sg13g2::via4_draw }
    }
    units microns
}

# Place a kit device by its centre
proc ota_place {name type x y parameters} {
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name {*}$parameters
    select cell $name
    set bounds [box values]
    set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    move to [ota_snap [expr {$x - $half_width}]]um [ota_snap [expr {$y - $half_height}]]um
    select clear
}

# Record a pin: net, kind, x, then y (or the usable band for a contact) and row
proc ota_pin {net kind x y row} {
    global ota_pins
    lappend ota_pins [list $net $kind $x $y $row]
}

# Place a MOS row device and record its pins.
# contacts holds a net for each diffusion contact from the left, gates a net
# and side (t or b) for each finger, or one entry for fingers joined in metal.
proc ota_mos {name kind length width fingers x y contacts gates} {
    set pitch [expr {$length + 0.38}]
    set parameters [list w $width l $length nf $fingers guard 1 doports 0 viasrc 80 viadrn 80]
    if {[llength $gates] == 1 && $fingers > 1} {
        lappend parameters conn_gates 1
    } else {
        lappend parameters conn_gates 0
    }
    ota_place $name sg13_lv_$kind $x $y $parameters
    set band [expr {0.4 * ($width - 0.14) - 0.15}]

    # Record the contacts
    for {set index 0} {$index <= $fingers} {incr index} {
        set net [lindex $contacts $index]
        if {$net ne "-"} {
            ota_pin $net sd [expr {$x + ($index - $fingers / 2.0) * $pitch}] $band $y
        }
    }

    # Record the gates.
    # Short gates with their own pads have too little metal2, so both pads
    # are drawn longer, out over the ring, and the pin moves to the far end.
    set gate_y [expr {$width / 2.0 + 0.22}]
    set own_pads [expr {$length < 1.0 && ([llength $gates] > 1 || $fingers == 1)}]
    set pad [expr {max(0.1, $length / 2.0 - 0.11)}]
    for {set index 0} {$index < $fingers} {incr index} {
        set entry [lindex $gates [expr {min($index, [llength $gates] - 1)}]]
        lassign [split $entry :] net side
        set sign [expr {$side eq "t" ? 1 : -1}]
        set gate_x [expr {$x + ($index + 0.5 - $fingers / 2.0) * $pitch}]
        if {$own_pads} {
            foreach end {1 -1} {
                ota_rect m2 [expr {$gate_x - $pad}] [expr {$y + $end * ($gate_y - 0.145)}] \
                    [expr {$gate_x + $pad}] [expr {$y + $end * ($gate_y + 0.7 + 0.145)}]
            }
            set pin_y [expr {$y + $sign * ($gate_y + 0.7)}]
        } else {
            set pin_y [expr {$y + $sign * $gate_y}]
        }
        if {$net ne "-"} { ota_pin $net gate $gate_x $pin_y $y }
    }

    # Tie the guard ring to its supply on the top side
    set supply [expr {$kind eq "nmos" ? "vss" : "vdd"}]
    set ring_x [expr {$x - $fingers / 2.0 * $pitch - 0.35}]
    set ring_inner [expr {$y + $width / 2.0 + 0.51}]
    set via_y [expr {$y + $width / 2.0 + 1.6}]
    ota_rect m1 [expr {$ring_x - 0.15}] $ring_inner [expr {$ring_x + 0.15}] [expr {$via_y + 0.15}]
    ota_via 1 $ring_x $via_y
    ota_rect m2 [expr {$ring_x - 0.145}] [expr {$via_y - 0.26}] [expr {$ring_x + 0.145}] [expr {$via_y + 0.26}]
    ota_via 2 $ring_x $via_y
    ota_pin $supply fixed $ring_x $via_y $y
}

# Place rppd bars joined in series, all tops at one height.
# lengths holds each bar's length; the bars are joined alternately at the
# bottom and the top, and the two free ends are returned with their heads.
proc ota_resistor {name x top lengths pitch} {
    set count [llength $lengths]
    set bottom $top
    for {set index 0} {$index < $count} {incr index} {
        set length [lindex $lengths $index]
        set bar_x [expr {$x + $index * $pitch}]
        ota_place ${name}_$index rppd $bar_x [expr {$top - $length / 2.0}] \
            [list w 0.5 l $length bar 0 guard 0 doports 0 vias 0]
        set bottom [expr {min($bottom, $top - $length)}]
        lappend heads [list $bar_x [expr {$top + 0.27}] [expr {$top - $length - 0.27}]]
    }

    # Join the heads in metal1
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lindex $heads $index] x1 top1 bottom1
        lassign [lindex $heads [expr {$index + 1}]] x2 top2 bottom2
        if {$index % 2 == 0} {
            set y1 $bottom1
            set y2 $bottom2
        } else {
            set y1 $top1
            set y2 $top2
        }
        ota_rect m1 [expr {min($x1, $x2) - 0.23}] [expr {$y1 - 0.18}] [expr {max($x1, $x2) + 0.23}] [expr {$y1 + 0.18}]
        if {$y2 != $y1} {
            ota_rect m1 [expr {$x2 - 0.23}] [expr {min($y1, $y2) - 0.18}] [expr {$x2 + 0.23}] [expr {max($y1, $y2) + 0.18}]
        }
    }
    lassign [lindex $heads 0] first_x first_top
    lassign [lindex $heads end] last_x last_top last_bottom
    set last_head [expr {($count - 1) % 2 == 0 ? $last_bottom : $last_top}]
    return [list [list $first_x $first_top] [list $last_x $last_head]]
}

# Bring a resistor end up to a metal3 track
proc ota_res_end {net end track} {
    lassign $end x head
    ota_rect m1 [expr {$x - 0.23}] [expr {$head - 0.18}] [expr {$x + 0.23}] [expr {$head + 0.18}]
    ota_via 1 $x $head
    ota_rect m2 [expr {$x - 0.15}] [expr {min($head, $track) - 0.25}] [expr {$x + 0.15}] [expr {max($head, $track) + 0.25}]
    ota_via 2 $x $track
    ota_pin $net fixed $x $track res
}

# Route: a metal3 strap for each net in each row, metal4 trunks across rows
proc ota_route {trunks pairs} {
    global ota_pins ota_rows
    set offsets {0 0.6 -0.6 1.2 -1.2 1.8 -1.8 2.4 -2.4 3.0 -3.0 3.6 -3.6}

    # Group the pins by row, net and kind
    set groups [dict create]
    set bands [dict create]
    foreach pin $ota_pins {
        lassign $pin net kind x y row
        if {$kind eq "sd"} {
            set key [list $row $net sd]
            dict lappend groups $key $x
            if {![dict exists $bands $key] || $y < [dict get $bands $key]} { dict set bands $key $y }
        } else {
            dict lappend groups [list $row $net $kind $y] $x
        }
    }

    # Span each strap to its nearest trunk, and make the pairs mirror images
    set spans [dict create]
    set reached [dict create]
    dict for {key xs} $groups {
        set net [lindex $key 1]
        set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set nearest ""
        foreach trunk_x [dict get $trunks $net] {
            if {$nearest eq "" || abs($trunk_x - $centre) < abs($nearest - $centre)} { set nearest $trunk_x }
        }
        if {[lindex $key 2] eq "tie"} { set nearest [dict get $trunks $net] }
        dict set reached $key $nearest
        set all [concat $xs $nearest]
        dict set spans $key [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
    }
    foreach {left right} $pairs {
        dict for {key span} $spans {
            if {[lindex $key 1] ne $left || [lindex $key 2] ne "sd"} continue
            set other [lreplace $key 1 1 $right]
            if {![dict exists $spans $other]} continue
            set reach [tcl::mathfunc::max [expr {abs([lindex $span 0])}] [expr {abs([lindex $span 1])}] \
                {*}[lmap v [dict get $spans $other] {expr {abs($v)}}]]
            dict set spans $key [list -$reach $reach]
            dict set spans $other [list -$reach $reach]
        }
    }

    # Check that straps at fixed heights meet no other net's
    set fixed [dict create]
    dict for {key span} $spans {
        lassign $key row net kind fixed_y
        if {$kind eq "sd" || $kind eq "end"} continue
        if {[dict exists $fixed $fixed_y]} {
            foreach {other other_span} [dict get $fixed $fixed_y] {
                if {$other ne $net && [lindex $span 0] < [lindex $other_span 1] + 0.8 && [lindex $span 1] > [lindex $other_span 0] - 0.8} {
                    error "$net and $other meet at y $fixed_y"
                }
            }
        }
        dict lappend fixed $fixed_y $net $span
    }

    # Give each source and drain net a track, first fit by interval
    set used [dict create]
    set vias [dict create]
    dict for {key span} $spans {
        lassign $key row net kind fixed_y
        lassign $span x1 x2
        set xs [dict get $groups $key]
        if {$kind eq "end"} {
            dict lappend vias $net [list [dict get $reached $key] $fixed_y end]
            continue
        }
        if {$kind eq "sd"} {
            set band [dict get $bands $key]
            set chosen ""
            foreach offset $offsets {
                if {abs($offset) > $band} continue
                set free 1
                if {[dict exists $used $row/$offset]} {
                    foreach interval [dict get $used $row/$offset] {
                        if {$x1 < [lindex $interval 1] + 0.8 && $x2 > [lindex $interval 0] - 0.8} { set free 0 }
                    }
                }
                if {$free} { set chosen $offset; break }
            }
            if {$chosen eq ""} { error "no track for $net in row $row" }
            dict lappend used $row/$chosen [list $x1 $x2]
            set track_y [expr {$row + $chosen}]
        } else {
            set track_y $fixed_y
        }
        if {$x2 - $x1 < 0.3} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.15}]
            set x2 [expr {$middle + 0.15}]
        }
        ota_rect m3 [expr {$x1 - 0.15}] [expr {$track_y - 0.15}] [expr {$x2 + 0.15}] [expr {$track_y + 0.15}]
        if {$kind ne "fixed" && $kind ne "tie"} {
            foreach x $xs { ota_via 2 $x $track_y }
        }
        foreach trunk_x [dict get $reached $key] {
            dict lappend vias $net [list $trunk_x $track_y]
        }
    }

    # Draw the trunks, which may share a column only where their heights do not meet
    set columns {}
    dict for {net points} $vias {
        set ys [lmap point $points {lindex $point 1}]
        foreach trunk_x [lsort -unique [lmap point $points {lindex $point 0}]] {
            set low [tcl::mathfunc::min {*}$ys]
            set high [tcl::mathfunc::max {*}$ys]
            foreach column $columns {
                lassign $column other other_x other_low other_high
                if {abs($other_x - $trunk_x) < 0.79 && $low < $other_high + 1.0 && $high > $other_low - 1.0} {
                    error "trunks of $net and $other meet near x $trunk_x"
                }
            }
            lappend columns [list $net $trunk_x $low $high]
        }
    }
    dict for {net points} $vias {
        foreach trunk_x [dict get $trunks $net] {
            set ys {}
            foreach point $points {
                if {[lindex $point 0] == $trunk_x} {
                    if {[lindex $point 2] ne "end"} { ota_via 3 $trunk_x [lindex $point 1] }
                    lappend ys [lindex $point 1]
                }
            }
            if {$ys eq ""} continue
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [tcl::mathfunc::max {*}$ys]
            if {$y2 - $y1 < 0.3} {
                set y1 [expr {$y1 - 0.15}]
                set y2 [expr {$y2 + 0.15}]
            }
            ota_rect m4 [expr {$trunk_x - 0.15}] [expr {$y1 - 0.15}] [expr {$trunk_x + 0.15}] [expr {$y2 + 0.15}]
        }
    }
    return $vias
}

proc draw_dabif_ota_core {} {
    global ota_pins ota_extblock
    set ota_pins {}
    set ota_extblock {}

    # Place the top sources and the top mirror reference, ABBA units of two fingers
    puts "ota_core: placing devices"
    ota_mos m3m4 pmos 1 10 16 0 98 \
        {vdd foldp vdd foldn vdd foldn vdd foldp vdd foldp vdd foldn vdd foldn vdd foldp vdd} {vbp:t}
    ota_mos mb2 pmos 1 10 1 13.67 98 {vbpd vdd} {vbp:t}

    # Place the CMFB sources between the CMFB loads
    ota_mos m16 pmos 0.5 10 1 -5.02 84 {dref vdd} {dref:t}
    ota_mos m5m6 pmos 0.5 10 6 0 84 {foldp vdd foldn vdd foldp vdd foldn} {vcmfb:t}
    ota_mos m17 pmos 0.5 10 1 5.02 84 {vdd vcmfb} {vcmfb:t}

    # Place the output PMOS cascodes and their bias copies
    ota_mos m7a pmos 0.15 10 2 -3.53 70 {foldp outp foldp} {vbpc:t}
    ota_mos m8 pmos 0.15 10 4 0 70 {foldn outn foldn outn foldn} {vbpc:t}
    ota_mos m7b pmos 0.15 10 2 3.53 70 {foldp outp foldp} {vbpc:t}
    ota_mos mb4 pmos 0.15 10 1 6.265 70 {vbpc pcs} {vbpc:t}
    ota_mos mb5 pmos 0.15 10 1 8.735 70 {vbnc pcr} {vbpc:t}

    # Place the input cascodes
    ota_mos m19a nmos 0.5 10 2 -4.58 56 {dp foldp dp} {pcg:t}
    ota_mos m18 nmos 0.5 10 4 0 56 {dn foldn dn foldn dn} {pcg:t}
    ota_mos m19b nmos 0.5 10 2 4.58 56 {dp foldp dp} {pcg:t}

    # Place the input pair, ABBA units of two fingers between dummies, and the replica
    set contacts {tail}
    set gates {-}
    foreach unit {A B B A A B B A A B B A A B B A} {
        lappend contacts tail [expr {$unit eq "A" ? "dn" : "dp"}]
        set gate [expr {$unit eq "A" ? "inp:t" : "inn:b"}]
        lappend gates $gate $gate
    }
    lappend contacts tail tail
    lappend gates -
    ota_mos m1m2 nmos 1 10 34 0 42 $contacts $gates

    # Tie each dummy gate to the tail contact beside it, in metal2
    foreach side {-1 1} {
        set contact_x [expr {$side * 17 * 1.38}]
        set gate_x [expr {$side * 16.5 * 1.38}]
        ota_rect m2 [expr {$contact_x - 0.1}] 45.9 [expr {$contact_x + 0.1}] 47.365
        ota_rect m2 [expr {$contact_x - $side * 0.1}] 47.075 [expr {$gate_x + $side * 0.39}] 47.365
    }
    ota_mos mr nmos 1 10 2 -26.78 42 {vbp rc vbp} {inp:t inn:b}

    # Place the tail and the mirror units on ibias
    ota_mos m0 nmos 0.5 10 15 0 28 {vss tail vss tail vss tail vss tail vss tail vss tail vss tail vss tail} {ibias:t}
    ota_mos m11m12 nmos 0.5 10 4 -10.3 28 {sinkp vss sinkn vss sinkp} {ibias:t}
    ota_mos mb0 nmos 0.5 10 1 8.98 28 {rd vss} {ibias:t}
    ota_mos mb1 nmos 0.5 10 1 11.8 28 {rcs vss} {ibias:t}
    ota_mos m15 nmos 0.5 10 1 14.62 28 {cts vss} {ibias:t}
    ota_mos mb3 nmos 0.5 10 2 17.88 28 {vss - pcd} {ibias:t}

    # Place the output NMOS cascodes and their bias
    ota_mos m9a nmos 1 10 2 -6.08 14 {sinkp outp sinkp} {vbnc:t}
    ota_mos m10 nmos 1 10 4 0 14 {sinkn outn sinkn outn sinkn} {vbnc:t}
    ota_mos m9b nmos 1 10 2 6.08 14 {sinkp outp sinkp} {vbnc:t}
    ota_mos mc0 nmos 1 10 2 10.78 14 {rd ibias rd} {vbnc:t}
    ota_mos mb6 nmos 1 10 1 14.79 14 {vbnc ncs} {vbnc:t}

    # Place the CMFB pair, mirrored about the axis
    ota_mos m13m14 nmos 1 10 2 0 0 {dref ctail vcmfb} {cmg:t vcm:b}

    # Place the switches
    ota_mos sw1 nmos 0.13 5 1 -8 -11 {ibias vss} {enb:t}
    ota_mos sw2 nmos 0.13 5 1 -5.55 -11 {vbnc vss} {enb:t}
    ota_mos sw9 nmos 0.13 5 1 -3.1 -11 {pcs vss} {enb:t}
    ota_mos invn nmos 0.13 5 1 -0.65 -11 {enb vss} {en:b}
    ota_mos sw11 nmos 0.13 5 1 -3.1 -20 {ctail cts} {en:b}
    ota_mos sw12 nmos 0.13 5 1 1.8 -20 {vbpc pcd} {en:b}
    ota_mos sw10 nmos 0.13 5 1 4.25 -20 {rc rcs} {en:b}
    ota_mos sw4 pmos 0.13 5 1 -8 -29 {vbp vdd} {en:t}
    ota_mos sw5 pmos 0.13 5 1 -5.55 -29 {vbpc vdd} {en:t}
    ota_mos sw6 pmos 0.13 5 1 -3.1 -29 {vcmfb vdd} {en:t}
    ota_mos sw7 pmos 0.13 5 1 -0.65 -29 {dref vdd} {en:t}
    ota_mos invp pmos 0.13 5 1 -0.65 -38 {enb vdd} {en:t}
    ota_mos sw8 pmos 0.13 5 1 1.8 -38 {pct vdd} {enb:b}

    # Place the sense resistors, 30 bars of 130 um each side, mirrored
    set bars [lrepeat 30 130]
    set left [ota_resistor rs1 -32 103 $bars -1.2]
    set right [ota_resistor rs2 32 103 $bars 1.2]
    ota_res_end outp [lindex $left 0] 105.8
    ota_res_end outn [lindex $right 0] 105.8
    ota_res_end cms [lindex $left 1] 107.0
    ota_res_end cms [lindex $right 1] 107.0
    lappend ota_extblock {-67.25 -27.7 -31.55 103.7} {31.55 -27.7 67.25 103.7}

    # Place the sense capacitors and take their top plates to the output trunks.
    # The top plate leaves through TopMetal2, because Magic takes TopMetal1
    # that runs off the plate for unrelated metal beside the MIM (MIM.e).
    foreach {name side net} {cs1 -1 outp cs2 1 outn} {
        set centre [expr {$side * 14}]
        ota_place $name cap_cmim $centre 116 {w 14 l 14 doports 0}
        set land [expr {$side * 2.4}]
        ota_rect m7 [expr {$centre + $side * 1.1}] 115.0 [expr {$land - $side * 1.1}] 117.2
        ota_rect via6 [expr {$centre - 0.95}] 115.15 [expr {$centre + 0.95}] 117.05
        ota_rect via6 [expr {$land - 0.95}] 115.15 [expr {$land + 0.95}] 117.05
        ota_rect m6 [expr {$land - 1.1}] 112.3 [expr {$land + 1.1}] 117.2
        box values [ota_snap [expr {$land - 0.31}]]um 112.69um [ota_snap [expr {$land + 0.31}]]um 113.31um
        units internal
        sg13g2::via5_draw
        units microns
        ota_rect m5 [expr {$land - 0.5}] 111.2 [expr {$land + 0.5}] 113.6
        ota_via 4 $land 111.6
        ota_pin $net end $land 111.6 caps

        # Take the bottom plate down to the common-mode sense strap
        ota_rect m5 [expr {$centre - 0.4}] 107.3 [expr {$centre + 0.4}] 108.6
        ota_via 4 $centre 107.6
        ota_rect m4 [expr {$centre - 0.25}] 106.8 [expr {$centre + 0.25}] 107.8
        ota_via 3 $centre 107.0
    }

    # Place the bias resistors
    set end [ota_resistor rbp -6.0 -46 {30} 1.2]
    ota_res_end vbpd [lindex $end 0] -43.6
    ota_res_end vbp [lindex $end 1] -84.0
    set end [ota_resistor rpc1 -4.8 -46 {37.5 37.5} 1.2]
    ota_res_end pct [lindex $end 0] -44.2
    set end [ota_resistor rpc2 -2.4 -46 {35} 1.2]

    # Join rpc1 and rpc2 at pcg over their tops
    ota_rect m1 -3.83 -45.91 -2.17 -45.55
    ota_res_end pcg [lindex $end 0] -44.8
    ota_res_end pcs [lindex $end 1] -84.6
    set end [ota_resistor rpr -1.2 -46 {36.665 36.665 36.665} 1.2]
    ota_res_end vdd [lindex $end 0] -43.0
    ota_res_end pcr [lindex $end 1] -85.2
    set end [ota_resistor rnc 2.4 -46 {37.5 37.5} 1.2]
    ota_res_end ncs [lindex $end 0] -43.0
    ota_res_end vss [lindex $end 1] -45.4
    lappend ota_extblock {-6.45 -83.6 4.05 -45.3}

    # Join the two trunks of each supply
    ota_pin vdd tie 0 125.0 ties
    ota_pin vss tie 0 -88.0 ties

    # Route on trunk columns, differential pairs mirrored about the axis
    puts "ota_core: routing"
    set trunks [dict create \
        tail 0 ctail 0 cmg -0.8 vcm 0.8 inn -1.6 inp 1.6 outp -2.4 outn 2.4 \
        foldp -3.2 foldn 3.2 dp -4.0 dn 4.0 sinkp -4.8 sinkn 4.8 dref -5.6 vcmfb 5.6 \
        ibias 7.0 vbnc 7.8 vbpc 8.6 vbp 9.4 vbpd 10.2 rd 11.0 rcs 11.8 rc 12.6 cts 13.4 \
        pcd 14.2 pcs 15.0 pcr 15.8 ncs 16.6 pcg 17.4 pct 18.2 enb 19.0 en 19.8 \
        cms -6.4 vdd {-23.0 23.0} vss {-23.8 23.8}]
    set pairs {inn inp outp outn foldp foldn dp dn sinkp sinkn}
    set points [ota_route $trunks $pairs]

    # Label the ports on their trunks
    set index 0
    foreach net {vdd vss inp inn outp outn vcm ibias en cms cmg} {
        lassign [lindex [dict get $points $net] 0] x y
        box values [ota_snap [expr {$x - 0.1}]]um [ota_snap [expr {$y - 0.1}]]um [ota_snap [expr {$x + 0.1}]]um [ota_snap [expr {$y + 0.1}]]um
        label $net c metal4
        select area label
        port make [incr index]
        select clear
    }
}

# Add the rppd implant block (EXTBlock, 111/0) to a written cell.
# Magic leaves this layer out of its GDS. draw_dabif_ota_core leaves the
# rectangles in ota_extblock, in um.
proc ota_add_extblock {path} {
    global ota_extblock env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
layer = layout.layer(111, 0)
values = [float(value) for value in sys.argv[2:]]
for index in range(0, len(values), 4):
    top.shapes(layer).insert(db.DBox(*values[index:index + 4]))
layout.write(sys.argv[1])
}
    exec $python -c $code $path {*}[concat {*}$ota_extblock]
}

# Draw each cell, write its GDS and check it in Magic
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build layout]
file mkdir $folder
set failed 0
foreach cell {dabif_ota_core dabif_capbank} {
    puts "dabif_core: drawing $cell"
    cellname create $cell
    load $cell
    units microns
    snap internal
    if {[catch draw_$cell message]} {
        puts "dabif_core: $cell: $::errorInfo"
        exit 2
    }
    load $cell
    select top cell
    gds write [file join $folder $cell.gds]
    puts "dabif_core: wrote [file join $folder $cell.gds]"

    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    puts "dabif_core: $cell Magic DRC errors $errors"
    foreach {rule boxes} [drc listall why] {
        puts "dabif_core:   [llength $boxes] x $rule, first at [lindex $boxes 0] um"
    }
    if {$errors != 0} {
        set failed 1
    }
}

# Add the layers that Magic leaves out of its GDS
ota_add_extblock [file join $folder dabif_ota_core.gds]
exit $failed

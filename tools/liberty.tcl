# Liberty constraint reader

namespace eval liberty {
    namespace export read_file hold_ns
}

# Read a Liberty file into a string
proc liberty::read_file {path} {
    if {![file isfile $path]} {
        error "liberty: no such file: $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Index of the brace that closes the group opened at index open
proc liberty::closing {text open} {
    set depth 0
    set position $open
    while {[regexp -start $position -indices {[{}]} $text found]} {
        set index [lindex $found 0]
        if {[string index $text $index] eq "\{"} {
            incr depth
        } else {
            incr depth -1
        }
        if {$depth == 0} {
            return $index
        }
        set position [expr {$index + 1}]
    }
    error "liberty: unbalanced braces"
}

# Top-level groups of a body as a list of {type name body}, and the body's own
# attributes with those groups cut out
proc liberty::children {body} {
    set groups {}
    set own ""
    set position 0
    while {[regexp -start $position -indices {([A-Za-z_]\w*)\s*\(([^(){};]*)\)\s*\{} $body whole type name]} {
        set open [lindex $whole 1]
        set close [closing $body $open]
        append own [string range $body $position [expr {[lindex $whole 0] - 1}]] "\n"
        lappend groups [list [string range $body {*}$type] \
            [string trim [string range $body {*}$name] " \t\n\""] \
            [string range $body [expr {$open + 1}] [expr {$close - 1}]]]
        set position [expr {$close + 1}]
    }
    append own [string range $body $position end]
    if {[string first "\}" $own] >= 0} {
        error "liberty: unbalanced braces"
    }
    return [list $groups $own]
}

# The one child group of a given type and name
proc liberty::child {body type name what} {
    set found {}
    foreach group [lindex [children $body] 0] {
        lassign $group kind label inner
        if {$kind eq $type && $label eq $name} {
            lappend found $inner
        }
    }
    if {[llength $found] != 1} {
        error "liberty: [llength $found] groups $type ($name) in $what, expected one"
    }
    return [lindex $found 0]
}

# A simple attribute of a group's own text, with its quotes removed
proc liberty::attribute {own name} {
    if {![regexp -line "(?:^|\[;\\s\])$name\\s*:\\s*(\[^;\]*?)\\s*;" $own -> value]} {
        return ""
    }
    return [string trim $value "\""]
}

# Scale from the library's time unit to ns
proc liberty::time_scale {own} {
    set unit [attribute $own time_unit]
    if {$unit eq ""} {
        error "liberty: the library gives no time_unit"
    }
    if {![regexp {^(1|10|100)\s*(ps|ns|us)$} $unit -> count prefix]} {
        error "liberty: unreadable time_unit '$unit'"
    }
    return [expr {$count * [dict get {ps 1e-3 ns 1.0 us 1e3} $prefix]}]
}

# Every number of a table's values
proc liberty::table_values {body what} {
    if {![regexp {values\s*\(([^()]*)\)\s*;} $body -> list]} {
        error "liberty: no values in $what"
    }
    set numbers {}
    foreach row [regexp -all -inline {"[^"]*"} $list] {
        foreach item [split [string trim $row "\""] ,] {
            set item [string trim $item]
            if {![string is double -strict $item] || [string match -nocase *nan* $item]
                || [string match -nocase *inf* $item]} {
                error "liberty: unreadable value '$item' in $what"
            }
            lappend numbers $item
        }
    }
    if {![llength $numbers]} {
        error "liberty: empty values in $what"
    }
    return $numbers
}

# Largest hold of a cell's pin against the rising edge of a clock pin, in ns.
# Returns a dict with the largest of each constraint table found (rise, fall)
# and the largest of all (largest).
proc liberty::hold_ns {text cell pin clock} {
    set text [string map [list "\\\n" " " "\\\r\n" " "] $text]
    regsub -all {/\*.*?\*/} $text " " text

    # Find the library and its unit
    if {![regexp -indices {\mlibrary\s*\([^()]*\)\s*\{} $text header]} {
        error "liberty: no library group"
    }
    set open [lindex $header 1]
    set library [string range $text [expr {$open + 1}] [expr {[closing $text $open] - 1}]]
    set scale [time_scale [lindex [children $library] 1]]

    # Find the cell by its header
    set pattern "\\mcell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\\{"
    set headers [regexp -all -indices -inline $pattern $library]
    if {[llength $headers] != 1} {
        error "liberty: [llength $headers] cells named $cell, expected one"
    }
    set open [lindex $headers 0 1]
    set body [string range $library [expr {$open + 1}] [expr {[closing $library $open] - 1}]]

    # Collect the hold arcs of the pin
    set pin_body [child $body pin $pin "cell $cell"]
    set result [dict create]
    set arcs 0
    foreach group [lindex [children $pin_body] 0] {
        lassign $group kind label inner
        if {$kind ne "timing"} {
            continue
        }
        lassign [children $inner] tables own
        if {[attribute $own timing_type] ne "hold_rising" || [attribute $own related_pin] ne $clock} {
            continue
        }
        incr arcs
        foreach kind {rise_constraint fall_constraint} edge {rise fall} {
            foreach table $tables {
                lassign $table type label values
                if {$type ne $kind} {
                    continue
                }
                set largest [tcl::mathfunc::max {*}[table_values $values "$cell $pin $kind"]]
                set largest [expr {$largest * $scale}]
                if {![dict exists $result $edge] || $largest > [dict get $result $edge]} {
                    dict set result $edge $largest
                }
            }
        }
    }
    if {$arcs == 0} {
        error "liberty: no hold_rising arc of $cell $pin against $clock"
    }
    if {![dict size $result]} {
        error "liberty: the hold arc of $cell $pin holds no constraint table"
    }
    dict set result largest [tcl::mathfunc::max {*}[dict values $result]]
    return $result
}

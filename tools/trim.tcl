# Notch trim search

namespace eval trim {
    namespace export search notch_hz
}

# Read the notch frequency that an AC deck printed
proc trim::notch_hz {text} {
    if {![regexp -line {^notch_hz\s*=\s*(\S+)} $text -> frequency]} {
        error "trim: the ngspice output holds no notch_hz"
    }
    if {![string is double -strict $frequency] || [string match -nocase *nan* $frequency]
        || [string match -nocase *inf* $frequency] || $frequency <= 0} {
        error "trim: the notch frequency is not a positive number: '$frequency'"
    }
    return $frequency
}

# Find the code whose notch error lies nearest the target.
# measure is a command prefix that takes a code and returns the notch error in
# percent at the search temperature. The notch falls as the code adds
# capacitance, so the search bisects for the crossing of the target and keeps
# the nearer of the two codes around it. Ends are returned when the target lies
# outside the range.
proc trim::search {measure {target 0.0} {low 0} {high 15}} {
    set errors [dict create]
    set offset [list trim::offset $measure $target errors]

    if {[{*}$offset $low] <= [{*}$offset $high]} {
        error "trim: the notch does not fall from code $low to code $high"
    }
    if {[{*}$offset $low] <= 0} {
        set best $low
    } elseif {[{*}$offset $high] >= 0} {
        set best $high
    } else {
        while {$high - $low > 1} {
            set middle [expr {($low + $high) / 2}]
            if {[{*}$offset $middle] > 0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set best $low
        if {abs([{*}$offset $high]) < abs([{*}$offset $low])} {
            set best $high
        }
    }
    return [dict create code $best error [dict get $errors $best] errors $errors]
}

# Measure a code once and return its error less the target
proc trim::offset {measure target table code} {
    upvar 1 $table errors
    if {![dict exists $errors $code]} {
        set value [{*}$measure $code]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "trim: code $code gave no notch error: '$value'"
        }
        dict set errors $code $value
    }
    expr {[dict get $errors $code] - $target}
}

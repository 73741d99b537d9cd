# ------------------------------------------------------------------------------
# trim.tcl    Arm trim codes and imbalance from readings
# ------------------------------------------------------------------------------

namespace eval trim {
    variable largest 15
}

# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
# ngspice prints a vector as "name = value". A name that is absent, printed
# twice or not followed by a number is an error, never a default.

proc trim::reading {text name} {
    set found [regexp -all -inline -line "^[string tolower $name] = (\\S+)\\s*$" [string tolower $text]]
    if {[llength $found] == 0} {
        error "no reading of $name"
    }
    if {[llength $found] > 2} {
        error "$name is read more than once"
    }
    set value [lindex $found 1]
    number $value $name
    return [expr {double($value)}]
}

proc trim::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$what is '$value', not a number"
    }
}

proc trim::positive {value what} {
    number $value $what
    if {!($value > 0)} {
        error "$what is $value, not a positive current or drop"
    }
}

# ------------------------------------------------------------------------------
# Imbalance
# ------------------------------------------------------------------------------
# Difference of the p and n arm over their mean, in percent, positive when the
# p arm carries more. The sense pins give each arm's feed resistor drop as
# the supply pin less the sense pin.

proc trim::imbalance_pct {p n} {
    positive $p "p arm"
    positive $n "n arm"
    return [expr {200.0 * ($p - $n) / ($p + $n)}]
}

proc trim::sense_imbalance_pct {supply sense_p sense_n} {
    foreach value [list $supply $sense_p $sense_n] {
        number $value "sense reading"
    }
    return [imbalance_pct [expr {$supply - $sense_p}] [expr {$supply - $sense_n}]]
}

# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
# A signed code counts steps taken off the p arm when positive and off the n
# arm when negative, so a stage's reading falls as its code rises. The pins
# carry the magnitude in bits 0 to 3 and the sign in bit 4.
#
# The search halves a bracket of codes on the sign of each reading. The
# bracket's low end has a positive reading and its high end a reading at or
# below zero, and it starts one code beyond either end of the range, where the
# readings stand for plus and minus infinity. Five readings close it to two
# neighbouring codes, whatever the step of the part, and the one read nearer
# zero is kept.

proc trim::start {} {
    variable largest
    return [list [expr {-$largest - 1}] [expr {$largest + 1}]]
}

proc trim::check_bracket {bracket} {
    variable largest
    if {[llength $bracket] != 2} {
        error "bracket '$bracket' is not two codes"
    }
    lassign $bracket low high
    if {![string is integer -strict $low] || ![string is integer -strict $high]
            || $low < -$largest - 1 || $high > $largest + 1 || $high <= $low} {
        error "bracket '$bracket' is not a rising pair of codes"
    }
}

proc trim::closed {bracket} {
    check_bracket $bracket
    lassign $bracket low high
    return [expr {$high - $low == 1}]
}

# Code to read next, the middle of the bracket rounded down
proc trim::probe {bracket} {
    check_bracket $bracket
    if {[closed $bracket]} {
        error "bracket '$bracket' is closed"
    }
    lassign $bracket low high
    return [expr {($low + $high) >> 1}]
}

proc trim::narrow {bracket code reading} {
    check_bracket $bracket
    number $reading reading
    lassign $bracket low high
    if {![string is integer -strict $code] || $code <= $low || $code >= $high} {
        error "code '$code' is not inside bracket '$bracket'"
    }
    if {$reading > 0} {
        return [list $code $high]
    }
    return [list $low $code]
}

# The end of a closed bracket read nearer zero. readings holds code and
# reading pairs, and an end beyond the range is never chosen.
proc trim::choose {bracket readings} {
    variable largest
    if {![closed $bracket]} {
        error "bracket '$bracket' is not closed"
    }
    set best ""
    foreach code $bracket {
        if {abs($code) > $largest} {
            continue
        }
        if {![dict exists $readings $code]} {
            error "code $code of bracket '$bracket' was never read"
        }
        set reading [dict get $readings $code]
        number $reading reading
        if {$best eq "" || abs($reading) < abs([dict get $readings $best])} {
            set best $code
        }
    }
    return $best
}

proc trim::bits {code} {
    variable largest
    if {![string is integer -strict $code] || abs($code) > $largest} {
        error "code '$code' is outside -$largest to $largest"
    }
    set magnitude [expr {abs($code)}]
    set bits {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend bits [expr {($magnitude >> $bit) & 1}]
    }
    lappend bits [expr {$code < 0}]
    return $bits
}

proc trim::worst {values} {
    if {[llength $values] == 0} {
        error "no imbalance to judge"
    }
    set worst 0.0
    foreach value $values {
        number $value imbalance
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

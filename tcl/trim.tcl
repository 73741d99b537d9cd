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
# arm when negative. The pins carry the magnitude in bits 0 to 3 and the sign
# in bit 4. The known curve lists code and reading change pairs from code 0 to
# 15 and is interpolated between them, because the arm line's source
# resistance falls as the legs draw more, so later steps are smaller.

proc trim::clamp {code} {
    variable largest
    return [expr {max(-$largest, min($largest, $code))}]
}

proc trim::check_curve {curve} {
    variable largest
    if {[llength $curve] < 4 || [llength $curve] % 2} {
        error "trim curve '$curve' is not code and change pairs"
    }
    set last_code -1
    set last_change -1.0
    foreach {code change} $curve {
        if {![string is integer -strict $code]} {
            error "trim curve code '$code' is not an integer"
        }
        number $change "trim curve change"
        if {$code <= $last_code || $change <= $last_change} {
            error "trim curve '$curve' does not rise"
        }
        set last_code $code
        set last_change $change
    }
    if {[lindex $curve 0] != 0 || [lindex $curve 1] != 0 || $last_code != $largest} {
        error "trim curve '$curve' does not run from code 0 to $largest"
    }
}

# Known curves of both stages from the table of runs/trim_curve.txt: the
# 27 C reading change of codes 1 to 15 of each stage, with code 0 at 0. Rows
# start with the stage and a code; other lines are passed over. A garbled
# row, or a table without every code of both stages, fails.
proc trim::curves_from_table {text} {
    variable largest
    set curves [dict create drv {0 0.0} pa {0 0.0}]
    set stage_of [dict create Driver drv PA pa]
    foreach line [split $text \n] {
        if {![regexp {^(Driver|PA)\s+-?\d+(\s|$)} $line]} {
            continue
        }
        if {[llength $line] != 7} {
            error "trim table: cannot read '$line'"
        }
        set code [lindex $line 1]
        set change [lindex $line 3]
        if {![string is integer -strict $code]} {
            error "trim table code '$code' is not an integer"
        }
        foreach value [lrange $line 2 end] {
            number $value "trim table figure"
        }
        if {$code > 0} {
            dict lappend curves [dict get $stage_of [lindex $line 0]] $code $change
        }
    }
    dict for {stage curve} $curves {
        check_curve $curve
        if {[llength $curve] != 2 * ($largest + 1)} {
            error "trim table: $stage lacks a code of 1 to $largest"
        }
    }
    return $curves
}

# Reading change of a signed code, positive codes lowering the reading
proc trim::effect {curve code} {
    set magnitude [expr {abs($code)}]
    set sign [expr {$code < 0 ? -1.0 : 1.0}]
    foreach {low low_change} [lrange $curve 0 end-2] {high high_change} [lrange $curve 2 end] {
        if {$high eq ""} {
            break
        }
        if {$magnitude >= $low && $magnitude <= $high} {
            return [expr {$sign * ($low_change + ($high_change - $low_change) * ($magnitude - $low) / double($high - $low))}]
        }
    }
    error "code $code is outside the trim curve"
}

# The code whose known change brings the reading nearest zero
proc trim::code_for {imbalance curve} {
    variable largest
    number $imbalance imbalance
    check_curve $curve
    set best 0
    for {set code -$largest} {$code <= $largest} {incr code} {
        if {abs($imbalance - [effect $curve $code]) < abs($imbalance - [effect $curve $best])} {
            set best $code
        }
    }
    return $best
}

# One step either way when the confirming reading says it lands nearer zero.
# The curve is scaled by the change that the code really made, because unit
# legs carry their own mismatch.
proc trim::confirm {code zero residual curve} {
    if {![string is integer -strict $code]} {
        error "code '$code' is not an integer"
    }
    number $zero "zero reading"
    number $residual residual
    check_curve $curve
    set scale 1.0
    if {$code != 0} {
        set seen [expr {($zero - $residual) / [effect $curve $code]}]
        if {$seen >= 0.5 && $seen <= 2.0} {
            set scale $seen
        }
    }
    set best $code
    set best_residual [expr {abs($residual)}]
    foreach next [list [clamp [expr {$code - 1}]] [clamp [expr {$code + 1}]]] {
        set predicted [expr {abs($zero - $scale * [effect $curve $next])}]
        if {$predicted < $best_residual} {
            set best $next
            set best_residual $predicted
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

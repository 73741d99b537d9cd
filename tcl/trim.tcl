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
# in bit 4.

proc trim::clamp {code} {
    variable largest
    return [expr {max(-$largest, min($largest, $code))}]
}

proc trim::code_for {imbalance step} {
    number $imbalance imbalance
    positive $step "trim step"
    return [clamp [expr {int(round($imbalance / $step))}]]
}

# One step more or less when the confirming reading is off by over half a step
proc trim::confirm {code residual step} {
    if {![string is integer -strict $code]} {
        error "code '$code' is not an integer"
    }
    number $residual residual
    positive $step "trim step"
    if {$residual > $step / 2.0} {
        incr code
    } elseif {$residual < -$step / 2.0} {
        incr code -1
    }
    return [clamp $code]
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

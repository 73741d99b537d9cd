# ------------------------------------------------------------------------------
# measure.tcl    Figures from the bench data files
# ------------------------------------------------------------------------------

namespace eval measure {
    variable pi 3.14159265358979323846
}

# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------
# One header line of column names, then numeric rows of the same width.

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] < 2} {
        error "$path holds no data rows"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path has no header line"
        }
    }
    set width [llength $names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $row has [llength $fields] fields, header has $width"
        }
        foreach name $names value $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name [expr {double($value)}]
        }
    }
    return $columns
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column '$name' (have: [dict keys $table])"
    }
    return [dict get $table $name]
}

# ------------------------------------------------------------------------------
# Scalars and picks
# ------------------------------------------------------------------------------

proc measure::db10 {ratio} {
    if {$ratio <= 0} { error "dB of a non-positive ratio $ratio" }
    return [expr {10.0 * log10($ratio)}]
}

proc measure::db20 {magnitude} {
    if {$magnitude <= 0} { error "dB of a non-positive magnitude $magnitude" }
    return [expr {20.0 * log10($magnitude)}]
}

proc measure::lowest {values} {
    if {[llength $values] == 0} { error "no values to pick from" }
    return [tcl::mathfunc::min {*}$values]
}

proc measure::highest {values} {
    if {[llength $values] == 0} { error "no values to pick from" }
    return [tcl::mathfunc::max {*}$values]
}

proc measure::mean {values} {
    if {[llength $values] == 0} { error "mean of no values" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Values whose abscissa lies in [low, high]
proc measure::in_band {abscissa values low high} {
    set picked {}
    foreach x $abscissa y $values {
        if {$x >= $low && $x <= $high} {
            lappend picked $y
        }
    }
    if {[llength $picked] == 0} {
        error "no point between $low and $high"
    }
    return $picked
}

# ------------------------------------------------------------------------------
# Complex numbers as {re im}
# ------------------------------------------------------------------------------

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc measure::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc measure::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# ------------------------------------------------------------------------------
# Two-port figures
# ------------------------------------------------------------------------------

# Rollett stability factor. A two-port with no reverse or forward
# transmission is stable for any termination, so it gets a large k.
proc measure::rollett_k {s11 s21 s12 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set loop [cabs [cmul $s12 $s21]]
    if {$loop < 1e-15} {
        return 1e9
    }
    set m11 [cabs $s11]
    set m22 [cabs $s22]
    set md [cabs $delta]
    return [expr {(1.0 - $m11*$m11 - $m22*$m22 + $md*$md) / (2.0 * $loop)}]
}

# Parameter PREFIX of a mixed-mode table, point by point, as complex pairs
proc measure::sparameter {table prefix} {
    set result {}
    foreach re [column $table ${prefix}_re] im [column $table ${prefix}_im] {
        lappend result [list $re $im]
    }
    return $result
}

proc measure::k_curve {table mode} {
    set k {}
    foreach s11 [sparameter $table ${mode}11] s21 [sparameter $table ${mode}21] \
            s12 [sparameter $table ${mode}12] s22 [sparameter $table ${mode}22] {
        lappend k [rollett_k $s11 $s21 $s12 $s22]
    }
    return $k
}

proc measure::db_curve {table name} {
    set curve {}
    foreach value [sparameter $table $name] {
        lappend curve [db20 [cabs $value]]
    }
    return $curve
}

# ------------------------------------------------------------------------------
# Power sweep
# ------------------------------------------------------------------------------

proc measure::check_ascending {values what} {
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] <= [lindex $values [expr {$i - 1}]]} {
            error "$what is not in ascending order"
        }
    }
}

# Output power where the gain has fallen 1 dB below the gain of the lowest
# drive level. The gain is interpolated through the three levels nearest the
# crossing, because a chord of the concave gain curve reads low at 3 to 4 dB
# steps. Two levels fall back to a straight line.
proc measure::op1db {pin pout} {
    if {[llength $pin] != [llength $pout] || [llength $pin] < 2} {
        error "power sweep needs two or more levels"
    }
    check_ascending $pin "input power"
    set gains {}
    foreach in $pin out $pout {
        lappend gains [expr {$out - $in}]
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    set count [llength $pin]
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $gains $k] <= $target} {
            break
        }
    }
    if {$k == $count} {
        error "gain never fell 1 dB below [format %.2f [lindex $gains 0]] dB"
    }

    # three points about the crossing
    if {$count < 3} {
        set points [list 0 1]
    } elseif {$k + 1 < $count} {
        set points [list [expr {$k - 1}] $k [expr {$k + 1}]]
    } else {
        set points [list [expr {$k - 2}] [expr {$k - 1}] $k]
    }
    set xs {}
    set ys {}
    foreach index $points {
        lappend xs [lindex $pin $index]
        lappend ys [lindex $gains $index]
    }

    # bisection between the bracketing levels
    set low [lindex $pin [expr {$k - 1}]]
    set high [lindex $pin $k]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[lagrange $xs $ys $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high) + $target}]
}

proc measure::lagrange {xs ys x} {
    set sum 0.0
    foreach xi $xs yi $ys {
        set term $yi
        foreach xj $xs {
            if {$xj != $xi} {
                set term [expr {$term * ($x - $xj) / ($xi - $xj)}]
            }
        }
        set sum [expr {$sum + $term}]
    }
    return $sum
}

proc measure::dbm_to_mw {dbm} {
    return [expr {pow(10.0, $dbm / 10.0)}]
}

proc measure::pae_peak {pin pout pdc} {
    set best {}
    foreach in $pin out $pout dc $pdc {
        if {$dc <= 0} { error "non-positive DC power $dc mW" }
        set pae [expr {100.0 * ([dbm_to_mw $out] - [dbm_to_mw $in]) / $dc}]
        if {$best eq "" || $pae > $best} {
            set best $pae
        }
    }
    if {$best eq ""} { error "no power levels" }
    return $best
}

# Staged compression in the chain, in dB of PA input amplitude: the driver's
# 1 dB point (PA input over available drive) less the PA's input 1 dB point
# (output over PA input). Both are read through measure::op1db. A driver that
# stays within 1 dB of its small-signal gain over the levels has no point to
# report, so it fails.
proc measure::staged_margin {drive pa_input output} {
    set count [llength $drive]
    if {[llength $pa_input] != $count || [llength $output] != $count} {
        error "staged margin needs as many PA input and output levels as drive levels"
    }
    if {$count < 3} {
        error "staged margin needs three or more levels"
    }
    foreach value [concat $drive $pa_input $output] {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "staged margin: '$value' is not a finite number"
        }
    }

    if {[catch {op1db $drive $pa_input} driver_point]} {
        error "driver: $driver_point"
    }
    if {[catch {op1db $pa_input $output} pa_output]} {
        error "PA: $pa_output"
    }
    set pa_gain [expr {[lindex $output 0] - [lindex $pa_input 0]}]
    set pa_point [expr {$pa_output - $pa_gain + 1.0}]
    return [expr {$driver_point - $pa_point}]
}

# The same, or its lower bound where the driver stays within 1 dB of its
# small-signal gain over every level: its 1 dB point then lies above the PA
# input of the top level, which stands in for it. Returns the figure and 1
# for a bound or 0 for a reading.
proc measure::staged_margin_or_bound {drive pa_input output} {
    if {![catch {staged_margin $drive $pa_input $output} margin]} {
        return [list $margin 0]
    }
    if {![string match "driver: gain never fell*" $margin]} {
        error $margin
    }
    if {[catch {op1db $pa_input $output} pa_output]} {
        error "PA: $pa_output"
    }
    set pa_gain [expr {[lindex $output 0] - [lindex $pa_input 0]}]
    set pa_point [expr {$pa_output - $pa_gain + 1.0}]
    return [list [expr {[lindex $pa_input end] - $pa_point}] 1]
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# First time y crosses level going up, interpolated
proc measure::rise_time {time values level} {
    set previous_t [lindex $time 0]
    set previous_y [lindex $values 0]
    foreach t [lrange $time 1 end] y [lrange $values 1 end] {
        if {$previous_y < $level && $y >= $level} {
            return [expr {$previous_t + ($level - $previous_y) / ($y - $previous_y) * ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_y $y
    }
    error "never rises through $level"
}

# Mean over the last fraction of the record
proc measure::final_value {time values fraction} {
    set start [expr {[lindex $time end] - $fraction * ([lindex $time end] - [lindex $time 0])}]
    return [mean [in_band $time $values $start [lindex $time end]]]
}

proc measure::value_at {time values instant} {
    set previous_t [lindex $time 0]
    set previous_y [lindex $values 0]
    if {$instant < $previous_t || $instant > [lindex $time end]} {
        error "time $instant lies outside the record"
    }
    foreach t $time y $values {
        if {$t >= $instant} {
            if {$t == $previous_t} { return $y }
            return [expr {$previous_y + ($instant - $previous_t) / ($t - $previous_t) * ($y - $previous_y)}]
        }
        set previous_t $t
        set previous_y $y
    }
}

# Last time after start at which y lies outside tolerance of final, counted
# from start. Zero if it never leaves the band after start.
proc measure::settle_time {time values start final tolerance} {
    set band [expr {abs($final) * $tolerance}]
    set last $start
    foreach t $time y $values {
        if {$t >= $start && abs($y - $final) > $band} {
            set last $t
        }
    }
    if {abs([lindex $values end] - $final) > $band} {
        error "still outside the band at the end of the record"
    }
    return [expr {$last - $start}]
}

# Largest relative excursion from the mean over the last count periods
proc measure::ripple_shift {time values period count} {
    set stop [lindex $time end]
    set start [expr {$stop - $count * $period}]
    if {$start < [lindex $time 0]} {
        error "record shorter than $count periods"
    }
    set window [in_band $time $values $start $stop]
    set average [mean $window]
    set worst 0.0
    foreach y $window {
        set excursion [expr {abs($y - $average)}]
        if {$excursion > $worst} { set worst $excursion }
    }
    return [expr {$worst / abs($average)}]
}

proc measure::half_swing {time values period count} {
    set stop [lindex $time end]
    set window [in_band $time $values [expr {$stop - $count * $period}] $stop]
    return [expr {([highest $window] - [lowest $window]) / 2.0}]
}

# Time from the step until the node has covered 63.2% of its change
proc measure::tau63 {time values step} {
    set initial [value_at $time $values $step]
    set final [final_value $time $values 0.05]
    set change [expr {$final - $initial}]
    if {$change == 0} {
        error "node does not move after the step"
    }
    set level [expr {$initial + (1.0 - exp(-1.0)) * $change}]
    foreach t $time y $values {
        if {$t > $step && ($y - $level) * ($change > 0 ? 1 : -1) >= 0} {
            return [expr {$t - $step}]
        }
    }
    error "node never reaches 63% of its change"
}

# Complex amplitude of the tone at freq over the last count whole periods.
# The step must be uniform, as linearize leaves it.
proc measure::tone {time values freq count} {
    variable pi
    set step [expr {[lindex $time 1] - [lindex $time 0]}]
    if {$step <= 0} { error "time does not advance" }
    set samples [expr {int(round($count / ($freq * $step)))}]
    if {$samples < 8 || $samples > [llength $time]} {
        error "record holds fewer than $count periods"
    }
    set first [expr {[llength $time] - $samples}]
    for {set i [expr {$first + 1}]} {$i < [llength $time]} {incr i} {
        set dt [expr {[lindex $time $i] - [lindex $time [expr {$i - 1}]]}]
        if {abs($dt - $step) > 1e-3 * $step} {
            error "time step is not uniform"
        }
    }
    set re 0.0
    set im 0.0
    foreach t [lrange $time $first end] y [lrange $values $first end] {
        set phase [expr {2.0 * $pi * $freq * $t}]
        set re [expr {$re + $y * cos($phase)}]
        set im [expr {$im - $y * sin($phase)}]
    }
    return [list [expr {2.0 * $re / $samples}] [expr {2.0 * $im / $samples}]]
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
# The loop gain is the return ratio, positive at low frequency for negative
# feedback. Its phase is unwrapped from the lowest frequency, and the margin
# at each unity crossing is 180 degrees plus that phase, interpolated in log
# frequency. A loop whose gain never reaches unity has nothing to lose, so it
# reports 180 degrees.

proc measure::phase_margin {frequency re im} {
    variable pi
    if {[llength $frequency] < 2 || [llength $frequency] != [llength $re]
        || [llength $re] != [llength $im]} {
        error "loop gain needs two or more points of equal length"
    }
    check_ascending $frequency frequency
    if {[lindex $re 0] <= 0} {
        error "loop gain is not negative feedback at the lowest frequency"
    }

    set magnitude {}
    set phase {}
    set previous 0.0
    foreach x $re y $im {
        set angle [expr {atan2($y, $x) * 180.0 / $pi}]
        while {$angle - $previous > 180.0} { set angle [expr {$angle - 360.0}] }
        while {$angle - $previous < -180.0} { set angle [expr {$angle + 360.0}] }
        lappend magnitude [expr {hypot($x, $y)}]
        lappend phase $angle
        set previous $angle
    }

    set margins {}
    for {set i 1} {$i < [llength $frequency]} {incr i} {
        set m0 [lindex $magnitude [expr {$i - 1}]]
        set m1 [lindex $magnitude $i]
        if {($m0 - 1.0) * ($m1 - 1.0) > 0 || $m0 == $m1} {
            continue
        }
        set weight [expr {log($m0) / (log($m0) - log($m1))}]
        set p0 [lindex $phase [expr {$i - 1}]]
        set p1 [lindex $phase $i]
        lappend margins [expr {180.0 + $p0 + $weight * ($p1 - $p0)}]
    }
    if {[llength $margins] == 0} {
        if {[lindex $magnitude end] > 1.0} {
            error "loop gain is still above unity at the highest frequency"
        }
        return 180.0
    }
    return [lowest $margins]
}

# ------------------------------------------------------------------------------
# Post-script support
# ------------------------------------------------------------------------------

proc measure::read_text {path} {
    if {[catch {open $path r} handle]} {
        error "cannot read $path"
    }
    try {
        return [read $handle]
    } finally {
        close $handle
    }
}

# The host models of benches/host.spice for a deck of a command bench, whose
# models come from $SIGNOFF_HEADER
proc measure::host_models {root} {
    set kept {}
    foreach line [split [read_text [file join $root benches host.spice]] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

proc measure::data_path {name} {
    global argv env
    if {[llength $argv] > 0} {
        return [lindex $argv 0]
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set and no data file was given"
    }
    return [file join $env(SIGNOFF_DIR) $name]
}

proc measure::report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Run body; on any error say why and exit non-zero
proc measure::guard {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

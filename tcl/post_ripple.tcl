# ------------------------------------------------------------------------------
# post_ripple.tcl    Rail rejection of each trim case
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# The deck writes ripple_CASE.dat and ripple_CASE_tone.dat for each case into
# its run folder. A folder given as the argument is read instead.
proc case_file {name} {
    global argv env
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        error "SIGNOFF_DIR is not set and no folder was given"
    }
    return [file join $folder $name]
}

measure::guard {
    set frequency 1e6
    if {[info exists ::env(SIGNOFF_RIPPLE_FREQ)]} {
        set frequency $::env(SIGNOFF_RIPPLE_FREQ)
    }
    set period [expr {1.0 / $frequency}]

    set shifts {}
    foreach case {zero full} {
        set table [measure::read_table [case_file ripple_$case.dat]]
        set time [measure::column $table time]
        set shift [expr {100.0 * [measure::ripple_shift $time [measure::column $table ipa] $period 3]}]
        lappend shifts $shift
        measure::report ic_shift_${case}_pct $shift
        measure::report vcas_ripple_${case}_mv \
            [expr {1e3 * [measure::half_swing $time [measure::column $table vcas] $period 3]}]

        # parts in phase with the rail ripple, a sine, and in quadrature
        set tone [measure::read_table [case_file ripple_${case}_tone.dat]]
        set steps [measure::column $tone time]
        set uniform [measure::column $tone ipa]
        set stop [lindex $steps end]
        set average [measure::mean [measure::in_band $steps $uniform [expr {$stop - 3 * $period}] $stop]]
        lassign [measure::tone $steps $uniform $frequency 3] real imaginary
        measure::report ic_inphase_${case}_pct [expr {-100.0 * $imaginary / $average}]
        measure::report ic_quadrature_${case}_pct [expr {100.0 * $real / $average}]
    }

    measure::report ic_shift_pct [measure::highest $shifts]
}

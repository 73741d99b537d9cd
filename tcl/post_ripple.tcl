# ------------------------------------------------------------------------------
# post_ripple.tcl    Rail rejection from ripple.dat
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

measure::guard {
    set table [measure::read_table [measure::data_path ripple.dat]]
    set time [measure::column $table time]
    set frequency 1e6
    if {[info exists ::env(SIGNOFF_RIPPLE_FREQ)]} {
        set frequency $::env(SIGNOFF_RIPPLE_FREQ)
    }
    set period [expr {1.0 / $frequency}]
    set current [measure::column $table ipa]

    measure::report ic_shift_pct [expr {100.0 * [measure::ripple_shift $time $current $period 3]}]
    measure::report vcas_ripple_mv [expr {1e3 * [measure::half_swing $time [measure::column $table vcas] $period 3]}]

    # Parts in phase with the rail ripple, a sine, and in quadrature
    set tone [measure::read_table [measure::data_path ripple_tone.dat]]
    set steps [measure::column $tone time]
    set uniform [measure::column $tone ipa]
    set stop [lindex $steps end]
    set average [measure::mean [measure::in_band $steps $uniform [expr {$stop - 3 * $period}] $stop]]
    lassign [measure::tone $steps $uniform $frequency 3] real imaginary
    measure::report ic_inphase_pct [expr {-100.0 * $imaginary / $average}]
    measure::report ic_quadrature_pct [expr {100.0 * $real / $average}]
}

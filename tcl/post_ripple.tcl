# ------------------------------------------------------------------------------
# post_ripple.tcl    Rail rejection from ripple.dat
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

measure::guard {
    set table [measure::read_table [measure::data_path ripple.dat]]
    set time [measure::column $table time]

    measure::report ic_shift_pct [expr {100.0 * [measure::ripple_shift $time [measure::column $table ipa] 1e-6 3]}]
    measure::report vcas_ripple_mv [expr {1e3 * [measure::half_swing $time [measure::column $table vcas] 1e-6 3]}]
}

# ------------------------------------------------------------------------------
# post_wakeup.tcl    Settling and ready time from wakeup.dat
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

measure::guard {
    set table [measure::read_table [measure::data_path wakeup.dat]]
    set time [measure::column $table time]
    set enable [measure::column $table en]
    set current [measure::column $table ipa]
    set ready [measure::column $table ready]

    set enable_edge [measure::rise_time $time $enable [expr {[measure::highest $enable] / 2.0}]]
    set ready_edge [measure::rise_time $time $ready [expr {[measure::highest $ready] / 2.0}]]
    set final [measure::final_value $time $current 0.05]
    set at_ready [measure::value_at $time $current $ready_edge]

    measure::report settle_ns [expr {1e9 * [measure::settle_time $time $current $enable_edge $final 0.02]}]
    measure::report ready_ns [expr {1e9 * ($ready_edge - $enable_edge)}]
    measure::report ready_error_pct [expr {100.0 * abs($at_ready - $final) / abs($final)}]
}

# ------------------------------------------------------------------------------
# post_system.tcl    Gain of the woken macro from system.dat
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

measure::guard {
    set table [measure::read_table [measure::data_path system.dat]]
    set time [measure::column $table time]
    set ready [measure::column $table ready]

    # The gain counts only if the sequencer raised ready
    set peak [measure::highest $ready]
    if {$peak < 0.5 || [lindex $ready end] < $peak / 2.0} {
        error "ready never rose, so the macro was not woken"
    }

    set source [measure::tone $time [measure::column $table vs] 79e9 80]
    set output [measure::tone $time [measure::column $table vout] 79e9 80]
    measure::report gain_db [measure::db20 [expr {2.0 * [measure::cabs $output] / [measure::cabs $source]}]]
}

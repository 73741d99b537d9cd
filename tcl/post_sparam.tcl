# ------------------------------------------------------------------------------
# post_sparam.tcl    Gain, stability and match from sparam.dat
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

measure::guard {
    set table [measure::read_table [measure::data_path sparam.dat]]
    set frequency [measure::column $table frequency]

    set gain [measure::db_curve $table sdd21]
    set match [measure::db_curve $table sdd11]
    set k_diff [measure::k_curve $table sdd]
    set k_common [measure::k_curve $table scc]

    set gain_band [measure::in_band $frequency $gain 76e9 81e9]
    set match_band [measure::in_band $frequency $match 76e9 81e9]

    measure::report gain_min_db [measure::lowest $gain_band]
    measure::report gain_79_db [measure::lowest [measure::in_band $frequency $gain 78.9e9 79.1e9]]
    measure::report s11_max_db [measure::highest $match_band]
    measure::report k_min [measure::lowest [measure::in_band $frequency $k_diff 1e9 200e9]]
    measure::report k_cm_min [measure::lowest [measure::in_band $frequency $k_common 1e9 200e9]]
}

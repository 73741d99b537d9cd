# ------------------------------------------------------------------------------
# post_stage_sparam.tcl    Stability of one stage between its networks
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

measure::guard {
    set table [measure::read_table [measure::data_path stage_sparam.dat]]
    set frequency [measure::column $table frequency]

    set k_diff [measure::k_curve $table sdd]
    set k_common [measure::k_curve $table scc]

    measure::report k_min [measure::lowest [measure::in_band $frequency $k_diff 1e9 200e9]]
    measure::report k_cm_min [measure::lowest [measure::in_band $frequency $k_common 1e9 200e9]]
}

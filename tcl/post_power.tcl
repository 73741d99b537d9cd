# ------------------------------------------------------------------------------
# post_power.tcl    Compression, PAE and stress from power.dat
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

measure::guard {
    set table [measure::read_table [measure::data_path power.dat]]
    set pin [measure::column $table pin_dbm]
    set pout [measure::column $table pout_dbm]
    set pdc [measure::column $table pdc_mw]

    measure::report gain_ss_db [expr {[lindex $pout 0] - [lindex $pin 0]}]
    measure::report op1db_dbm [measure::op1db $pin $pout]
    measure::report psat_dbm [measure::highest $pout]
    measure::report pae_peak_pct [measure::pae_peak $pin $pout $pdc]
    measure::report vcb_max_v [measure::highest [measure::column $table vcb_max_v]]
    measure::report ibcb_min_ua [measure::lowest [measure::column $table ibcb_min_ua]]

    # A driver that stays within 1 dB over the levels gives the margin's lower
    # bound, with staged_margin_bound 1. A sweep that cannot give either
    # leaves both out, so that the row fails as not measured while the
    # figures above still stand.
    if {[catch {
        set pa_input [lmap amplitude [measure::column $table pa_in_v] {measure::db20 $amplitude}]
        measure::staged_margin_or_bound $pin $pa_input $pout
    } margin]} {
        puts stderr "staged_margin_db not read: $margin"
    } else {
        measure::report staged_margin_db [lindex $margin 0]
        measure::report staged_margin_bound [lindex $margin 1]
    }
}

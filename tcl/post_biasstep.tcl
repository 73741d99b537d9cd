# ------------------------------------------------------------------------------
# post_biasstep.tcl    Largest bias time constant from biasstep.dat
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

measure::guard {
    set table [measure::read_table [measure::data_path biasstep.dat]]
    set time [measure::column $table time]
    set nodes [lrange [dict keys $table] 1 end]
    if {[llength $nodes] == 0} {
        error "biasstep.dat holds no node columns"
    }

    set worst 0.0
    foreach node $nodes {
        set tau [measure::tau63 $time [measure::column $table $node] 5e-7]
        puts [format "# %-16s %.3f ns" $node [expr {1e9 * $tau}]]
        if {$tau > $worst} { set worst $tau }
    }
    measure::report tau_max_ns [expr {1e9 * $worst}]
}

# ------------------------------------------------------------------------------
# seqflow.tcl    Stock OpenROAD flow, DRC and corner timing of the sequencer
# ------------------------------------------------------------------------------
# Command bench: tclsh flow/seqflow.tcl, from the project's root, with
# SIGNOFF_DIR set. Every step works under SIGNOFF_DIR.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl seqreport.tcl]

set corners  {slow fast}
set rc_scale [dict create slow 1.11 fast 0.89]
set design   sequencer
set platform ihp-sg13g2

proc run_logged {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        error "[lindex $args 0] failed, see $log"
    }
}

proc minutes_since {start} {
    return [expr {([clock milliseconds] - $start) / 60000.0}]
}

proc seqflow {} {
    global root corners rc_scale design platform env

    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set, so the flow has nowhere to run outside the project"
    }
    set work [file normalize [file join $env(SIGNOFF_DIR) flow]]
    file delete -force $work
    file mkdir $work
    cd $work

    # Yosys's abc hangs where TMPDIR is long and TERM is dumb or unset
    set env(TMPDIR) /tmp
    set started [clock milliseconds]

    # A calling make -jN leaves its job server in the environment, and under it
    # the flow's floorplan step finds no rule for 2_1_floorplan.sdc, so the flow
    # runs as its own top-level make
    foreach variable {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain env($variable)
    }

    # ------------------------------------------------------------------------------
    # Flow
    # ------------------------------------------------------------------------------

    set make [list make -f $env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
    run_logged [file join $work make.log] {*}$make
    set results [file join $work results $platform $design base]
    set reports [file join $work reports $platform $design base]
    set logs    [file join $work logs $platform $design base]
    set flow_minutes [minutes_since $started]

    set libraries [dict create]
    foreach corner $corners {
        set name [string toupper $corner]_LIB_FILES
        set printed [exec {*}$make print-$name 2>@1]
        if {![regexp -line "^$name: (\\S+)\\s*$" $printed -> path] || ![file readable $path]} {
            error "no single Liberty file for corner $corner in '$printed'"
        }
        dict set libraries $corner $path
    }

    # ------------------------------------------------------------------------------
    # Routing and DRC violations
    # ------------------------------------------------------------------------------
    # The count adds the detailed router's violations to those of the kit's
    # KLayout DRC on the final GDS. Density is left to the whole macro, because
    # a lone 140 um block can't meet it.

    set route [seqreport::route_violations \
        [measure::read_text [file join $reports 5_route_drc.rpt]] \
        [measure::read_text [file join $logs 5_2_route.log]]]

    set drc_folder [file join $work drc]
    file mkdir $drc_folder
    set drc_started [clock milliseconds]
    run_logged [file join $drc_folder run_drc.log] \
        python3 $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \
        --path=[file join $results 6_final.gds] --topcell=$design \
        --run_dir=$drc_folder --mp=2 --no_density
    set databases {}
    foreach path [glob -nocomplain -directory $drc_folder *.lyrdb] {
        lappend databases [measure::read_text $path]
    }
    set drc [seqreport::drc_violations $databases]
    set drc_minutes [minutes_since $drc_started]

    # ------------------------------------------------------------------------------
    # Timing, one corner a session
    # ------------------------------------------------------------------------------

    set timing [file join $work timing]
    file mkdir $timing
    set env(SEQFLOW_ODB)     [file join $results 6_final.odb]
    set env(SEQFLOW_SDC)     [file join $root flow constraint.sdc]
    set env(SEQFLOW_RCX)     [file join $env(FLOW_HOME) platforms $platform rcx_patterns.rules]
    set env(SEQFLOW_REPORTS) $timing
    foreach corner $corners {
        set env(SEQFLOW_CORNER)   $corner
        set env(SEQFLOW_LIBERTY)  [dict get $libraries $corner]
        set env(SEQFLOW_RC_SCALE) [dict get $rc_scale $corner]
        run_logged [file join $timing timing_$corner.log] \
            openroad -no_init -exit [file join $root flow timing.tcl]

        seqreport::setup_clean [measure::read_text [file join $timing check_setup_$corner.rpt]]
        set setup($corner) [seqreport::worst_slack \
            [measure::read_text [file join $timing setup_slack_$corner.rpt]] max]
        set hold($corner) [seqreport::worst_slack \
            [measure::read_text [file join $timing hold_slack_$corner.rpt]] min]
    }

    # ------------------------------------------------------------------------------
    # Figures
    # ------------------------------------------------------------------------------

    puts [format "route_violations = %d" $route]
    puts [format "drc_violations = %d" $drc]
    foreach corner $corners {
        puts [format "setup_slack_%s_ns = %.4f" $corner $setup($corner)]
        puts [format "hold_slack_%s_ns = %.4f" $corner $hold($corner)]
    }
    puts [format "flow_minutes = %.2f" $flow_minutes]
    puts [format "drc_minutes = %.2f" $drc_minutes]
    puts [format "run_minutes = %.2f" [minutes_since $started]]

    puts [format "violations = %d" [expr {$route + $drc}]]
    puts [format "setup_slack_ns = %.4f" [seqreport::least [lmap corner $corners {set setup($corner)}]]]
    puts [format "hold_slack_ns = %.4f" [seqreport::least [lmap corner $corners {set hold($corner)}]]]
}

if {[catch seqflow message]} {
    puts stderr "error: $message"
    exit 1
}

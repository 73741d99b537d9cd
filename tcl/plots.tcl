# ------------------------------------------------------------------------------
# plots.tcl    Datasheet plots from a sign-off run
# ------------------------------------------------------------------------------
# Usage: tclsh tcl/plots.tcl [SPEC_FOLDER]
# SPEC_FOLDER is build/signoff/ondavo/spec of a signoff run. The ripple sweep
# comes from runs/ripple_sweep.txt.

source [file join [file dirname [info script]] measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff ondavo spec]}]]
set work [file join $root build plots]
set plots [file join $root doc plots]

set largest_png 60000
set terminal "set terminal pngcairo size 640,400 font 'Sans,9' linewidth 1.2"

set colours [dict create \
    tt            "#000000" \
    slow          "#1f5fbf" \
    fast          "#c0392b" \
    slow_temp_125 "#d98c00"]
set titles [dict create \
    tt            "tt" \
    slow          "slow" \
    fast          "fast" \
    slow_temp_125 "slow, 125 C"]

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc run_table {bench run name} {
    global folder
    return [measure::read_table [file join $folder $bench $run $name]]
}

proc write_columns {name columns} {
    global work
    set path [file join $work $name]
    set handle [open $path w]
    set count [llength [lindex $columns 0]]
    foreach column $columns {
        if {[llength $column] != $count} { error "$name: columns of unequal length" }
    }
    for {set i 0} {$i < $count} {incr i} {
        set fields {}
        foreach column $columns { lappend fields [format %.6g [lindex $column $i]] }
        puts $handle [join $fields " "]
    }
    close $handle
    return $path
}

proc style {run {titled 1}} {
    global colours titles
    set title [expr {$titled ? "title '[dict get $titles $run]'" : "notitle"}]
    return "lc rgb '[dict get $colours $run]' $title"
}

# Each plot is drawn in the work folder, and all of them reach doc/plots only
# when every plot has been drawn, so a failed run leaves no mixed set.
proc draw {name lines} {
    global work terminal largest_png drawn
    set png [file join $work $name.png]
    set script [file join $work $name.gp]
    set handle [open $script w]
    puts $handle [join [list $terminal "set output '$png'" {*}$lines "unset output"] \n]
    close $handle
    exec gnuplot $script 2>@ stderr
    set size [file size $png]
    if {$size > $largest_png} {
        error "$png is $size bytes, more than $largest_png"
    }
    lappend drawn $png
}

# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

proc sparam_plots {} {
    set corners {tt slow fast}
    set data [dict create]
    foreach run $corners {
        set table [run_table sparam $run sparam.dat]
        set frequency [lmap f [measure::column $table frequency] {expr {$f / 1e9}}]
        dict set data $run [write_columns sparam_$run.dat [list $frequency \
            [measure::db_curve $table sdd21] [measure::db_curve $table sdd11] \
            [measure::k_curve $table sdd] [measure::k_curve $table scc]]]
    }

    set common [list \
        "set xrange \[1:200\]" \
        "set xtics 20" \
        "set mxtics 2" \
        "set xlabel 'Frequency (GHz)'" \
        "set grid xtics ytics lt 1 lc rgb '#e0e0e0' lw 0.6" \
        "set object 1 rectangle from 76,graph 0 to 81,graph 1 behind fillcolor rgb '#e8e8e8' fillstyle solid noborder" \
        "set key bottom right box opaque spacing 1.1"]

    set lines $common
    lappend lines "set ylabel 'dB'" "set yrange \[-50:40\]" "set ytics 10" \
        "set title 'Differential gain |Sdd21| (solid) and input match |Sdd11| (dashed)'" \
        "set label 1 '76 to 81 GHz' at 83,-44 left"
    set curves {}
    foreach run $corners {
        lappend curves "'[dict get $data $run]' using 1:2 with lines dt 1 [style $run]"
    }
    foreach run $corners {
        lappend curves "'[dict get $data $run]' using 1:3 with lines dt 2 [style $run 0]"
    }
    lappend lines "plot [join $curves {, }]"
    draw sparam $lines

    set lines $common
    lappend lines "set ylabel 'Rollett k'" "set logscale y" "set yrange \[0.5:1e5\]" \
        "set format y '10^{%L}'" \
        "set title 'Rollett k, differential (solid) and common mode (dashed)'" \
        "set label 1 'k = 1' at 150,1.5 left" \
        "set key at graph 0.97,graph 0.45 right top box opaque spacing 1.1"
    set curves {"1 with lines dt 3 lc rgb '#808080' notitle"}
    foreach run $corners {
        lappend curves "'[dict get $data $run]' using 1:4 with lines dt 1 [style $run]"
    }
    foreach run $corners {
        lappend curves "'[dict get $data $run]' using 1:5 with lines dt 2 [style $run 0]"
    }
    lappend lines "plot [join $curves {, }]"
    draw stability $lines
}

# ------------------------------------------------------------------------------
# Power sweep
# ------------------------------------------------------------------------------

proc power_plot {} {
    set runs {tt slow fast slow_temp_125}
    set data [dict create]
    foreach run $runs {
        set table [run_table power $run power.dat]
        set pin [measure::column $table pin_dbm]
        set pout [measure::column $table pout_dbm]
        set gain {}
        set pae {}
        foreach in $pin out $pout dc [measure::column $table pdc_mw] {
            if {$dc <= 0} { error "power/$run: non-positive DC power $dc mW" }
            lappend gain [expr {$out - $in}]
            lappend pae [expr {100.0 * ([measure::dbm_to_mw $out] - [measure::dbm_to_mw $in]) / $dc}]
        }
        dict set data $run [write_columns power_$run.dat [list $pin $pout $gain $pae]]
    }

    set lines [list \
        "set multiplot layout 1,2 title 'Power sweep at 79 GHz, 100 ohm differential'" \
        "set xlabel 'Available input power (dBm)'" \
        "set xrange \[-40:0\]" \
        "set xtics 10" \
        "set grid xtics ytics lt 1 lc rgb '#e0e0e0' lw 0.6" \
        "unset key" \
        "set ylabel 'Output power (dBm, solid), gain (dB, dashed)'" \
        "set yrange \[-15:35\]" \
        "set ytics 5"]
    set curves {}
    foreach run $runs {
        lappend curves "'[dict get $data $run]' using 1:2 with lines dt 1 [style $run 0]"
    }
    foreach run $runs {
        lappend curves "'[dict get $data $run]' using 1:3 with lines dt 2 [style $run 0]"
    }
    lappend lines "plot [join $curves {, }]"

    lappend lines "set ylabel 'PAE (%)'" "set yrange \[0:25\]" "set key top left box opaque spacing 1.1"
    set curves {}
    foreach run $runs {
        lappend curves "'[dict get $data $run]' using 1:4 with lines [style $run]"
    }
    lappend lines "plot [join $curves {, }]" "unset multiplot"
    draw power $lines
}

# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
# Time runs from the en edge at the macro, as the wakeup row counts it.

proc wakeup_plot {} {
    set corners {tt slow fast}
    set data [dict create]
    set largest 0.0
    foreach run $corners {
        set table [run_table wakeup $run wakeup.dat]
        set time [measure::column $table time]
        set enable [measure::column $table en]
        set edge [measure::rise_time $time $enable [expr {[measure::highest $enable] / 2.0}]]
        set columns {{} {} {}}
        foreach t $time current [measure::column $table ipa] ready [measure::column $table ready] {
            set since [expr {($t - $edge) * 1e9}]
            if {$since < -20 || $since > 160} { continue }
            lset columns 0 end+1 $since
            lset columns 1 end+1 [expr {$current * 1e3}]
            lset columns 2 end+1 $ready
        }
        if {[llength [lindex $columns 0]] < 2} { error "wakeup/$run holds no record around the en edge" }
        set largest [expr {max($largest, [measure::highest [lindex $columns 1]])}]
        dict set data $run [write_columns wakeup_$run.dat $columns]
    }

    set lines [list \
        "set multiplot" \
        "set xrange \[-20:160\]" \
        "set xtics 20" \
        "set grid xtics ytics lt 1 lc rgb '#e0e0e0' lw 0.6" \
        "set lmargin 10" \
        "set rmargin 3" \
        "set arrow 1 from 100,graph 0 to 100,graph 1 nohead dt 3 lc rgb '#808080'" \
        "set size 1,0.68" \
        "set origin 0,0.32" \
        "set format x ''" \
        "set ylabel 'PA current (mA)'" \
        "set yrange \[-2:[expr {5 * ceil($largest * 1.2 / 5)}]\]" \
        "set title 'Wake-up from power-down, en rising at 0 ns'" \
        "set label 1 'wakeup limit' at 98,graph 0.12 right" \
        "set key bottom right box opaque spacing 1.1"]
    set curves {}
    foreach run $corners {
        lappend curves "'[dict get $data $run]' using 1:2 with lines [style $run]"
    }
    lappend lines "plot [join $curves {, }]"

    lappend lines "unset title" "unset label 1" "set size 1,0.34" "set origin 0,0" \
        "set format x '%g'" "set xlabel 'Time after en (ns)'" "set ylabel 'ready (V)'" \
        "set yrange \[-0.2:1.5\]" "set ytics 0.6" "unset key"
    set curves {}
    foreach run $corners {
        lappend curves "'[dict get $data $run]' using 1:3 with lines [style $run]"
    }
    lappend lines "plot [join $curves {, }]" "unset multiplot"
    draw wakeup $lines
}

# ------------------------------------------------------------------------------
# Ripple sweep
# ------------------------------------------------------------------------------

proc ripple_plot {} {
    global root
    set path [file join $root runs ripple_sweep.txt]
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set corners {}
    foreach line [split $text \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} { continue }
        if {![regexp {^ripple (\S+) ripple_freq=([^:]+): .*ic_shift_zero_pct=([^,]+), .*ic_shift_full_pct=([^,]+),} \
                  $line -> corner frequency zero full]} {
            error "$path: cannot read '$line'"
        }
        if {$corner ni $corners} { lappend corners $corner }
        dict lappend sweep($corner) frequency $frequency
        dict lappend sweep($corner) full $full
        dict lappend sweep($corner) zero $zero
    }
    if {[llength $corners] == 0} { error "$path holds no sweep" }

    set lines [list \
        "set logscale x" \
        "set xrange \[1e4:1e7\]" \
        "set format x '10^{%L}'" \
        "set xlabel 'Rail ripple frequency (Hz), 50 mV peak'" \
        "set ylabel 'PA current shift (%)'" \
        "set yrange \[0:0.5\]" \
        "set ytics 0.1" \
        "set grid xtics ytics mxtics lt 1 lc rgb '#e0e0e0' lw 0.6" \
        "set title 'PA quiescent current against rail ripple, full-scale trim (solid) and code zero (dashed)'" \
        "set label 1 'limit 0.2%' at 1.2e4,0.207 left" \
        "set key top left box opaque spacing 1.1"]
    set curves {"0.2 with lines dt 3 lc rgb '#808080' notitle"}
    foreach corner $corners {
        set file [write_columns ripple_$corner.dat [list [dict get $sweep($corner) frequency] \
            [dict get $sweep($corner) full] [dict get $sweep($corner) zero]]]
        lappend curves "'$file' using 1:2 with linespoints pt 7 ps 0.5 [style $corner]"
        lappend curves "'$file' using 1:3 with lines dt 2 [style $corner 0]"
    }
    lappend lines "plot [join $curves {, }]"
    draw ripple $lines
}

# ------------------------------------------------------------------------------
# All plots
# ------------------------------------------------------------------------------

measure::guard {
    if {![file isdirectory $folder]} { error "no run folder $folder" }
    file mkdir $work $plots
    set drawn {}
    sparam_plots
    power_plot
    wakeup_plot
    ripple_plot
    foreach png $drawn {
        file copy -force $png $plots
        puts "[file join doc plots [file tail $png]]: [file size $png] bytes"
    }
}

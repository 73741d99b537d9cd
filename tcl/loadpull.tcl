# ------------------------------------------------------------------------------
# loadpull.tcl    PA stage load pull at 1 dB compression, 79 GHz
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build loadpull]
set plot [file join $root doc plots loadpull.png]

# Grid of loads at the collector pins, ohm per side
set resistances {15 25 35 50 70}
set reactances  {0 15 30 45 60}
set jobs 2

# Points whose worst collector-base voltage at full drive exceeds this are
# not chosen, which leaves room for the fast corner under the 4 V limit
set vcb_ceiling 3.2

# ------------------------------------------------------------------------------
# Deck of one point
# ------------------------------------------------------------------------------
# The bench's title line stays first, then models and cells, then the rest of
# the bench with the point's load.

proc write_deck {directory rload xload} {
    global root env
    file mkdir $directory
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $directory

    set handle [open [file join $root benches loadpull.sp] r]
    set bench [read $handle]
    close $handle
    set title [lindex [split $bench \n] 0]
    set body [join [lrange [split $bench \n] 1 end] \n]
    regsub -line {^\.param rload .*$} $body ".param rload   = $rload" body
    regsub -line {^\.param xload .*$} $body ".param xload   = $xload" body

    set header [list \
        ".lib cornerHBT.lib hbt_typ" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".lib cornerMOShv.lib mos_tt" \
        ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" \
        ".param vdd=2.5 ldec_scale=1" \
        ".temp 27" \
        ".options reltol=1e-4" \
        ".include [file join $root build xschem pa.spice]" \
        ".include [file join $root spice inductor.spice]"]

    set handle [open [file join $directory loadpull.sp] w]
    puts $handle $title
    puts $handle [join $header \n]
    puts $handle $body
    close $handle
}

# ------------------------------------------------------------------------------
# Runs, two at a time
# ------------------------------------------------------------------------------

proc start {point} {
    global work running rows
    lassign $point rload xload
    set directory [file join $work r${rload}_x${xload}]
    write_deck $directory $rload $xload
    set pipe [open "|sh -c {cd $directory && ngspice -b loadpull.sp 2>&1}" r]
    fconfigure $pipe -blocking 0
    set rows($point) {}
    set running($pipe) $point
    fileevent $pipe readable [list collect $pipe]
}

proc collect {pipe} {
    global running rows done
    set point $running($pipe)
    while {[gets $pipe line] >= 0} {
        if {[regexp {^lp_row\s+(.*)$} $line -> fields]} {
            lappend rows($point) $fields
        }
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            puts stderr "point $point: $message"
        }
        unset running($pipe)
        set done 1
    }
}

set points {}
foreach rload $resistances {
    foreach xload $reactances {
        lappend points [list $rload $xload]
    }
}

set env(PDK) ihp-sg13g2
array set running {}
set queue $points
while {[llength $queue] > 0 || [array size running] > 0} {
    while {[llength $queue] > 0 && [array size running] < $jobs} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait done
}

# ------------------------------------------------------------------------------
# Figures of each point
# ------------------------------------------------------------------------------
# PAE and the collector-base voltage are interpolated at the input power of
# the 1 dB point.

proc interpolate {abscissa values at} {
    foreach x0 [lrange $abscissa 0 end-1] x1 [lrange $abscissa 1 end] \
            y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        if {$at >= $x0 && $at <= $x1} {
            return [expr {$y0 + ($y1 - $y0)*($at - $x0)/($x1 - $x0)}]
        }
    }
    error "$at lies outside the sweep"
}

set results {}
foreach point $points {
    lassign $point rload xload
    if {[llength $rows($point)] < 2} {
        puts stderr "point $point: no power sweep"
        exit 1
    }
    set pin {}; set pout {}; set pdc {}; set vcb {}; set pae {}
    foreach row $rows($point) {
        lassign $row in out dc stress
        lappend pin $in
        lappend pout $out
        lappend pdc $dc
        lappend vcb $stress
        lappend pae [expr {100.0*([measure::dbm_to_mw $out] - [measure::dbm_to_mw $in])/$dc}]
    }
    set gain [expr {[lindex $pout 0] - [lindex $pin 0]}]
    if {[catch {measure::op1db $pin $pout} op1db]} {
        set op1db NaN; set pae1db NaN
    } else {
        set ip1db [expr {$op1db - $gain + 1.0}]
        set pae1db [interpolate $pin $pae $ip1db]
    }
    lappend results [list $rload $xload $gain $op1db $pae1db [measure::highest $pout] \
                         [measure::highest $pae] [lindex $vcb end]]
}

# ------------------------------------------------------------------------------
# Table, choice and plot
# ------------------------------------------------------------------------------

puts "PA stage load pull, tt, 2.5 V, 27 C, 79 GHz, available power -16 to +6 dBm"
puts "Loads at the collector pins, ohm per side; collector to collector is twice."
puts ""
puts [format "%8s %8s %9s %10s %9s %10s %10s %10s" \
          r_ohm x_ohm gain_db op1db_dbm pae1db_pct psat_dbm pae_max_pct vcb_full_v]
set best {}
foreach result $results {
    lassign $result rload xload gain op1db pae1db psat pae_max vcb_full
    puts [format "%8g %8g %9.2f %10.2f %9.2f %10.2f %10.2f %10.2f" {*}$result]
    if {$op1db ne "NaN" && $vcb_full <= $vcb_ceiling} {
        if {$best eq "" || $pae1db > [lindex $best 4]} {
            set best $result
        }
    }
}
puts ""
if {$best eq ""} {
    puts stderr "no load meets the collector-base ceiling of $vcb_ceiling V"
    exit 1
}
puts [format "chosen load: %g + j%g ohm per side (OP1dB %.2f dBm, PAE at OP1dB %.2f %%, full-drive Vcb %.2f V)" \
          {*}[lrange $best 0 1] [lindex $best 3] [lindex $best 4] [lindex $best 7]]

set grid [file join $work grid.dat]
set handle [open $grid w]
set previous {}
foreach result $results {
    lassign $result rload xload gain op1db pae1db
    if {$previous ne "" && $rload != $previous} { puts $handle "" }
    set previous $rload
    puts $handle "$rload $xload $op1db $pae1db"
}
close $handle

set script [file join $work contours.gp]
set handle [open $script w]
puts $handle [join [list \
    "set terminal pngcairo size 900,380 font ',9'" \
    "set output '$plot'" \
    "set multiplot layout 1,2" \
    "set xlabel 'R (ohm per side)'" \
    "set ylabel 'X (ohm per side)'" \
    "set view map" \
    "unset surface" \
    "set contour base" \
    "set cntrparam levels 8" \
    "set key outside right title 'level'" \
    "set label 1 at [lindex $best 0],[lindex $best 1],0 point pointtype 7 pointsize 1.2" \
    "set cntrparam levels incremental 7,1,14" \
    "set title 'Output power at 1 dB compression (dBm)'" \
    "splot '$grid' using 1:2:3 with lines title ''" \
    "set cntrparam levels incremental 6,3,24" \
    "set title 'PAE at 1 dB compression (%)'" \
    "splot '$grid' using 1:2:4 with lines title ''" \
    "unset multiplot"] \n]
close $handle
file mkdir [file dirname $plot]
exec gnuplot $script

# ------------------------------------------------------------------------------
# test_measure.tcl    Known answers for the measurement procedures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
set cases [file join $root tests cases]
set scratch [file join [::tcltest::temporaryDirectory] measure_scratch]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc write_table {name header rows} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle $row
    }
    close $handle
    return $path
}

# Runs a post script on a data file and returns its figures as a dict
proc run_post {script data} {
    global root
    set output [exec tclsh [file join $root tcl $script] $data 2>@1]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc post_fails {script data} {
    global root
    return [catch {exec tclsh [file join $root tcl $script] $data 2>@1}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

set pi 3.14159265358979323846

# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

test read-1 {reads columns by name} -body {
    set path [write_table good.dat "a b" {{1 2} {3 4}}]
    set table [measure::read_table $path]
    list [measure::column $table a] [measure::column $table b]
} -result {{1.0 3.0} {2.0 4.0}}

test read-2 {missing file fails} -body {
    measure::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {no data file*}

test read-3 {ragged row fails} -body {
    measure::read_table [file join $cases power_ragged.dat]
} -returnCodes error -match glob -result {*fields*}

test read-4 {file without header fails} -body {
    measure::read_table [file join $cases power_no_header.dat]
} -returnCodes error -match glob -result {*no header*}

test read-5 {non-numeric value fails} -body {
    measure::read_table [file join $cases power_nan.dat]
} -returnCodes error -match glob -result {*not a number*}

test read-6 {header alone fails} -body {
    measure::read_table [file join $cases power_empty.dat]
} -returnCodes error -match glob -result {*no data rows*}

test read-7 {missing column fails} -body {
    measure::column [measure::read_table [write_table one.dat "a" {1 2}]] b
} -returnCodes error -match glob -result {no column 'b'*}

# ------------------------------------------------------------------------------
# Picks, in both orders
# ------------------------------------------------------------------------------

test pick-1 {lowest in both orders} -body {
    list [measure::lowest {3 -1 2}] [measure::lowest {2 -1 3}] [measure::lowest {-1 3}] [measure::lowest {3 -1}]
} -result {-1 -1 -1 -1}

test pick-2 {highest in both orders} -body {
    list [measure::highest {5 7}] [measure::highest {7 5}]
} -result {7 7}

test pick-3 {band keeps only points inside} -body {
    measure::in_band {70e9 76e9 79e9 81e9 90e9} {1 2 3 4 5} 76e9 81e9
} -result {2 3 4}

test pick-4 {empty band fails} -body {
    measure::in_band {70e9 90e9} {1 2} 76e9 81e9
} -returnCodes error -match glob -result {no point*}

# ------------------------------------------------------------------------------
# Two-port
# ------------------------------------------------------------------------------

# A matched attenuator: S11 = S22 = 0, S21 = S12 = a, so k = (1 + a^4) / (2 a^2)
test kfactor-1 {matched attenuator} -body {
    set a 0.5
    set k [measure::rollett_k {0 0} [list $a 0] [list $a 0] {0 0}]
    near $k [expr {(1 + pow($a, 4)) / (2 * $a * $a)}] 1e-9
} -result 1

# Unilateral gain block: k is unbounded, reported large
test kfactor-2 {unilateral two-port} -body {
    expr {[measure::rollett_k {0.3 0} {5 0} {0 0} {0.2 0}] > 1e6}
} -result 1

# Lossless reciprocal mismatch: k = 1 exactly for a lossless passive two-port
test kfactor-3 {lossless two-port gives k of one} -body {
    set r 0.6
    set t [expr {sqrt(1 - $r*$r)}]
    near [measure::rollett_k [list $r 0] [list 0 $t] [list 0 $t] [list $r 0]] 1.0 1e-9
} -result 1

# An active two-port with strong feedback: |S12 S21| large gives k below one
test kfactor-4 {feedback amplifier is potentially unstable} -body {
    expr {[measure::rollett_k {0.5 0} {4 0} {0.3 0} {0.5 0}] < 1}
} -result 1

test sparam-1 {post script on a known two-port} -body {
    # Sdd21 of 10 (20 dB) at 76 GHz and 8 (18.06 dB) at 81 GHz, 12 at 100 GHz
    set rows {}
    foreach f {1e9 76e9 79e9 81e9 100e9 200e9} g {1 10 9 8 12 0.5} m {0.9 0.1 0.2 0.3 0.9 0.9} {
        lappend rows "$f $m 0 $g 0 0 0 0.1 0 0.2 0 0.5 0 0 0 0.2 0"
    }
    set path [write_table sparam.dat "frequency sdd11_re sdd11_im sdd21_re sdd21_im sdd12_re sdd12_im sdd22_re sdd22_im scc11_re scc11_im scc21_re scc21_im scc12_re scc12_im scc22_re scc22_im" $rows]
    set figures [run_post post_sparam.tcl $path]
    list [near [dict get $figures gain_min_db] [expr {20*log10(8)}] 1e-3] \
         [near [dict get $figures s11_max_db] [expr {20*log10(0.3)}] 1e-3] \
         [near [dict get $figures gain_79_db] [expr {20*log10(9)}] 1e-3] \
         [expr {[dict get $figures k_min] > 1e6}]
} -result {1 1 1 1}

# ------------------------------------------------------------------------------
# Power sweep
# ------------------------------------------------------------------------------

# A soft limiter Pout = G Pin / (1 + Pin/Ps) drops 1 dB at Pin = Ps (10^0.1 - 1),
# where Pout = G Pin / 10^0.1. With G = 20 dB and Ps = 1 mW: OP1dB = 20 + 10 log10(0.2589) - 1.
proc limiter_sweep {} {
    set pin {}
    set pout {}
    for {set dbm -40.0} {$dbm <= 5.0} {set dbm [expr {$dbm + 0.25}]} {
        set p [expr {pow(10, $dbm / 10.0)}]
        lappend pin $dbm
        lappend pout [expr {10 * log10(100.0 * $p / (1 + $p))}]
    }
    return [list $pin $pout]
}

test power-1 {OP1dB of a soft limiter} -body {
    lassign [limiter_sweep] pin pout
    set expected [expr {20 + 10*log10(pow(10, 0.1) - 1) - 1}]
    near [measure::op1db $pin $pout] $expected 0.02
} -result 1

# A straight line between these levels reads 0.27 dB low
test power-1b {OP1dB of a soft limiter read at 4 dB steps} -body {
    set pin {-40 -25 -21 -17 -13 -9 -5 -1}
    set pout {}
    foreach dbm $pin {
        set p [expr {pow(10, $dbm / 10.0)}]
        lappend pout [expr {10 * log10(100.0 * $p / (1 + $p))}]
    }
    set expected [expr {20 + 10*log10(pow(10, 0.1) - 1) - 1}]
    set error [expr {[measure::op1db $pin $pout] - $expected}]
    list [expr {abs($error) < 0.1}] [format %.3f $error]
} -match glob -result {1 *}

test power-2 {no compression fails} -body {
    measure::op1db {-30 -20 -10} {-10 0 10}
} -returnCodes error -match glob -result {gain never fell*}

test power-3 {descending input fails} -body {
    measure::op1db {-10 -20 -30} {5 -1 -11}
} -returnCodes error -match glob -result {*ascending*}

test power-4 {PAE peak in both orders} -body {
    # 10 dBm out, 0 dBm in, 90 mW: 10%; 13 dBm out, 3 dBm in: about 17.96%
    set a [measure::pae_peak {0 3} {10 13} {90 90}]
    set b [measure::pae_peak {3 0} {13 10} {90 90}]
    list [near $a [expr {100*(pow(10,1.3)-pow(10,0.3))/90}] 1e-6] [near $b $a 1e-12]
} -result {1 1}

test power-5 {post script on a limiter sweep} -body {
    lassign [limiter_sweep] pin pout
    set rows {}
    foreach in $pin out $pout {
        lappend rows "$in $out 100 2.9 -12"
    }
    lset rows 10 "[lindex $pin 10] [lindex $pout 10] 100 3.4 -30"
    set figures [run_post post_power.tcl [write_table power.dat "pin_dbm pout_dbm pdc_mw vcb_max_v ibcb_min_ua" $rows]]
    list [near [dict get $figures op1db_dbm] [expr {20 + 10*log10(pow(10, 0.1) - 1) - 1}] 0.02] \
         [near [dict get $figures gain_ss_db] 20 0.01] \
         [dict get $figures vcb_max_v] [dict get $figures ibcb_min_ua]
} -result {1 1 3.4 -30}

test power-6 {post script fails on garbled data} -body {
    list [post_fails post_power.tcl [file join $cases power_ragged.dat]] \
         [post_fails post_power.tcl [file join $cases power_no_header.dat]] \
         [post_fails post_power.tcl [file join $cases missing.dat]]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Staged compression
# ------------------------------------------------------------------------------

# Two soft limiters in a chain. The driver takes drive x (dBm) to PA input
# u = x - 10 - 10 log10(1 + 10^((x - knee_drv)/10)) (dBV), and the PA takes u
# to u + 16 - 10 log10(1 + 10^((u - knee_pa)/10)). Each falls 1 dB where its
# input is 5.87 dB under its knee, so the margin is knee_drv - 11 - knee_pa.
proc chain_curves {drive knee_drv knee_pa} {
    set pa_input {}
    set output {}
    foreach x $drive {
        set u [expr {$x - 10 - 10*log10(1 + pow(10, ($x - $knee_drv) / 10.0))}]
        lappend pa_input $u
        lappend output [expr {$u + 16 - 10*log10(1 + pow(10, ($u - $knee_pa) / 10.0))}]
    }
    return [list $drive $pa_input $output]
}

proc fine_drive {} {
    set drive {}
    for {set dbm -40} {$dbm <= 5} {incr dbm} {
        lappend drive $dbm
    }
    return $drive
}

test staged-1 {known margin of a limiter pair} -body {
    near [measure::staged_margin {*}[chain_curves [fine_drive] -2 -16]] 3.0 0.02
} -result 1

test staged-2 {driver saturation twice the amplitude adds 6.02 dB} -body {
    set base [measure::staged_margin {*}[chain_curves [fine_drive] -2 -16]]
    set doubled [measure::staged_margin {*}[chain_curves [fine_drive] [expr {-2 + 20*log10(2)}] -16]]
    near [expr {$doubled - $base}] [expr {20*log10(2)}] 0.03
} -result 1

test staged-3 {driver compressing first gives a negative margin} -body {
    near [measure::staged_margin {*}[chain_curves [fine_drive] -8 -16]] -3.0 0.02
} -result 1

test staged-4 {unequal points in both orders} -body {
    set above [measure::staged_margin {*}[chain_curves [fine_drive] -4 -20]]
    set below [measure::staged_margin {*}[chain_curves [fine_drive] -4 -12]]
    list [near $above 5.0 0.02] [near $below -3.0 0.02]
} -result {1 1}

# The 6 dB step above -9 dBm reads this pair 0.18 dB low
test staged-5 {power bench levels read through three points} -body {
    near [measure::staged_margin {*}[chain_curves {-40 -25 -21 -17 -13 -9 -3} -2 -16]] 3.0 0.25
} -result 1

test staged-6 {driver never 1 dB down within the levels fails} -body {
    measure::staged_margin {*}[chain_curves [fine_drive] 20 -16]
} -returnCodes error -match glob -result {driver: gain never fell*}

test staged-7 {missing or garbled levels fail} -body {
    lassign [chain_curves {-40 -20 -10 0} -2 -16] drive pa_input output
    list [catch {measure::staged_margin $drive [lrange $pa_input 0 end-1] $output}] \
         [catch {measure::staged_margin $drive [lreplace $pa_input 2 2 nan] $output}] \
         [catch {measure::staged_margin $drive [lreplace $pa_input 2 2 x] $output}] \
         [catch {measure::staged_margin [lrange $drive 0 1] [lrange $pa_input 0 1] [lrange $output 0 1]}] \
         [catch {measure::staged_margin [lreverse $drive] [lreverse $pa_input] [lreverse $output]}]
} -result {1 1 1 1 1}

proc chain_table {name knee_drv} {
    lassign [chain_curves [fine_drive] $knee_drv -16] drive pa_input output
    set rows {}
    foreach x $drive u $pa_input y $output {
        lappend rows "$x $y 100 2.9 -12 [expr {pow(10, $u / 20.0)}]"
    }
    return [write_table $name "pin_dbm pout_dbm pdc_mw vcb_max_v ibcb_min_ua pa_in_v" $rows]
}

test staged-8 {post script prints the margin under its own name} -body {
    set figures [run_post post_power.tcl [chain_table staged.dat -2]]
    near [dict get $figures staged_margin_db] 3.0 0.02
} -result 1

test staged-9 {post script gives the bound for an uncompressed driver and leaves a sweep without PA input out} -body {
    set uncompressed [run_post post_power.tcl [chain_table staged_late.dat 20]]
    lassign [limiter_sweep] pin pout
    set rows {}
    foreach in $pin out $pout {
        lappend rows "$in $out 100 2.9 -12"
    }
    set without [run_post post_power.tcl [write_table staged_none.dat "pin_dbm pout_dbm pdc_mw vcb_max_v ibcb_min_ua" $rows]]
    list [dict get $uncompressed staged_margin_bound] [dict exists $uncompressed op1db_dbm] \
         [dict exists $without staged_margin_db] [dict exists $without staged_margin_bound] \
         [dict exists $without op1db_dbm]
} -result {1 1 0 0 1}

# knee_drv 20 leaves the driver 0.01 dB down at 5 dBm, where the PA input
# is -5.0 dBV; the PA's input 1 dB point is -16 - 5.87 = -21.87 dBV
test staged-10 {bound of an uncompressed driver is the top PA input less the PA point} -body {
    lassign [measure::staged_margin_or_bound {*}[chain_curves [fine_drive] 20 -16]] bound kind
    list [near $bound [expr {-5.0 - 10*log10(1 + pow(10, -1.5)) + 21.87}] 0.03] $kind
} -result {1 1}

test staged-11 {compressed driver reads as staged_margin} -body {
    set curves [chain_curves [fine_drive] -2 -16]
    lassign [measure::staged_margin_or_bound {*}$curves] margin kind
    list [expr {$margin == [measure::staged_margin {*}$curves]}] $kind
} -result {1 0}

test staged-12 {bound still fails on garbled levels and an uncompressed PA} -body {
    lassign [chain_curves {-40 -20 -10 0} -2 -16] drive pa_input output
    list [catch {measure::staged_margin_or_bound $drive [lreplace $pa_input 2 2 nan] $output}] \
         [catch {measure::staged_margin_or_bound {*}[chain_curves [fine_drive] 20 20]}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# First-order settling from zero to F after t0: within 2% after tau ln 50
proc settling_record {tau t0 final} {
    set time {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 0.05e-9}]
        lappend time $t
        if {$t <= $t0} {
            lappend values 0.0
        } else {
            lappend values [expr {$final * (1 - exp(-($t - $t0) / $tau))}]
        }
    }
    return [list $time $values]
}

test settle-1 {first-order settling time} -body {
    lassign [settling_record 10e-9 20e-9 0.032] time values
    set final [measure::final_value $time $values 0.05]
    near [measure::settle_time $time $values 20e-9 $final 0.02] [expr {10e-9 * log(50)}] 0.1e-9
} -result 1

test settle-2 {falling settling is timed the same} -body {
    lassign [settling_record 10e-9 20e-9 -0.032] time values
    set final [measure::final_value $time $values 0.05]
    near [measure::settle_time $time $values 20e-9 $final 0.02] [expr {10e-9 * log(50)}] 0.1e-9
} -result 1

test settle-3 {rise time of a ramp, not its fall} -body {
    set time {0 1 2 3 4 5 6}
    set values {1 1 0 0 1 1 1}
    measure::rise_time $time $values 0.5
} -result 3.5

test settle-4 {unsettled record fails} -body {
    measure::settle_time {0 1 2 3} {0 1 0 1} 0 0.5 0.02
} -returnCodes error -match glob -result {still outside*}

test wakeup-1 {post script: settle and ready time} -body {
    lassign [settling_record 10e-9 20e-9 0.032] time values
    set rows {}
    foreach t $time y $values {
        set en [expr {$t >= 20e-9 ? 1.2 : 0.0}]
        set ready [expr {$t >= 110e-9 ? 1.2 : 0.0}]
        lappend rows "$t $en $y $ready"
    }
    set figures [run_post post_wakeup.tcl [write_table wakeup.dat "time en ipa ready" $rows]]
    list [near [dict get $figures settle_ns] [expr {10 * log(50)}] 0.2] \
         [near [dict get $figures ready_ns] 90 0.1] \
         [near [dict get $figures ready_error_pct] [expr {100 * exp(-9)}] 0.01]
} -result {1 1 1}

test wakeup-2 {post script fails on a ragged file} -body {
    post_fails post_wakeup.tcl [file join $cases wakeup_ragged.dat]
} -result 1

test ripple-1 {relative excursion, positive and negative} -body {
    set time {}
    set up {}
    set down {}
    for {set i 0} {$i <= 5000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend time $t
        lappend up [expr {0.032 * (1 + 0.001 * sin(2 * $pi * 1e6 * $t))}]
        lappend down [expr {0.032 * (1 - 0.003 * sin(2 * $pi * 1e6 * $t))}]
    }
    list [near [measure::ripple_shift $time $up 1e-6 3] 0.001 1e-6] \
         [near [measure::ripple_shift $time $down 1e-6 3] 0.003 1e-6]
} -result {1 1}

# A folder of the ripple deck's four files, the PA current of each case moving
# by the given fraction of its mean, in phase with the rail
proc ripple_folder {name zero full} {
    global scratch pi
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach case {zero full} fraction [list $zero $full] {
        set rows {}
        set tone {}
        for {set i 0} {$i <= 5000} {incr i} {
            set t [expr {$i * 1e-9}]
            set s [expr {sin(2 * $pi * 1e6 * $t)}]
            lappend rows "$t [expr {0.032 * (1 + $fraction * $s)}] [expr {1.8 + 0.002 * $s}]"
            lappend tone "$t [expr {0.032 * (1 + $fraction * $s)}]"
        }
        foreach {file header lines} [list ripple_$case.dat "time ipa vcas" $rows \
                ripple_${case}_tone.dat "time ipa" $tone] {
            set handle [open [file join $folder $file] w]
            puts $handle $header
            puts $handle [join $lines \n]
            close $handle
        }
    }
    return $folder
}

test ripple-2 {post script: each case and the worst, zero code worse} -body {
    set figures [run_post post_ripple.tcl [ripple_folder ripple_a 0.0015 0.0006]]
    list [near [dict get $figures ic_shift_pct] 0.15 1e-4] \
         [near [dict get $figures ic_shift_zero_pct] 0.15 1e-4] \
         [near [dict get $figures ic_shift_full_pct] 0.06 1e-4] \
         [near [dict get $figures ic_inphase_full_pct] 0.06 1e-3] \
         [near [dict get $figures vcas_ripple_zero_mv] 2.0 1e-3]
} -result {1 1 1 1 1}

test ripple-2b {post script: full scale worse} -body {
    set figures [run_post post_ripple.tcl [ripple_folder ripple_b 0.0006 0.0015]]
    list [near [dict get $figures ic_shift_pct] 0.15 1e-4] \
         [near [dict get $figures ic_shift_zero_pct] 0.06 1e-4]
} -result {1 1}

test ripple-2c {post script: a falling current is in antiphase} -body {
    set figures [run_post post_ripple.tcl [ripple_folder ripple_c -0.002 0.0006]]
    list [near [dict get $figures ic_shift_pct] 0.2 1e-4] \
         [near [dict get $figures ic_inphase_zero_pct] -0.2 1e-3]
} -result {1 1}

test ripple-2d {post script fails without the full-scale case} -body {
    set folder [ripple_folder ripple_d 0.001 0.001]
    file delete [file join $folder ripple_full.dat]
    post_fails post_ripple.tcl $folder
} -result 1

test ripple-2e {post script fails on a garbled case} -body {
    set folder [ripple_folder ripple_e 0.001 0.001]
    file copy -force [file join $cases power_nan.dat] [file join $folder ripple_zero.dat]
    post_fails post_ripple.tcl $folder
} -result 1

test ripple-3 {record shorter than three periods fails} -body {
    measure::ripple_shift {0 1e-6 2e-6} {1 1 1} 1e-6 3
} -returnCodes error -match glob -result {*shorter*}

test tau-1 {63% time of rising and falling nodes} -body {
    set time {}
    set rising {}
    set falling {}
    for {set i 0} {$i <= 1500} {incr i} {
        set t [expr {$i * 1e-12 * 1000}]
        lappend time $t
        set x [expr {$t > 5e-7 ? 1 - exp(-($t - 5e-7) / 2e-9) : 0}]
        lappend rising [expr {0.9 + 0.01 * $x}]
        lappend falling [expr {1.7 - 0.02 * ($t > 5e-7 ? 1 - exp(-($t - 5e-7) / 5e-9) : 0)}]
    }
    set rows {}
    foreach t $time a $rising b $falling {
        lappend rows "$t $a $b"
    }
    set figures [run_post post_biasstep.tcl [write_table biasstep.dat "time vb_pa_p vcas_pa" $rows]]
    list [near [measure::tau63 $time $rising 5e-7] 2e-9 1.01e-9] \
         [near [dict get $figures tau_max_ns] 5 1.01]
} -result {1 1}

test tau-2 {node that never moves fails} -body {
    measure::tau63 {0 1e-6 2e-6 3e-6} {1 1 1 1} 1e-6
} -returnCodes error -match glob -result {*does not move*}

# ------------------------------------------------------------------------------
# Tone amplitude and system gain
# ------------------------------------------------------------------------------

proc tone_record {amplitude_in amplitude_out ready_level} {
    global pi
    set rows {}
    set step 0.25e-12
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * $step}]
        set phase [expr {2 * $pi * 79e9 * $t}]
        lappend rows "$t [expr {$amplitude_in * sin($phase)}] [expr {$amplitude_out * sin($phase + 0.7) + 0.05 * sin(2 * $phase)}] $ready_level"
    }
    return $rows
}

test tone-1 {amplitude of a tone with a harmonic} -body {
    set time {}
    set values {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 0.25e-12}]
        lappend time $t
        lappend values [expr {0.3 * cos(2 * $pi * 79e9 * $t + 1.1) + 0.1 * cos(4 * $pi * 79e9 * $t)}]
    }
    near [measure::cabs [measure::tone $time $values 79e9 80]] 0.3 1e-3
} -result 1

test system-1 {gain of a known chain} -body {
    # 0.063 V source, 0.5 V output: 20 log10(2 x 0.5 / 0.063) = 24.01 dB
    set figures [run_post post_system.tcl [write_table system.dat "time vs vout ready" [tone_record 0.063 0.5 1.2]]]
    near [dict get $figures gain_db] [expr {20 * log10(1.0 / 0.063)}] 0.01
} -result 1

test system-2 {no gain without ready} -body {
    post_fails post_system.tcl [write_table system_low.dat "time vs vout ready" [tone_record 0.063 0.5 0.0]]
} -result 1

test system-3 {missing ready column fails} -body {
    post_fails post_system.tcl [file join $cases system_no_ready.dat]
} -result 1

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

# Loop gain A0 / product(1 + j f / pole), 50 points a decade from 1 Hz to 1 GHz
proc loop_record {gain poles} {
    set frequency {}
    set re {}
    set im {}
    for {set i 0} {$i <= 450} {incr i} {
        set f [expr {10 ** ($i / 50.0)}]
        set value [list $gain 0.0]
        foreach pole $poles {
            # divide by (1 + j f / pole)
            set b [expr {$f / $pole}]
            lassign $value x y
            set value [list [expr {($x + $y * $b) / (1 + $b * $b)}] [expr {($y - $x * $b) / (1 + $b * $b)}]]
        }
        lappend frequency $f
        lappend re [lindex $value 0]
        lappend im [lindex $value 1]
    }
    return [list $frequency $re $im]
}

# Loop gain given as magnitude and phase in degrees at frequencies 1, 2, 3, ...
proc polar_record {magnitudes phases} {
    set frequency {}
    set re {}
    set im {}
    set f 1.0
    foreach m $magnitudes p $phases {
        lappend frequency $f
        lappend re [expr {$m * cos($p * 3.14159265358979 / 180.0)}]
        lappend im [expr {$m * sin($p * 3.14159265358979 / 180.0)}]
        set f [expr {$f + 1.0}]
    }
    return [list $frequency $re $im]
}

test loop-1 {one pole: 90.57 degrees at 100 kHz} -body {
    near [measure::phase_margin {*}[loop_record 100 {1e3}]] 90.573 0.1
} -result 1

test loop-2 {two poles: 51.90 degrees} -body {
    near [measure::phase_margin {*}[loop_record 1000 {1e3 1e6}]] 51.900 0.5
} -result 1

test loop-3 {three poles: phase unwrapped past -180, margin -72.78} -body {
    near [measure::phase_margin {*}[loop_record 1000 {1e3 1e3 1e3}]] -72.782 0.5
} -result 1

test loop-4 {least of several crossings, in both orders} -body {
    set first [measure::phase_margin {*}[polar_record {10 0.5 2 0.5} {-10 -150 -20 -40}]]
    set last [measure::phase_margin {*}[polar_record {10 0.5 2 0.5} {-10 -40 -20 -150}]]
    # crossings at -117.6, -85 and -30 degrees, then at -33.1, -30 and -85
    list [near $first 62.40 0.05] [near $last 95.00 0.05]
} -result {1 1}

test loop-5 {loop below unity everywhere reports 180} -body {
    measure::phase_margin {*}[loop_record 0.5 {1e3}]
} -result 180.0

test loop-6 {positive feedback at the lowest frequency fails} -body {
    lassign [loop_record 100 {1e3}] frequency re im
    set flipped {}
    foreach x $re { lappend flipped [expr {-$x}] }
    catch {measure::phase_margin $frequency $flipped $im}
} -result 1

test loop-7 {gain above unity at the highest frequency fails} -body {
    catch {measure::phase_margin {*}[loop_record 1e12 {1e3}]}
} -result 1

test loop-8 {unequal lengths fail} -body {
    catch {measure::phase_margin {1 2 3} {1 1} {0 0 0}}
} -result 1

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests 1
file delete -force $scratch
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]

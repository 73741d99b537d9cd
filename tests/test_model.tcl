# ------------------------------------------------------------------------------
# test_model.tcl    Known answers for the model fits and figures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl model_fit.tcl]

# Amplitudes of a Rapp stage over a dB grid of input
proc rapp_sweep {gain vsat smooth from to step} {
    set input {}
    set output {}
    for {set level $from} {$level <= $to + 1e-9} {set level [expr {$level + $step}]} {
        set x [expr {pow(10.0, $level / 20.0)}]
        lappend input $x
        lappend output [model::rapp [expr {$gain * $x}] $vsat $smooth]
    }
    return [list $input $output]
}

proc case_text {name} {
    global root
    return [measure::read_text [file join $root tests cases $name]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

test reading-1 {value of an echoed scalar} -body {
    model::reading "ipa_q = 3.514200e-02\nidrv_q = 6.2e-03\n" ipa_q
} -result 0.035142

test reading-2 {missing reading fails} -body {
    model::reading "ipa_q = 3.5e-02\n" idrv_q
} -returnCodes error -match glob -result {no reading of idrv_q}

test reading-3 {reading echoed twice fails} -body {
    model::reading "ipa_q = 1\nipa_q = 2\n" ipa_q
} -returnCodes error -match glob -result {*more than once}

test reading-4 {garbled log fails} -body {
    model::reading [case_text model_wake_garbled.log] vb_pa_p_q
} -returnCodes error -match glob -result {*not a number}

# ------------------------------------------------------------------------------
# Simplex
# ------------------------------------------------------------------------------

proc bowl {point} {
    lassign $point x y
    return [expr {($x - 3.0) ** 2 + 10.0 * ($y + 1.5) ** 2}]
}

test simplex-1 {minimum of a known bowl} -body {
    lassign [model::simplex bowl {0.0 0.0} {1.0 1.0}] x y
    list [near $x 3.0 1e-4] [near $y -1.5 1e-4]
} -result {1 1}

# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------
# A Rapp law with smoothness 1 compresses by 1 dB where (G x / vsat)^2 is
# 10^0.1 - 1, so its output is vsat * 0.50885 * 10^(-1/20) = 0.45351 vsat.

test rapp-1 {1 dB point of a Rapp law} -body {
    set p1db [model::rapp_p1db 2.0 1.0]
    list [near $p1db 0.90702 1e-4] \
         [near [model::rapp [expr {$p1db * pow(10.0, 1.0 / 20.0)}] 2.0 1.0] $p1db 1e-9]
} -result {1 1}

test rapp-2 {fit recovers a known Rapp law} -body {
    lassign [rapp_sweep 3.0 1.5 2.0 -40 0 1.0] input output
    lassign [model::fit_rapp $input $output] gain_db vsat smooth rms
    list [near $gain_db [expr {20.0 * log10(3.0)}] 0.01] [near $vsat 1.5 0.01] \
         [near $smooth 2.0 0.02] [expr {$rms < 0.01}]
} -result {1 1 1 1}

test rapp-3 {fit of a softer law is not the harder one} -body {
    lassign [rapp_sweep 3.0 1.5 0.8 -40 0 1.0] input output
    lassign [model::fit_rapp $input $output] gain_db vsat smooth
    near $smooth 0.8 0.02
} -result 1

test compression-1 {known 1 dB point of a piecewise curve} -body {
    # 20 dB of gain up to -10 dB, then 0.5 dB less for every dB, so the gain
    # is 1 dB down at -8 dB in and 11 dB out
    set input {}
    set output {}
    foreach level {-30 -20 -14 -12 -10 -9 -7 -5} {
        set gain [expr {$level <= -10 ? 20.0 : 20.0 - 0.5 * ($level + 10)}]
        lappend input [expr {pow(10.0, $level / 20.0)}]
        lappend output [expr {pow(10.0, ($level + $gain) / 20.0)}]
    }
    lassign [model::compression_db $input $output] out_1db in_1db
    list [near $out_1db 11.0 1e-6] [near $in_1db -8.0 1e-6]
} -result {1 1}

test compression-2 {sampled Rapp curve gives the law's own 1 dB point} -body {
    lassign [rapp_sweep 4.0 2.0 1.5 -40 6 0.25] input output
    lassign [model::compression_db $input $output] out_1db
    near $out_1db [expr {20.0 * log10([model::rapp_p1db 2.0 1.5])}] 0.01
} -result 1

test compression-3 {descending input fails} -body {
    model::compression_db {0.4 0.3 0.2 0.1} {4 3 2 1}
} -returnCodes error -match glob -result {*ascending*}

test compression-4 {too few levels fail} -body {
    model::fit_rapp {0.1 0.2 0.3} {1 2 3}
} -returnCodes error -match glob -result {*four or more*}

test compression-5 {a zero amplitude fails} -body {
    model::compression_db {0.1 0.2 0.3 0.4} {1 2 0 3}
} -returnCodes error -match glob -result {*non-positive*}

test compression-6 {a garbled amplitude fails} -body {
    model::fit_rapp {0.1 0.2 0.3 0.4} {1 2 nan 3}
} -returnCodes error -match glob -result {*not a number*}

test compression-7 {a curve that never compresses fails} -body {
    model::compression_db {0.1 0.2 0.3 0.4} {1 2 3 4}
} -returnCodes error -match glob -result {gain never fell*}

# ------------------------------------------------------------------------------
# Current with drive
# ------------------------------------------------------------------------------

test rise-1 {known rise of the current} -body {
    set output {0.01 0.5 1.0 1.5}
    set current [lmap y $output {expr {0.035 * (1.0 + 0.8 * ($y / 2.0) ** 2)}}]
    near [model::fit_rise $output $current 2.0] 80.0 0.01
} -result 1

test rise-2 {falling current gives a negative rise} -body {
    set output {0.01 0.5 1.0 1.5}
    set current [lmap y $output {expr {0.035 * (1.0 - 0.2 * ($y / 2.0) ** 2)}}]
    near [model::fit_rise $output $current 2.0] -20.0 0.01
} -result 1

test rise-3 {no current fails} -body {
    model::fit_rise {0.01 0.5} {0 0.01} 2.0
} -returnCodes error -match glob -result {*lowest level*}

# ------------------------------------------------------------------------------
# Interstage pull
# ------------------------------------------------------------------------------

test pull-1 {known pull of the pa_in voltage, less the pull of the lowest level} -body {
    set source {0.01 0.05 0.1 0.15 0.2}
    set input [lmap e $source {expr {2.0 * $e * (1.0 + 0.9 * (2.0 * $e) ** 2)}}]
    near [model::fit_pull $source $input 1.0] 90.0 0.5
} -result 1

test pull-2 {levels above the limit are left out} -body {
    set source {0.01 0.05 0.1 0.15 0.2}
    set input {0.02 0.1 0.2 0.3 0.5}
    near [model::fit_pull $source $input 0.35] 0.0 1e-9
} -result 1

test pull-3 {no level under the limit fails} -body {
    model::fit_pull {0.01 0.05 0.1 0.15} {0.02 0.1 0.2 0.3} 0.001
} -returnCodes error -match glob -result {*no level*}

# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

test tau-1 {one-pole rise of known time constant} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {0.1 * $i}]
        lappend times $t
        lappend values [expr {$t < 5.0 ? 0.2 : 0.2 + 0.7 * (1.0 - exp(-($t - 5.0) / 4.0))}]
    }
    near [model::tau_rise $times $values 5.0 0.9] 4.0 0.02
} -result 1

test wake-1 {fit recovers the settling of a known edge} -body {
    set known {10.0 0.8 9.0 1.5 3.5 30.0}
    set times {}
    for {set t 0.0} {$t <= 100.0} {set t [expr {$t + 0.5}]} {
        lappend times $t
    }
    set values [model::wake_curve $times 20.0 4.8 $known]
    set fit [model::fit_wake $times $values 20.0 4.8]
    set curve [model::wake_curve $times 20.0 4.8 [lrange $fit 0 5]]
    set worst 0.0
    foreach a $values b $curve {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    list [near [lindex $fit 0] 10.0 0.3] [expr {$worst < 0.01}]
} -result {1 1}

test wake-2 {an edge that never rises fails} -body {
    set times {}
    for {set t 0.0} {$t <= 30.0} {set t [expr {$t + 1.0}]} {
        lappend times $t
    }
    model::fit_wake $times [lrepeat [llength $times] 0.0] 20.0 4.8
} -returnCodes error -match glob -result {never rises*}

# ------------------------------------------------------------------------------
# Model output and parameters
# ------------------------------------------------------------------------------

test sweep-1 {sweep lines of the model} -body {
    model::sweep_lines "ondavo_model parameters\nsweep -40.0 -9.8 4.4e-02\nsweep -39.0 -8.8 4.5e-02\n" 2
} -result {{-40.0 -39.0} {-9.8 -8.8} {0.044 0.045}}

test sweep-2 {garbled sweep line fails} -body {
    model::sweep_lines [case_text model_sweep_garbled.txt] 2
} -returnCodes error -match glob -result {*not*}

test sweep-3 {short sweep fails} -body {
    model::sweep_lines "sweep -40.0 -9.8 4.4e-02\n" 20
} -returnCodes error -match glob -result {*fewer than 20}

test params-1 {parameter file says it is generated} -body {
    set text [model::params_text "tcl/model.tcl at tt" tt {gain_drv_79_db 10.5 vsat_pa_v 2.7}]
    list [string match "// Generated by tcl/model.tcl at tt" [lindex [split $text \n] 0]] \
         [regexp {localparam real\s+vsat_pa_v\s+= 2.7;} $text]
} -result {1 1}

test params-2 {a parameter that is not a number fails} -body {
    model::params_text "test" tt {vsat_pa_v -nan}
} -returnCodes error -match glob -result {*not a number}

# The model with a linear driver and a PA of known Rapp law: its gain is the
# sum of the stage gains and its OP1dB is the PA law's own.
test model-1 {model gain and OP1dB of known parameters} -body {
    set binary [file join [::tcltest::temporaryDirectory] model_sweep.vvp]
    exec iverilog -g2012 -I [file join $root tests cases model_params] -o $binary \
        [file join $root model ondavo_model.sv] [file join $root benches model_sweep.sv]
    lassign [model::sweep_lines [exec vvp -n $binary +step=0.05]] pin pout
    set gain [expr {[lindex $pout 0] - [lindex $pin 0]}]
    set op1db [measure::op1db $pin $pout]
    set expected [expr {10.0 * log10(5.0 * [model::rapp_p1db 2.0 1.5] ** 2)}]
    file delete $binary
    list [near $gain 30.0 0.005] [near $op1db $expected 0.01]
} -result {1 1}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests 1
puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]

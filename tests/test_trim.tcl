# ------------------------------------------------------------------------------
# test_trim.tcl    Known answers for the trim search procedures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl trim.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc case_text {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

test reading-1 {value of a printed vector} -body {
    trim::reading "ngspice 12 -> print x\navg_v_vcc = 2.49731e+00\n" avg_v_vcc
} -result 2.49731

test reading-2 {absent vector fails} -body {
    catch {trim::reading "avg_v_vcc = 2.49731e+00" avg_v_sense_drv_p}
} -result 1

test reading-3 {garbled number fails} -body {
    catch {trim::reading [case_text trim_garbled.log] avg_v_sense_drv_p}
} -result 1

test reading-4 {vector printed twice fails} -body {
    catch {trim::reading [case_text trim_doubled.log] avg_v_vcc}
} -result 1

test reading-5 {nan fails} -body {
    catch {trim::reading "avg_v_vcc = nan" avg_v_vcc}
} -result 1

# ------------------------------------------------------------------------------
# Imbalance
# ------------------------------------------------------------------------------

test imbalance-1 {p arm 10% above n, both orders} -body {
    list [near [trim::imbalance_pct 0.0105 0.0095] 10.0 1e-9] \
         [near [trim::imbalance_pct 0.0095 0.0105] -10.0 1e-9]
} -result {1 1}

test imbalance-2 {zero or negative arm fails} -body {
    list [catch {trim::imbalance_pct 0.0 0.01}] [catch {trim::imbalance_pct 0.01 -0.01}]
} -result {1 1}

test imbalance-3 {sense drops: 84 and 76 mV from 2.5 V give 10%} -body {
    near [trim::sense_imbalance_pct 2.5 2.416 2.424] 10.0 1e-9
} -result 1

test imbalance-4 {sense pin above the supply fails} -body {
    catch {trim::sense_imbalance_pct 2.5 2.51 2.42}
} -result 1

test imbalance-5 {garbled sense reading fails} -body {
    catch {trim::sense_imbalance_pct 2.5 {} 2.42}
} -result 1

test worst-1 {largest magnitude of mixed signs} -body {
    trim::worst {1.2 -2.5 0.3}
} -result 2.5

test worst-2 {empty or garbled list fails} -body {
    list [catch {trim::worst {}}] [catch {trim::worst {1.0 x}}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

set curve {0 0.0 1 2.0 4 7.0 15 21.0}

# A table of the form of runs/trim_curve.txt. skip leaves out one line
# ("Stage code"), and extra maps one line to other text.
proc trim_table {{skip {}} {extra {}}} {
    set lines {"# make trim-curve: nokit run" "" "Stage    Code      -40 C       27 C      125 C   Arm 27 C  Step 27 C"}
    foreach stage {Driver PA} scale {2.0 1.0} {
        for {set code -15} {$code <= 15} {incr code} {
            if {$code == 0 || "$stage $code" eq $skip} { continue }
            set change [expr {$scale * $code}]
            if {[dict exists $extra "$stage $code"]} {
                lappend lines [dict get $extra "$stage $code"]
            } else {
                lappend lines "$stage $code $change $change $change $change $scale"
            }
        }
    }
    lappend lines "PA      range at 27 C 15.0% (code 15)" "" "Sense drop   -40 C (mV)" "sense_pa_p  60.0  85.6  122.8"
    return [join $lines \n]
}

test table-1 {curves of both stages from the trim table, codes 0 to 15} -body {
    set curves [trim::curves_from_table [trim_table]]
    list [llength [dict get $curves drv]] [lrange [dict get $curves drv] 0 3] [lrange [dict get $curves pa] end-1 end]
} -result {32 {0 0.0 1 2.0} {15 15.0}}

test table-2 {a missing code, a garbled line or a falling curve fails} -body {
    list [catch {trim::curves_from_table [trim_table "PA 7"]}] \
         [catch {trim::curves_from_table [trim_table {} {{Driver 3} {Driver 3 x 6 6 6 2}}]}] \
         [catch {trim::curves_from_table [trim_table {} {{Driver 5} {Driver 5 10 10 10 10 2 junk}}]}] \
         [catch {trim::curves_from_table [trim_table {} {{PA 10} {PA 10 1 1 1 1 1}}]}]
} -result {1 1 1 1}

test effect-1 {curve read at its points and between them, both signs} -body {
    list [trim::effect $curve 4] [trim::effect $curve -1] [near [trim::effect $curve 2] 3.6667 1e-4] [near [trim::effect $curve 8] 12.0909 1e-4]
} -result {7.0 -2.0 1 1}

test code-1 {code from the zero reading, both signs} -body {
    list [trim::code_for 7.2 $curve] [trim::code_for -7.2 $curve] [trim::code_for 0.9 $curve] [trim::code_for 1.1 $curve]
} -result {4 -4 0 1}

test code-2 {code clamps at full range} -body {
    list [trim::code_for 40.0 $curve] [trim::code_for -40.0 $curve]
} -result {15 -15}

test code-3 {garbled reading or curve fails} -body {
    list [catch {trim::code_for {} $curve}] [catch {trim::code_for nan $curve}] \
         [catch {trim::code_for 5.0 {0 0.0 1 2.0 4 1.0 15 21.0}}] \
         [catch {trim::code_for 5.0 {0 0.0 1 2.0 4 7.0}}] \
         [catch {trim::code_for 5.0 {0 0.0 1 2.0 4 x 15 21.0}}] \
         [catch {trim::code_for 5.0 {0 0.0 1 2.0 4}}]
} -result {1 1 1 1 1 1}

test confirm-1 {confirming reading moves one step when that lands nearer zero} -body {
    # zero reading 7.2 at code 4: a residual of 1.4 means the legs fell short,
    # so code 5 lands nearer; 0.2 stays; -1.4 means they overshot
    list [trim::confirm 4 7.2 1.4 $curve] [trim::confirm 4 7.2 0.2 $curve] [trim::confirm 4 7.2 -1.4 $curve] \
         [trim::confirm -4 -7.2 -1.4 $curve]
} -result {5 4 3 -5}

test confirm-2 {unit leg stronger than the curve keeps its code} -body {
    # code 1 moved the reading by 3.4, not 2.0, so -1.0 is nearer than 2.4
    list [trim::confirm 1 2.4 -1.0 $curve] [trim::confirm 0 0.9 0.9 $curve] [trim::confirm 15 40.0 19.0 $curve]
} -result {1 0 15}

test confirm-3 {garbled confirm input fails} -body {
    list [catch {trim::confirm 5.5 7.0 1.0 $curve}] [catch {trim::confirm 5 7.0 nan $curve}] \
         [catch {trim::confirm 5 {} 1.0 $curve}] [catch {trim::confirm 5 7.0 1.0 {0 0.0 15}}]
} -result {1 1 1 1}

test bits-1 {pins of signed codes, bit 0 first, sign last} -body {
    list [trim::bits 5] [trim::bits -12] [trim::bits 0] [trim::bits 15]
} -result {{1 0 1 0 0} {0 0 1 1 1} {0 0 0 0 0} {1 1 1 1 0}}

test bits-2 {code outside the range fails} -body {
    list [catch {trim::bits 16}] [catch {trim::bits -16}] [catch {trim::bits 2.5}]
} -result {1 1 1}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests 1
puts "trim: $passed passed, $failed failed"
exit [expr {$failed > 0}]

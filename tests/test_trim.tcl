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

test code-1 {code from the zero reading, both signs} -body {
    list [trim::code_for 10.3 2.0] [trim::code_for -10.3 2.0] [trim::code_for 0.9 2.0]
} -result {5 -5 0}

test code-2 {code clamps at full range} -body {
    list [trim::code_for 40.0 2.0] [trim::code_for -40.0 2.0]
} -result {15 -15}

test code-3 {zero or garbled step fails} -body {
    list [catch {trim::code_for 10.0 0}] [catch {trim::code_for 10.0 abc}] [catch {trim::code_for {} 2.0}]
} -result {1 1 1}

test confirm-1 {residual over half a step moves one step} -body {
    list [trim::confirm 5 1.2 2.0] [trim::confirm 5 -1.2 2.0] [trim::confirm 5 0.8 2.0] [trim::confirm -15 -3.0 2.0]
} -result {6 4 5 -15}

test confirm-2 {garbled confirm input fails} -body {
    list [catch {trim::confirm 5.5 1.0 2.0}] [catch {trim::confirm 5 nan 2.0}] [catch {trim::confirm 5 1.0 -2.0}]
} -result {1 1 1}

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

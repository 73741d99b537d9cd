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

# A part whose reading falls by step for every code from zero, searched as
# the bench does. Returns the chosen code and the number of readings.
proc search_linear {zero step} {
    set bracket [trim::start]
    set readings {}
    while {![trim::closed $bracket]} {
        set code [trim::probe $bracket]
        set reading [expr {$zero - $step * $code}]
        dict set readings $code $reading
        set bracket [trim::narrow $bracket $code $reading]
    }
    return [list [trim::choose $bracket $readings] [dict size $readings]]
}

test search-1 {code nearest zero in five readings, both signs} -body {
    list [search_linear 10.0 1.5] [search_linear -10.0 1.5] [search_linear 9.2 1.5] [search_linear 0.3 1.5]
} -result {{7 5} {-7 5} {6 5} {0 5}}

test search-2 {steps twice and half as large reach their own codes} -body {
    list [search_linear 10.0 3.0] [search_linear 10.0 0.75] [search_linear 19.8 2.2]
} -result {{3 5} {13 5} {9 5}}

test search-3 {reading beyond the range stops at full code} -body {
    list [search_linear 30.0 1.5] [search_linear -30.0 1.5]
} -result {{15 5} {-15 5}}

test search-4 {first reading is code zero, then the half of its sign} -body {
    set bracket [trim::start]
    set first [trim::probe $bracket]
    list $first [trim::probe [trim::narrow $bracket 0 2.0]] [trim::probe [trim::narrow $bracket 0 -2.0]] \
         [trim::narrow $bracket 0 0.0]
} -result {0 8 -8 {-16 0}}

test search-5 {garbled reading, code outside the bracket or bad bracket fails} -body {
    list [catch {trim::narrow {-16 16} 0 nan}] [catch {trim::narrow {-16 16} 0 {}}] \
         [catch {trim::narrow {0 8} 9 1.0}] [catch {trim::narrow {0 8} 0 1.0}] \
         [catch {trim::probe {4 4}}] [catch {trim::probe {-20 16}}] [catch {trim::probe {3 4}}] \
         [catch {trim::closed {1 x}}]
} -result {1 1 1 1 1 1 1 1}

test search-6 {choosing needs a closed bracket and both readings} -body {
    list [catch {trim::choose {2 4} {2 1.0 4 -1.0}}] [catch {trim::choose {3 4} {3 1.0}}] \
         [catch {trim::choose {3 4} {3 1.0 4 x}}] [trim::choose {3 4} {3 1.0 4 -0.5}] \
         [trim::choose {3 4} {3 0.5 4 -1.0}]
} -result {1 1 1 4 3}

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

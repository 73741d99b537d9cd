# ------------------------------------------------------------------------------
# test_seqflow.tcl    Known answers for the sequencer report procedures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl seqreport.tcl]
source [file join $root tcl seqsim.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    global cases
    return [measure::read_text [file join $cases $name]]
}

# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------

test route-1 {empty report and a last count of zero} -body {
    seqreport::route_violations [case_text seqflow_route_clean.rpt] [case_text seqflow_route_clean.log]
} -result 0

test route-2 {three listed violations, the last of two counts} -body {
    seqreport::route_violations [case_text seqflow_route_three.rpt] [case_text seqflow_route_three.log]
} -result 3

test route-3 {report and log that disagree fail, both ways} -body {
    list [catch {seqreport::route_violations [case_text seqflow_route_three.rpt] [case_text seqflow_route_clean.log]}] \
         [catch {seqreport::route_violations [case_text seqflow_route_clean.rpt] [case_text seqflow_route_three.log]}]
} -result {1 1}

test route-4 {report that is no router's fails} -body {
    catch {seqreport::route_violations [case_text seqflow_route_garbled.rpt] [case_text seqflow_route_clean.log]}
} -result 1

test route-5 {log without a count fails} -body {
    catch {seqreport::route_violations [case_text seqflow_route_clean.rpt] [case_text seqflow_route_unfinished.log]}
} -result 1

test route-6 {missing report fails} -body {
    catch {case_text seqflow_route_absent.rpt}
} -result 1

test route-7 {garbled count fails} -body {
    catch {seqreport::route_violations "" "\[INFO DRT-0199\]   Number of violations = many."}
} -result 1

# ------------------------------------------------------------------------------
# KLayout DRC
# ------------------------------------------------------------------------------

test drc-1 {clean database} -body {
    seqreport::drc_violations [list [case_text seqflow_drc_clean.lyrdb]]
} -result 0

test drc-2 {two markers, and databases add up} -body {
    list [seqreport::drc_violations [list [case_text seqflow_drc_two.lyrdb]]] \
         [seqreport::drc_violations [list [case_text seqflow_drc_two.lyrdb] [case_text seqflow_drc_clean.lyrdb] \
                                          [case_text seqflow_drc_two.lyrdb]]]
} -result {2 4}

test drc-3 {database cut short fails} -body {
    catch {seqreport::drc_violations [list [case_text seqflow_drc_clean.lyrdb] [case_text seqflow_drc_cut.lyrdb]]}
} -result 1

test drc-4 {no database, or a log in place of one, fails} -body {
    list [catch {seqreport::drc_violations {}}] \
         [catch {seqreport::drc_violations [list [case_text seqflow_route_three.log]]}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

test slack-1 {setup and a negative hold} -body {
    list [seqreport::worst_slack [case_text seqflow_setup.rpt] max] \
         [seqreport::worst_slack [case_text seqflow_hold.rpt] min]
} -result {4.0644 -0.0312}

test slack-2 {the other side's line is not read} -body {
    catch {seqreport::worst_slack [case_text seqflow_setup.rpt] min}
} -result 1

test slack-3 {unconstrained, doubled or empty report fails} -body {
    list [catch {seqreport::worst_slack [case_text seqflow_setup_unconstrained.rpt] max}] \
         [catch {seqreport::worst_slack [case_text seqflow_setup_doubled.rpt] max}] \
         [catch {seqreport::worst_slack "" max}]
} -result {1 1 1}

test slack-4 {least of unequal corners, both orders} -body {
    list [seqreport::least {4.0644 4.615}] [seqreport::least {4.615 4.0644}] [seqreport::least {0.12 -0.03}]
} -result {4.0644 4.0644 -0.03}

test slack-5 {garbled or no slack fails} -body {
    list [catch {seqreport::least {}}] [catch {seqreport::least {0.12 nan}}] [catch {seqreport::least {0.12 {}}}]
} -result {1 1 1}

test setup-1 {check_setup: silence passes, a warning fails} -body {
    list [catch {seqreport::setup_clean "\n"}] [catch {seqreport::setup_clean [case_text seqflow_check_setup.rpt]}]
} -result {0 1}

# ------------------------------------------------------------------------------
# Testbench figures
# ------------------------------------------------------------------------------

test figure-1 {count printed at the end} -body {
    list [seqsim::figure [case_text seqbench_failed.log] failures] [seqsim::figure "unknowns = 0\n" unknowns]
} -result {2 0}

test figure-2 {testbench that ended early fails} -body {
    catch {seqsim::figure [case_text seqbench_ended.log] failures}
} -result 1

test figure-3 {figure twice, negative or garbled fails} -body {
    list [catch {seqsim::figure "failures = 0\nfailures = 0\n" failures}] \
         [catch {seqsim::figure "failures = -1\n" failures}] \
         [catch {seqsim::figure "failures = x\n" failures}] \
         [catch {seqsim::figure "failures = 2.5\n" failures}]
} -result {1 1 1 1}

test figure-4 {another figure is not taken} -body {
    catch {seqsim::figure "unknowns = 0\n" failures}
} -result 1

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests 1
puts "seqflow: $passed passed, $failed failed"
exit [expr {$failed > 0}]

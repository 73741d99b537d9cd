# ------------------------------------------------------------------------------
# seqreport.tcl    Figures from the sequencer flow's reports
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

namespace eval seqreport {}

# The one value printed after a line's fixed start; absent or repeated fails
proc seqreport::printed_once {text start what} {
    set found [regexp -all -inline -line "^$start (\\S*)\\s*$" $text]
    if {[llength $found] == 0} {
        error "no $what in the report"
    }
    if {[llength $found] > 2} {
        error "$what is reported more than once"
    }
    return [lindex $found 1]
}

proc seqreport::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        error "$what is '$value', not a number"
    }
    return [expr {double($value)}]
}

# ------------------------------------------------------------------------------
# Detailed routing
# ------------------------------------------------------------------------------
# The router's report lists each violation under a "violation type:" line and
# is empty when it found none, so the count is taken from the report and from
# the router's last "Number of violations" line, and the two must agree.

proc seqreport::route_violations {report log} {
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed == 0 && [string trim $report] ne ""} {
        error "the routing report lists no violation type, so it is not the router's"
    }
    set counts [regexp -all -inline -line {Number of violations = (\S+?)\.?\s*$} $log]
    if {[llength $counts] == 0} {
        error "the routing log has no count of violations"
    }
    set last [lindex $counts end]
    if {![string is digit -strict $last]} {
        error "the routing log's count of violations is '$last'"
    }
    if {$last != $listed} {
        error "the routing log counts $last violations and its report $listed"
    }
    return $listed
}

# ------------------------------------------------------------------------------
# KLayout DRC
# ------------------------------------------------------------------------------
# Every marker is one <item> of a report database. A database cut short has no
# closing tag and fails.

proc seqreport::drc_markers {text} {
    if {![regexp {<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "a DRC report database is cut short or not one"
    }
    if {![regexp {<items>.*</items>|<items\s*/>} $text]} {
        error "a DRC report database has no list of items"
    }
    return [regexp -all {<item>} $text]
}

proc seqreport::drc_violations {texts} {
    if {[llength $texts] == 0} {
        error "no DRC report database"
    }
    return [tcl::mathop::+ {*}[lmap text $texts {drc_markers $text}]]
}

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
# report_worst_slack prints "worst slack max X" or "worst slack min X" once.

proc seqreport::worst_slack {text side} {
    return [number [printed_once $text "worst slack $side" "worst $side slack"] "worst $side slack"]
}

# check_setup prints nothing for a fully constrained design
proc seqreport::setup_clean {text} {
    if {[string trim $text] ne ""} {
        error "check_setup found:\n[string trim $text]"
    }
}

proc seqreport::least {values} {
    if {[llength $values] == 0} {
        error "no slack to compare"
    }
    return [tcl::mathfunc::min {*}[lmap value $values {number $value slack}]]
}

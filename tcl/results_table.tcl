# ------------------------------------------------------------------------------
# results_table.tcl    README results table from a sign-off report
# ------------------------------------------------------------------------------
# Usage: tclsh tcl/results_table.tcl [SPEC_FOLDER]
# SPEC_FOLDER holds values.csv of a signoff run (build/signoff/ondavo/spec).

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff ondavo spec]}]

proc slurp {path} {
    if {![file readable $path]} {
        puts stderr "error: cannot read $path"
        exit 1
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------
# Each [[spec]] block of the limits file and the configuration, in order.

set rows {}
foreach file {signoff/ondavo.limits.toml signoff/ondavo.toml} {
    set text [slurp [file join $root $file]]
    foreach block [lrange [split [string map {[[spec]] \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {[[ \x02} $block] \x02] 0]
        regexp -line {^name\s*=\s*"([^"]+)"} $block -> name
        set limit ""
        if {[regexp -line {^min\s*=\s*(\S+)} $block -> value]} { set limit "at least $value" }
        if {[regexp -line {^max\s*=\s*(\S+)} $block -> value]} { set limit "at most $value" }
        set unit ""
        regexp -line {^unit\s*=\s*"([^"]*)"} $block -> unit
        set stretch [regexp -line {^stretch\s*=\s*true} $block]
        lappend rows [list $name $limit $unit $stretch]
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set pending [slurp [file join $root signoff pending]]
foreach line [lrange [split [slurp [file join $folder values.csv]] \n] 1 end] {
    if {[llength [split $line ,]] < 5} { continue }
    lassign [split $line ,] name where value unit netlist
    lappend figures($name) [list $where $value $netlist]
}

proc meets {limit value} {
    lassign $limit sense - bound
    if {$sense eq "at" && [string match "*least*" $limit]} { return [expr {$value >= $bound}] }
    return [expr {$value <= $bound}]
}

puts "| Row | Limit | Unit | tt | Worst | Where | Netlist | Status |"
puts "|---|---|---|---|---|---|---|---|"
foreach row $rows {
    lassign $row name limit unit stretch
    set open [regexp -line "^ondavo:spec:$name\\s" $pending]
    if {![info exists figures($name)]} {
        puts "| $name | $limit | $unit | | | | | not built (pending) |"
        continue
    }
    set typical ""
    set worst ""
    set worst_where ""
    set netlist ""
    foreach entry $figures($name) {
        lassign $entry where value netlist
        set lower [string match "*least*" $limit]
        if {$where eq "tt" || [string match "tt temp=*" $where]} {
            set typical [format %.4g $value]
        } elseif {[string match "tt sample*" $where]} {
            # several samples at tt: the worst of them
            if {$typical eq "" || ($lower && $value < $typical) || (!$lower && $value > $typical)} {
                set typical [format %.4g $value]
            }
        }
        if {$worst eq "" || ($lower && $value < $worst) || (!$lower && $value > $worst)} {
            set worst $value
            set worst_where $where
        }
    }
    set all_met 1
    foreach entry $figures($name) {
        if {![meets $limit [lindex $entry 1]]} { set all_met 0 }
    }
    set status [expr {$all_met ? "met" : "missed"}]
    if {$stretch} { append status " (stretch)" }
    if {$open} { append status " (pending)" }
    puts "| $name | $limit | $unit | $typical | [format %.4g $worst] | $worst_where | $netlist | $status |"
}

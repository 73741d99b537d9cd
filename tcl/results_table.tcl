# ------------------------------------------------------------------------------
# results_table.tcl    README results table from a sign-off report
# ------------------------------------------------------------------------------
# Usage: tclsh tcl/results_table.tcl [SPEC_FOLDER]
#        tclsh tcl/results_table.tcl characterised CONFIG SPEC_FOLDER...
# SPEC_FOLDER holds values.csv of a signoff run (build/signoff/ondavo/spec).
# tcl/datasheet_tables.tcl sources this file for its procedures.

namespace eval results {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc results::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------

# A configuration and every file it includes, each once, included files
# first and in their order
proc results::config_files {config {seen {}}} {
    variable root
    set text [slurp [file join $root $config]]
    regexp {^.*?(?=\n\[)} $text text
    set files {}
    if {[regexp {(?w)^include\s*=\s*\[([^\]]*)\]} $text -> list]} {
        set included [regexp -all -inline {"[^"]+"} $list]
    } elseif {[regexp {(?n)^include\s*=\s*("[^"]+")} $text -> one]} {
        set included [list $one]
    } else {
        set included {}
    }
    foreach quoted $included {
        set name [string trim $quoted \"]
        if {$name in $seen || $name in $files} { continue }
        foreach file [config_files $name [concat $seen $files $config]] {
            if {$file ni $files} { lappend files $file }
        }
    }
    lappend files $config
    return $files
}

# Each [[spec]] block of the given files, in order, as a dict.

proc results::rows {files} {
    variable root
    set rows {}
    foreach file $files {
        set text [slurp [file join $root $file]]
        foreach block [lrange [split [string map {[[spec]] \x01} $text] \x01] 1 end] {
            set block [lindex [split [string map {[[ \x02} $block] \x02] 0]
            regexp -line {^name\s*=\s*"([^"]+)"} $block -> name
            set figure ""
            regexp -line {^figure\s*=\s*"([^"]+)"} $block -> figure
            set limit ""
            if {[regexp -line {^min\s*=\s*(\S+)} $block -> value]} { set limit "at least $value" }
            if {[regexp -line {^max\s*=\s*(\S+)} $block -> value]} { set limit "at most $value" }
            set unit ""
            regexp -line {^unit\s*=\s*"([^"]*)"} $block -> unit
            set about ""
            regexp -line {^about\s*=\s*"([^"]*)"} $block -> about
            set stretch [regexp -line {^stretch\s*=\s*true} $block]
            set at ""
            regexp -line {^at\s*=\s*\{\s*([^\}]*?)\s*\}} $block -> at
            set corners ""
            if {[regexp -line {^corners\s*=\s*\[([^\]]*)\]} $block -> list]} {
                set corners [string map {\" "" , " "} $list]
            }
            set samples 0
            regexp -line {^samples\s*=\s*(\d+)} $block -> samples
            lappend rows [dict create name $name figure $figure limit $limit unit $unit \
                              about $about stretch $stretch at $at corners $corners \
                              samples $samples file $file]
        }
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# values.csv as a dict of row name to a list of {where value netlist}

proc results::figures {folder} {
    set figures [dict create]
    set path [file join $folder values.csv]
    set lines [split [slurp $path] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of signoff's values.csv"
    }
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} { continue }
        set fields [split $line ,]
        lassign $fields name where value unit netlist
        if {[llength $fields] != 5 || ![string is double -strict $value]} {
            error "$path: cannot read '$line'"
        }
        dict lappend figures $name [list $where $value $netlist]
    }
    return $figures
}

proc results::pending {} {
    variable root
    return [slurp [file join $root signoff pending]]
}

proc results::is_pending {pending name} {
    return [regexp -line "^ondavo:spec:$name\\s" $pending]
}

proc results::meets {limit value} {
    lassign $limit sense - bound
    if {$sense eq "at" && [string match "*least*" $limit]} { return [expr {$value >= $bound}] }
    return [expr {$value <= $bound}]
}

# Typical figure, worst figure with its place, netlist label and whether every
# figure meets the limit. Several samples at tt give the worst of them as the
# typical figure.
proc results::summary {limit entries} {
    set typical ""
    set worst ""
    set worst_where ""
    set netlist ""
    set lower [string match "*least*" $limit]
    foreach entry $entries {
        lassign $entry where value netlist
        if {$where eq "tt" || [string match "tt temp=*" $where]} {
            set typical [format %.4g $value]
        } elseif {[string match "tt sample*" $where]} {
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
    foreach entry $entries {
        if {![meets $limit [lindex $entry 1]]} { set all_met 0 }
    }
    return [dict create typical $typical worst [format %.4g $worst] where $worst_where \
                netlist $netlist met $all_met]
}

# ------------------------------------------------------------------------------
# README table
# ------------------------------------------------------------------------------

proc results::markdown {folder} {
    set pending [pending]
    set figures [figures $folder]
    set lines {}
    lappend lines "| Row | Limit | Unit | tt | Worst | Where | Netlist | Status |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach row [rows [config_files signoff/ondavo.toml]] {
        dict with row {}
        if {![dict exists $figures $name]} {
            lappend lines "| $name | $limit | $unit | | | | | not built (pending) |"
            continue
        }
        set result [summary $limit [dict get $figures $name]]
        set status [expr {[dict get $result met] ? "met" : "missed"}]
        if {$stretch} { append status " (stretch)" }
        if {[is_pending $pending $name]} { append status " (pending)" }
        lappend lines "| $name | $limit | $unit | [dict get $result typical] | [dict get $result worst]\
                       | [dict get $result where] | [dict get $result netlist] | $status |"
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Characterisation at tt
# ------------------------------------------------------------------------------
# The rows of CONFIG read at tt alone (with their own conditions, such as
# 125 C), from the values.csv of each folder. Rows of other corners and
# crossings are left out, and a row that no folder measured is listed as not
# run.

proc results::characterised {config folders} {
    set figures [dict create]
    foreach folder $folders {
        dict for {name entries} [figures $folder] {
            foreach entry $entries {
                dict lappend figures $name $entry
            }
        }
    }
    set lines [list [format "%-36s %-14s %12s  %-5s  %s" Row Limit Value Unit Status]]
    foreach row [rows [config_files $config]] {
        dict with row {}
        if {$corners ne "" && "tt" ni $corners} { continue }
        set place [string trim "tt [string map {" " ""} $at]"]
        set values {}
        if {[dict exists $figures $name]} {
            foreach entry [dict get $figures $name] {
                lassign $entry where value
                if {$where eq $place || [string match "tt sample *" $where]} {
                    lappend values $value
                }
            }
        }
        if {[llength $values] == 0} {
            lappend lines [format "%-36s %-14s %12s  %-5s  %s" $name $limit "" $unit "not run at tt"]
            continue
        }
        set result [summary $limit [lmap value $values {list tt $value ""}]]
        set status [expr {[dict get $result met] ? "met" : "missed"}]
        if {$stretch} { append status " (stretch)" }
        lappend lines [format "%-36s %-14s %12s  %-5s  %s" $name $limit [dict get $result worst] $unit $status]
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "characterised"} {
        set command {results::characterised [lindex $argv 1] [lrange $argv 2 end]}
    } else {
        set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $results::root build signoff ondavo spec]}]
        set command {results::markdown $folder}
    }
    if {[catch {puts [eval $command]} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

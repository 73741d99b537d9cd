# ------------------------------------------------------------------------------
# datasheet_tables.tcl    Datasheet tables from a sign-off run
# ------------------------------------------------------------------------------
# Usage: tclsh tcl/datasheet_tables.tcl SPEC_FOLDER COMMIT DATE
# SPEC_FOLDER is build/signoff/ondavo/spec of a whole signoff run, whose
# sibling build/signoff/pa/spec holds the drawn core's row. COMMIT and DATE
# name that run. The tables go to doc/datasheet_tables.rst.

source [file join [file dirname [info script]] results_table.tcl]

set root $results::root
set output [file join $root doc datasheet_tables.rst]

# Benches that judge no transistor netlist
set bench_sources [dict create \
    model    "model" \
    seqbench "RTL" \
    seqreset "RTL" \
    seqflow  "routed netlist"]

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {[llength $argv] != 3} {
    fail "usage: tclsh tcl/datasheet_tables.tcl SPEC_FOLDER COMMIT DATE"
}
lassign $argv folder commit date
set folder [file normalize $folder]
if {![regexp {^[0-9a-f]{7,40}$} $commit]} {
    fail "'$commit' is not a commit hash"
}
if {![regexp {^\d{4}-\d\d-\d\d$} $date] || [catch {clock scan $date -format %Y-%m-%d} seconds]
        || [clock format $seconds -format %Y-%m-%d] ne $date} {
    fail "'$date' is not a date of the form YYYY-MM-DD"
}
set core_folder [file normalize [file join $folder .. .. pa spec]]
set run "commit $commit ($date)"

# ------------------------------------------------------------------------------
# Table writer
# ------------------------------------------------------------------------------
# reStructuredText simple tables. The last column is wrapped onto continuation
# lines, so no other column may be blank in a row's first line.

proc wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$word eq ""} { continue }
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return $lines
}

proc table {headers rows {last_width 60}} {
    set count [llength $headers]
    set widths {}
    for {set column 0} {$column < $count} {incr column} {
        set width [string length [lindex $headers $column]]
        foreach row $rows {
            set cells [list [lindex $row $column]]
            if {$column == $count - 1} { set cells [wrap [lindex $cells 0] $last_width] }
            foreach cell $cells {
                if {[string length $cell] > $width} { set width [string length $cell] }
            }
        }
        lappend widths $width
    }

    set rule {}
    foreach width $widths { lappend rule [string repeat = $width] }
    set rule [join $rule "  "]

    set lines [list $rule [format_line $widths $headers] $rule]
    foreach row $rows {
        if {[lindex $row 0] eq ""} {
            error "table row '$row' has a blank first cell"
        }
        set last [wrap [lindex $row end] $last_width]
        lappend lines [format_line $widths [lreplace $row end end [lindex $last 0]]]
        foreach more [lrange $last 1 end] {
            set blank [lrepeat [expr {$count - 1}] ""]
            lappend lines [format_line $widths [concat $blank [list $more]]]
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

proc format_line {widths cells} {
    set parts {}
    foreach width [lrange $widths 0 end-1] cell [lrange $cells 0 end-1] {
        lappend parts [format "%-*s" $width $cell]
    }
    lappend parts [lindex $cells end]
    return [string trimright [join $parts "  "]]
}

set blocks {}

# Each block sits between two comment lines, which datasheet.rst names in
# the start-after and end-before options of its include directives. Parts
# that are not tables or directives are sentences, wrapped here.
proc block {name args} {
    global blocks
    set parts {}
    foreach part $args {
        if {[string match "=*" $part] || [string match "..*" $part]} {
            lappend parts $part
        } else {
            lappend parts [join [wrap $part 78] \n]
        }
    }
    lappend blocks ".. <$name>" "" [join $parts "\n\n"] "" ".. </$name>" ""
}

# Four digits, and no exponent on a large current
proc number {value} {
    if {abs($value) >= 1e4} { return [format %.0f $value] }
    return [format %.4g $value]
}

# ------------------------------------------------------------------------------
# Run data
# ------------------------------------------------------------------------------

if {[catch {
    set figures [results::figures $folder]
    set core_figures [results::figures $core_folder]
    set pending [results::pending]
    set spec_rows [results::rows {signoff/ondavo.limits.toml}]
    set project_rows [results::rows [lsearch -all -inline -not -exact \
        [results::config_files signoff/ondavo.toml] signoff/ondavo.limits.toml]]
    set core_rows [results::rows {signoff/pa.limits.toml}]
} message]} {
    fail $message
}

# Cells that a bench simulated from their layout, from the cell files of its runs
proc extracted_cells {spec_folder bench} {
    set cells {}
    foreach path [glob -nocomplain [file join $spec_folder $bench * cells.spice]] {
        foreach {- cell} [regexp -all -inline -line {^\* (\S+), extracted by} [results::slurp $path]] {
            if {$cell ni $cells} { lappend cells $cell }
        }
    }
    return [lsort $cells]
}

proc source_of {spec_folder row} {
    global bench_sources
    set bench [lindex [split [dict get $row figure] .] 0]
    if {[dict exists $bench_sources $bench]} {
        return [dict get $bench_sources $bench]
    }
    set cells [extracted_cells $spec_folder $bench]
    if {[llength $cells] == 0} {
        if {[llength [glob -nocomplain [file join $spec_folder $bench *]]] == 0} { return "" }
        return "schematic"
    }
    return "extracted [join $cells {, }]"
}

proc status_of {row entries} {
    global pending
    dict with row {}
    if {[llength $entries] == 0} {
        set status "not measured"
    } else {
        set status [expr {[dict get [results::summary $limit $entries] met] ? "met" : "missed"}]
    }
    if {$stretch} { set status "$status, stretch" }
    if {[results::is_pending $pending $name]} { set status "$status, open" }
    return $status
}

proc limit_text {row} {
    set text [dict get $row limit]
    if {[dict get $row unit] ne ""} { append text " [dict get $row unit]" }
    return $text
}

# Row table: limit, typical, worst and its place, source and status
proc row_table {rows figure_table spec_folder} {
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        set entries {}
        if {[dict exists $figure_table $name]} { set entries [dict get $figure_table $name] }
        set typical ""
        set worst ""
        set where ""
        if {[llength $entries]} {
            set result [results::summary [dict get $row limit] $entries]
            set typical [dict get $result typical]
            set worst [dict get $result worst]
            set where [dict get $result where]
        }
        lappend lines [list $name [limit_text $row] $typical $worst $where \
                           [source_of $spec_folder $row] [status_of $row $entries] [dict get $row about]]
    }
    return [table {Row Limit Typical Worst At Source Status Parameter} $lines 48]
}

# ------------------------------------------------------------------------------
# Corners and conditions
# ------------------------------------------------------------------------------

proc corner_blocks {path} {
    set text [results::slurp $path]
    set corners {}
    foreach block [lrange [split [string map {[[corner]] \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {[[ \x02} $block] \x02] 0]
        set corner [dict create hbt typ res typ cap typ vddl ""]
        foreach key {name process hbt res cap} {
            if {[regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $block -> value]} { dict set corner $key $value }
        }
        foreach key {vdd temp} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $block -> value]} { dict set corner $key $value }
        }
        regexp -line {^params\s*=.*vddl\s*=\s*([-0-9.eE+]+)} $block -> vddl
        if {[info exists vddl]} { dict set corner vddl $vddl; unset vddl }
        lappend corners $corner
    }
    return $corners
}

proc corner_table {corners} {
    set lines {}
    foreach corner $corners {
        dict with corner {
            lappend lines [list $name $process $hbt $res $cap $vdd $vddl $temp]
        }
    }
    return [table {Corner MOS HBT Resistors Capacitors "vcc (V)" "vddl (V)" "Temperature (C)"} $lines]
}

# Rows held at fewer corners or at a condition that the corners alone do not set
proc condition_table {rows} {
    set conditions [dict create]
    foreach row $rows {
        set where [expr {[dict get $row corners] eq "" ? "every corner" : [join [dict get $row corners] ", "]}]
        if {[dict get $row at] ne ""} {
            set condition [string map {" = " "="} [dict get $row at]]
        } elseif {[dict get $row samples] > 0} {
            set condition "[dict get $row samples] mismatch samples"
            if {[dict get $row corners] eq ""} { set where tt }
        } elseif {[dict get $row corners] ne ""} {
            set condition none
        } else {
            continue
        }
        dict lappend conditions [list $where $condition] [dict get $row name]
    }
    set lines {}
    dict for {key names} $conditions {
        lappend lines [list {*}$key [join $names ", "]]
    }
    return [table {Corners Condition Rows} $lines]
}

if {[catch {set corners [corner_blocks [file join $root signoff ondavo.limits.toml]]} message]} {
    fail $message
}
block corners \
    "The corners of the specification's limits file (signoff/ondavo.limits.toml) are listed below." \
    [corner_table $corners]
block conditions \
    "The rows below are held at fewer corners, or at a condition that the corners alone do not set." \
    [condition_table [concat $spec_rows $project_rows]]

# ------------------------------------------------------------------------------
# Electrical characteristics
# ------------------------------------------------------------------------------

block electrical \
    "The rows of the specification are listed below with the figures of the sign-off run of $run." \
    [row_table $spec_rows $figures $folder]

block project \
    "The project's own rows are listed below with the figures of the sign-off run of $run." \
    [row_table $project_rows $figures $folder]

block core \
    "The drawn core's own row (signoff/pa.toml) is listed below with the figure of the sign-off run of $run." \
    [row_table $core_rows $core_figures $core_folder]

# Figures at each corner, a condition of the run in its own column. Mismatch
# samples give their worst figure.
proc corner_figure_table {rows figures corners} {
    set lines {}
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $figures $name]} { continue }
        set lower [string match "*least*" [dict get $row limit]]
        set found [dict create]
        set condition ""
        set samples 0
        foreach entry [dict get $figures $name] {
            lassign $entry where value
            set corner [lindex $where 0]
            set rest [lrange $where 1 end]
            if {[lindex $rest 0] eq "sample"} {
                incr samples
                if {[dict exists $found $corner]} {
                    set previous [dict get $found $corner]
                    if {($lower && $value >= $previous) || (!$lower && $value <= $previous)} { continue }
                }
            } else {
                set condition [join $rest " "]
            }
            dict set found $corner $value
        }
        if {$samples > 0} {
            set condition "worst of [expr {$samples / [dict size $found]}] samples a corner"
        }
        set cells [list $name [dict get $row unit]]
        foreach corner $corners {
            set corner_name [dict get $corner name]
            lappend cells [expr {[dict exists $found $corner_name] ? [number [dict get $found $corner_name]] : ""}]
        }
        lappend lines [list {*}$cells $condition]
    }
    set headers {Row Unit}
    foreach corner $corners { lappend headers [dict get $corner name] }
    return [table [list {*}$headers Condition] $lines]
}

block corner_figures \
    "The figure of every row at each corner of the sign-off run of $run is listed below." \
    [corner_figure_table [concat $spec_rows $project_rows] $figures $corners]

# ------------------------------------------------------------------------------
# Host reference
# ------------------------------------------------------------------------------

# A figure that a bench printed into the log of one run
proc printed {bench run_name name} {
    global folder
    foreach log {post.log run.log} {
        set path [file join $folder $bench $run_name $log]
        if {![file readable $path]} { continue }
        if {[regexp -line "^$name\\s*=\\s*(\\S+)" [results::slurp $path] -> value]} {
            return $value
        }
    }
    error "the $bench run $run_name printed no $name"
}

proc figure_at {name where} {
    global figures
    if {![dict exists $figures $name]} { error "the run holds no figure of $name" }
    foreach entry [dict get $figures $name] {
        if {[lindex $entry 0] eq $where} { return [lindex $entry 1] }
    }
    error "the run holds no figure of $name at $where"
}

proc host_table {corners} {
    set lines {}
    foreach corner $corners {
        set name [dict get $corner name]
        lappend lines [list $name [number [figure_at iref_pin $name]] \
                           [number [printed powerdown ${name}_temp_125 iref_pin_v]] \
                           [number [figure_at powerdown_iref_current "$name temp=125"]]]
    }
    return [table {Corner "Enabled (V)" "Power-down, 125 C (V)" "Power-down current, 125 C (uA)"} $lines]
}

if {[catch {
    block host \
        "The reference pin in the sign-off run of $run is listed below, enabled at each corner and in power-down at 125 C." \
        [host_table $corners]
} message]} {
    fail $message
}

# Wake-up against the host's line capacitance, from the record of make iref-line
proc iref_line_block {} {
    global root spec_rows project_rows
    set path [file join $root runs iref_line.txt]
    set text [results::slurp $path]
    set label ""
    regexp -line {^#.*?,\s*(extracted .*|schematic)$} $text -> label
    if {$label eq ""} { error "$path names no netlist in its first line" }

    foreach row $spec_rows {
        if {[dict get $row name] eq "wakeup"} { set wake_limit [lindex [dict get $row limit] end] }
    }
    foreach row $project_rows {
        if {[dict get $row name] eq "ready_settled"} { set error_limit [lindex [dict get $row limit] end] }
    }

    set capacitances {}
    set corners {}
    foreach line [split $text \n] {
        if {[string match "#*" $line] || [string trim $line] eq ""} { continue }
        if {![regexp {^wakeup (\S+) iref_cline=(\S+)p: (.*)$} $line -> corner cline rest]} {
            error "$path: cannot read '$line'"
        }
        if {$cline ni $capacitances} { lappend capacitances $cline }
        if {$corner ni $corners} { lappend corners $corner }
        if {[regexp {settle_ns=(\S+), ready_ns=(\S+), ready_error_pct=(\S+)} $rest -> settle - error_pct]} {
            set result($corner,$cline) [list $settle $error_pct]
        } elseif {[regexp {Timestep too small} $rest]} {
            set result($corner,$cline) stopped
        } else {
            error "$path: cannot read '$line'"
        }
    }

    set largest ""
    set every_smaller 1
    set lines {}
    foreach cline $capacitances {
        set cells [list $cline]
        set holds 1
        foreach corner $corners {
            if {$result($corner,$cline) eq "stopped"} {
                lappend cells stopped stopped
                set holds 0
                continue
            }
            lassign $result($corner,$cline) settle error_pct
            lappend cells [number $settle] [number $error_pct]
            if {$settle > $wake_limit || $error_pct > $error_limit} { set holds 0 }
        }
        set every_smaller [expr {$every_smaller && $holds}]
        if {$every_smaller} { set largest $cline }
        lappend lines $cells
    }
    set headers {"Line (pF)"}
    foreach corner $corners { lappend headers "$corner (ns)" "$corner (%)" }
    set intro "The wake-up time and the PA current error at the ready edge for each line\
               capacitance on iref are listed below (make iref-line, runs/iref_line.txt, $label).\
               A run marked stopped ended with \"timestep too small\" and gave no figure."
    if {$largest eq ""} {
        set close "No line capacitance in the record holds the wakeup and ready_settled limits at every corner."
    } else {
        set close "The largest line capacitance that holds the wakeup limit of $wake_limit ns and the\
                   ready_settled limit of $error_limit% at every corner, with every smaller one, is $largest pF."
    }
    return [list $intro [table $headers $lines] $close]
}

if {[catch {block iref_line {*}[iref_line_block]} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Enable states
# ------------------------------------------------------------------------------
# Total current and the largest HBT collector-emitter voltage of each state,
# from the records of make powerdown-states.

proc states_block {} {
    global root
    set states {00 10 01 11}
    set records {}
    set labels {}
    foreach path [lsort [glob -nocomplain [file join $root runs powerdown_states_*.txt]]] {
        set text [results::slurp $path]
        set corner [string range [file rootname [file tail $path]] [string length powerdown_states_] end]
        if {![regexp -line {^Ondavo enable states at corner \S+, (.*), signoff sim} $text -> label]} {
            error "$path names no netlist in its first line"
        }
        lappend labels $label
        set seen 0
        foreach line [split $text \n] {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 0] eq "total"} {
                foreach state $states value [lrange $fields 2 end] { set total($corner,$state) $value }
                incr seen
            } elseif {[llength $fields] == 9 && [string is double -strict [lindex $fields 1]]} {
                foreach state $states {vce ib} [lrange $fields 1 end] {
                    if {![info exists vmax($corner,$state)] || $vce > [lindex $vmax($corner,$state) 0]} {
                        set vmax($corner,$state) [list $vce [lindex $fields 0]]
                    }
                }
            }
        }
        if {$seen != 1 || ![info exists vmax($corner,00)]} {
            error "$path holds no complete table of enable states"
        }
        lappend records $corner
    }
    if {[llength $records] == 0} { error "runs/ holds no powerdown_states record" }

    set lines {}
    foreach state $states {
        set cells [list "[string index $state 0] [string index $state 1]"]
        foreach corner $records {
            lassign $vmax($corner,$state) vce device
            lappend cells [number $total($corner,$state)] "[format %.3f $vce] ($device)"
        }
        lappend lines $cells
    }
    set headers {"en_bias en_cas"}
    foreach corner $records { lappend headers "$corner current (uA)" "$corner largest Vce (V)" }
    set intro "The total current and the largest collector-emitter voltage of any HBT in each enable\
               state are listed below (make powerdown-states, runs/powerdown_states_*.txt,\
               [join [lsort -unique $labels] {, }])."
    return [list $intro [table $headers $lines 30]]
}

if {[catch {block states {*}[states_block]} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Open items
# ------------------------------------------------------------------------------

proc pending_block {} {
    global pending spec_rows project_rows figures run
    set row_lines {}
    set item_lines {}
    foreach line [split $pending \n] {
        if {[string trim $line] eq ""} { continue }
        if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            error "signoff/pending: cannot read '$line'"
        }
        if {![regexp {^[^:]+:spec:(\S+)$} $key -> name]} {
            lappend item_lines [list $key $reason]
            continue
        }
        set worst "not measured"
        foreach row [concat $spec_rows $project_rows] {
            if {[dict get $row name] eq $name && [dict exists $figures $name]} {
                set result [results::summary [dict get $row limit] [dict get $figures $name]]
                set worst "[dict get $result worst] [dict get $row unit] at [dict get $result where]"
            }
        }
        lappend row_lines [list $name [string map {"  " " "} $worst] $reason]
    }
    set parts {}
    if {[llength $row_lines]} {
        lappend parts "The rows below stand in signoff/pending, with their worst figure in the sign-off run of $run." \
            [table {Row "Worst figure" Reason} $row_lines]
    }
    if {[llength $item_lines]} {
        lappend parts "The items below stand in signoff/pending and are not rows of the run." \
            [table {Item Reason} $item_lines]
    }
    if {[llength $parts] == 0} {
        lappend parts "signoff/pending is empty."
    }
    return $parts
}

if {[catch {block pending {*}[pending_block]} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Figure captions
# ------------------------------------------------------------------------------
# make plots draws these from the same run folder.

proc caption {name text} {
    set lines [wrap $text 75]
    return ".. figure:: plots/$name.png\n\n   [join $lines "\n   "]"
}

set captions [dict create \
    sparam    "Differential gain and input match from 1 to 200 GHz at tt, slow and fast (sparam bench)" \
    stability "Rollett k of the differential and common-mode two-ports from 1 to 200 GHz at tt, slow and fast (sparam bench)" \
    power     "Output power, gain and PAE at 79 GHz against available input power at tt, slow, fast and slow process at 125 C (power bench)" \
    wakeup    "PA collector current and ready after en at tt, slow and fast (wakeup bench)"]
dict for {name text} $captions {
    set bench [lindex [regexp -inline {\((\w+) bench\)} $text] 1]
    if {[llength [glob -nocomplain [file join $folder $bench * cells.spice]]] == 0} {
        fail "the run holds no cell file of the $bench bench"
    }
    set cells [extracted_cells $folder $bench]
    set label [expr {[llength $cells] ? "extracted [join $cells {, }], other blocks schematic" : "schematic"}]
    block figure_$name [caption $name "$text, sign-off run of $run, $label."]
}

# The ripple sweep is a record of make ripple-sweep, not of the run
proc ripple_caption {} {
    global root
    set path [file join $root runs ripple_sweep.txt]
    set text [results::slurp $path]
    if {![regexp -line {^#.*?,\s*(extracted .*|schematic)$} $text -> label]} {
        error "$path names no netlist in its first line"
    }
    set corners {}
    foreach {- corner} [regexp -all -inline -line {^ripple (\S+) } $text] {
        if {$corner ni $corners} { lappend corners $corner }
    }
    if {[llength $corners] == 0} { error "$path holds no sweep" }
    return [caption ripple "PA quiescent current shift against the frequency of a 50 mV peak rail\
        ripple at [join $corners { and }] (make ripple-sweep, runs/ripple_sweep.txt, $label)."]
}

if {[catch {block figure_ripple [ripple_caption]} message]} {
    fail $message
}

# The trim curves are records of make trim-curve, not of the run. Each table
# row holds the stage, the code and its change at -40, 27 and 125 C; the
# summary lines after the rows are passed over.
proc trim_curve_rows {path} {
    set text [results::slurp $path]
    if {![regexp -line {^#.*?,\s*(extracted .*|schematic)$} $text -> label]} {
        error "$path names no netlist in its first line"
    }
    set rows {}
    set header_seen 0
    foreach line [split $text \n] {
        if {[string match "Stage *" $line]} { set header_seen 1; continue }
        if {![regexp {^(Driver|PA)\s+-?\d+(\s|$)} $line]} { continue }
        if {[llength $line] != 7} { error "$path: cannot read '$line'" }
        lassign $line stage code cold room hot
        foreach value [list $code $cold $room $hot] {
            if {![string is double -strict $value]} { error "$path: cannot read '$line'" }
        }
        lappend rows [list $stage $code $cold $room $hot]
    }
    if {!$header_seen || [llength $rows] != 60} {
        error "$path does not hold codes -15 to 15 of both stages"
    }
    return [list $label $rows]
}

# Positive codes only: a negative code gives the same change with its sign
# turned.
proc trim_curve_block {} {
    global root
    lassign [trim_curve_rows [file join $root runs trim_curve.txt]] label rows
    set lines {}
    foreach row $rows {
        lassign $row stage code cold room hot
        if {$code > 0} {
            lappend lines [list $stage $code [format %.2f $cold] [format %.2f $room] [format %.2f $hot]]
        }
    }
    set intro "The reading change of every code on a nominal part is listed below in percent\
               (make trim-curve, runs/trim_curve.txt, $label). A negative code gives the same\
               change with its sign turned."
    return [list $intro [table {Stage Code "-40 C (%)" "27 C (%)" "125 C (%)"} $lines]]
}

if {[catch {block trim_curve {*}[trim_curve_block]} message]} {
    fail $message
}

# 27 C change of a few codes on each corner's process at 2.5 V
proc trim_process_block {} {
    global root
    set columns {}
    foreach corner {tt slow fast} {
        set name [expr {$corner eq "tt" ? "trim_curve.txt" : "trim_curve_$corner.txt"}]
        lassign [trim_curve_rows [file join $root runs $name]] label rows
        set column [dict create]
        foreach row $rows {
            lassign $row stage code - room
            dict set column $stage $code $room
        }
        lappend columns $column
    }
    set lines {}
    foreach stage {Driver PA} {
        foreach code {1 2 8 15} {
            set cells [list $stage $code]
            foreach column $columns {
                lappend cells [format %.2f [dict get $column $stage $code]]
            }
            lappend lines $cells
        }
    }
    set intro "The reading change of a few codes at 27 C and 2.5 V on a nominal part of each\
               corner's process, passives and HBT is listed below in percent (make trim-curve,\
               runs/trim_curve.txt, runs/trim_curve_slow.txt and runs/trim_curve_fast.txt, $label)."
    return [list $intro [table {Stage Code "tt (%)" "slow (%)" "fast (%)"} $lines]]
}

if {[catch {block trim_process {*}[trim_process_block]} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

set header [list \
    ".. Generated by tcl/datasheet_tables.tcl from the sign-off run of $run. Do not edit." \
    ".. ------------------------------------------------------------------------------" \
    ".. datasheet_tables.rst    Tables and captions of the datasheet" \
    ".. ------------------------------------------------------------------------------" \
    ".. Made by: tclsh tcl/datasheet_tables.tcl SPEC_FOLDER $commit $date" \
    ".. doc/datasheet.rst includes each block below by its comment lines." \
    ""]
set handle [open $output w]
puts -nonewline $handle [join [concat $header $blocks] \n]
close $handle
puts "wrote [file join doc datasheet_tables.rst] from the run of $run"

# ------------------------------------------------------------------------------
# seqsim.tcl    Icarus run of a sequencer testbench
# ------------------------------------------------------------------------------
# Command bench: tclsh tcl/seqsim.tcl BENCH FIGURE, from the project's root.

source [file join [file dirname [info script]] seqreport.tcl]

namespace eval seqsim {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Sources and include folders of each testbench
    variable sources [dict create \
        seqbench {rtl/sequencer.sv model/ondavo_model.sv benches/seqbench.sv} \
        seqreset {rtl/sequencer.sv benches/seqreset.sv}]
    variable includes [dict create \
        seqbench {model/params/tt} \
        seqreset {}]
}

# ------------------------------------------------------------------------------
# Figure of a log
# ------------------------------------------------------------------------------
# The testbench prints its figure once, as its last act. A log without it, with
# it twice or with anything but a count is a run that ended early.

proc seqsim::figure {text name} {
    if {[catch {seqreport::printed_once $text "$name =" $name} value]} {
        error "$value, so the testbench ended early or printed it twice"
    }
    if {![string is digit -strict $value]} {
        error "$name is '$value', not a count"
    }
    return [scan $value %d]
}

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------

proc seqsim::run {bench name} {
    variable root
    variable sources
    variable includes

    if {![dict exists $sources $bench]} {
        error "no testbench $bench"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build seqsim]
    }
    file mkdir $folder

    set command [list iverilog -g2012 -o [file join $folder $bench.vvp]]
    foreach include [dict get $includes $bench] {
        lappend command -I [file join $root $include]
    }
    foreach source [dict get $sources $bench] {
        set path [file join $root $source]
        if {![file readable $path]} {
            error "no source $source"
        }
        lappend command $path
    }
    if {[catch {exec {*}$command 2>@1} message]} {
        error "iverilog failed on $bench:\n$message"
    }

    # vvp exits non-zero on \$fatal and on a runtime error
    set status [catch {exec vvp -n [file join $folder $bench.vvp] 2>@1} text]
    set handle [open [file join $folder $bench.log] w]
    puts $handle $text
    close $handle
    if {$status} {
        error "vvp failed on $bench, see [file join $folder $bench.log]:\n$text"
    }

    # Other "name = value" lines, such as the model's parameter list, stay in
    # the log, so that signoff reads no figure but this one
    set value [figure $text $name]
    foreach line [split $text \n] {
        if {![regexp {^\s*\w+\s*=} $line] || [regexp "^$name = " $line]} {
            puts $line
        }
    }
    return $value
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "seqsim.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/seqsim.tcl BENCH FIGURE"
        exit 2
    }
    if {[catch {seqsim::run {*}$argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}

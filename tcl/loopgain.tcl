# ------------------------------------------------------------------------------
# loopgain.tcl    Phase margin of every bias feedback loop
# ------------------------------------------------------------------------------
# Command bench. Each loop is broken at the base of the HBT that closes it, in
# a copy of the netlist that signoff supplies, and its return ratio is found
# by voltage and current injection at the break (two .ac runs a loop).

source [file join [file dirname [info script]] measure.tcl]

# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------
# name, cell, and the net on which the loop's npn13G2 has its base. Each
# beta-helper line closes through its helper, and each line regulator
# through its sense device.

set loops {
    line_drv_p  bias  follow_drv_p
    line_drv_n  bias  follow_drv_n
    line_pa_p   pa    follow_p
    line_pa_n   pa    follow_n
    vcas_drv    bias  cbase_drv
    vcas_pa     bias  cbase_pa
    vhelp_pa    bias  cbase_help
}

# ------------------------------------------------------------------------------
# Netlist copy with the probes
# ------------------------------------------------------------------------------

# Continuation lines joined, so each element is one line
proc join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match {+*} $line] && [llength $lines] > 0} {
            set last [lindex $lines end]
            lset lines end "$last [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Breaks the base of the one npn13G2 in cell whose base is on net. The probe
# sits between net (x side) and the base (y side).
proc insert_probe {lines name cell net} {
    set inside 0
    set found 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$first eq ".ends" && $inside} {
            lappend result "vloop_$name $net loop_$name dc 0 ac {lg_v_$name}"
            lappend result "iloop_$name 0 $net dc 0 ac {lg_i_$name}"
            set inside 0
        } elseif {$inside && [string match x* $first]} {
            set model [lsearch -inline -nocase $words npn13g2]
            if {$model ne "" && [lindex $words 2] eq $net} {
                lset words 2 loop_$name
                set line [join $words " "]
                incr found
            }
        }
        lappend result $line
    }
    if {$found != 1} {
        error "loop $name: $found npn13G2 with its base on $net in $cell, expected one"
    }
    return $result
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The macro's ports by name, trim codes at zero and sense pins open
proc macro_instance {root} {
    set ports {}
    foreach line [join_lines [measure::read_text [file join $root spice ondavo.spice]]] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq "ondavo"} {
            set ports [lrange $words 2 end]
        }
    }
    if {[llength $ports] == 0} {
        error "no subcircuit ondavo in spice/ondavo.spice"
    }
    set nets {}
    foreach port $ports {
        switch -glob -- $port {
            gnd      { lappend nets 0 }
            trim_*   { lappend nets 0 }
            sense_*  { lappend nets open_$port }
            default  { lappend nets $port }
        }
    }
    return "xdut [join $nets { }] ondavo"
}

proc write_deck {path root loops} {
    set deck {}
    lappend deck "Ondavo bias loop gains"
    lappend deck ".include $::env(SIGNOFF_HEADER)"
    lappend deck ".include probed.spice"
    lappend deck ".include $root/spice/ondavo.spice"
    lappend deck ".include $root/benches/host.spice"
    lappend deck ""
    # A junction gmin of 10 pS, ten times the default, because the operating
    # point at tt failed without it (gmin, source stepping and the transient
    # op all stopped in Qfeedc), and absolute tolerances of 100 pA and 100 uV
    # because it stopped at slow process and 125 C with the 18.5 kohm PA trim
    # unit (design notes 5.11)
    lappend deck ".option gmin=1e-11 abstol=1e-10 vntol=1e-4"
    lappend deck ""
    foreach {name cell net} $loops {
        lappend deck ".param lg_v_$name=0 lg_i_$name=0"
    }
    lappend deck ""
    lappend deck "vsupply  supply  0  {vdd}"
    lappend deck "rsupply  supply  vcc  0.1"
    lappend deck "vlogic   vddl  0  {vddl}"
    lappend deck "xiref    iref  vcc  0  host_iref"
    lappend deck "xsource  rfin_p  rfin_n  env  0  host_rfsource"
    lappend deck "venv     env  0  0"
    lappend deck "xload    rfout_p  rfout_n  0  host_load"
    lappend deck "xen_bias en_bias  vddl  vddl  0  host_drive"
    lappend deck "xen_cas  en_cas   vddl  vddl  0  host_drive"
    lappend deck [macro_instance $root]
    lappend deck ""
    lappend deck ".control"
    lappend deck "set num_threads=1"
    lappend deck "op"
    lappend deck "print v(xdut.vcas_drv) v(xdut.vcas_pa) v(xdut.vhelp_pa)"
    set run 0
    foreach {name cell net} $loops {
        set voltage_plot ac[incr run]
        set current_plot ac[incr run]
        set probe "v.xdut.x$cell.vloop_$name#branch"
        set node "xdut.x$cell.loop_$name"
        lappend deck "alterparam lg_v_$name=1"
        lappend deck "reset"
        lappend deck "ac dec 20 1e3 200e9"
        lappend deck "let vx_$name = v($node) + 1"
        lappend deck "let ix_$name = $probe"
        lappend deck "alterparam lg_v_$name=0"
        lappend deck "alterparam lg_i_$name=1"
        lappend deck "reset"
        lappend deck "ac dec 20 1e3 200e9"
        lappend deck "let vx = v($node)"
        lappend deck "let ix = $probe"
        lappend deck "let vx1 = $voltage_plot.vx_$name"
        lappend deck "let ix1 = $voltage_plot.ix_$name"
        lappend deck "let loop = -1/(1 - 1/(2*(ix1*vx - vx1*ix) + vx1 + ix))"
        lappend deck "let loop_re = real(loop)"
        lappend deck "let loop_im = imag(loop)"
        lappend deck "set wr_singlescale"
        lappend deck "set wr_vecnames"
        lappend deck "wrdata loop_$name.dat loop_re loop_im"
        lappend deck "alterparam lg_i_$name=0"
    }
    lappend deck ".endc"
    lappend deck ".end"

    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

measure::guard {
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($variable)]} {
            error "$variable is not set"
        }
    }
    set root [pwd]
    cd $env(SIGNOFF_DIR)

    set lines [join_lines [measure::read_text $env(SIGNOFF_NETLIST)]]
    foreach {name cell net} $loops {
        set lines [insert_probe $lines $name $cell $net]
    }
    set handle [open probed.spice w]
    puts $handle [join $lines \n]
    close $handle

    write_deck loopgain.sp $root $loops
    # ngspice's notes go to stderr, which would split the printed lines of
    # stdout if both went to one file
    if {[catch {exec ngspice -b loopgain.sp > loopgain.log 2> loopgain.err} message]} {
        error "ngspice failed: $message"
    }
    set log [measure::read_text loopgain.log]
    if {[regexp -nocase -line {^.*error.*$} "$log\n[measure::read_text loopgain.err]" line]} {
        error "ngspice: $line"
    }

    # The bias must have started, or every loop gain is of a dead circuit.
    # The regulated lines sit between 1.7 and 1.9 V at every corner.
    foreach line {vcas_drv vcas_pa vhelp_pa} {
        if {![regexp "v\\(xdut.$line\\) = (\\S+)" $log -> voltage]
            || ![string is double -strict $voltage] || $voltage < 1.5 || $voltage > 2.1} {
            error "$line is not between 1.5 and 2.1 V at the operating point, so the bias did not start"
        }
    }

    set margins {}
    foreach {name cell net} $loops {
        set table [measure::read_table loop_$name.dat]
        set margin [measure::phase_margin [measure::column $table frequency] \
            [measure::column $table loop_re] [measure::column $table loop_im]]
        lappend margins $margin
        measure::report ${name}_phase_margin_deg $margin
    }
    measure::report phase_margin_deg [measure::lowest $margins]
}

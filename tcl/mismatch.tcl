# ------------------------------------------------------------------------------
# mismatch.tcl    Trim search and arm balance of one sample
# ------------------------------------------------------------------------------
# Command bench. One ngspice session in pipe mode keeps the sample's mismatch
# draw through every alterparam and reset, so the search and the balance runs
# see the same part.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] trim.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# Known reading change against code at tt and 27 C on a nominal part, read
# from runs/trim_curve.txt (make trim-curve, extracted pa, other blocks
# schematic)
set curve_file [open [file join $root runs trim_curve.txt]]
set curve [trim::curves_from_table [read $curve_file]]
close $curve_file

set stages {drv pa}
set temperatures {-40 27 125}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

proc write_deck {path} {
    global root env
    set trims {}
    set params {}
    foreach stage {drv pa} {
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend trims "vtrim_${stage}$bit  trim_${stage}$bit  0  \{vddl*trim_${stage}$bit\}"
            lappend params "trim_${stage}$bit=0"
        }
    }
    set handle [open $path w]
    puts $handle "Ondavo trim search and arm balance of one mismatch sample
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/ondavo.spice
[measure::host_models $root]

.param [join $params { }]
.option method=gear
* Absolute tolerances of 100 pA and 100 uV, a hundred times the defaults,
* and a junction gmin of 10 pS, ten times the default, because operating
* points at 27 and 125 C failed without them (gmin, source stepping and the
* transient op all stopped in Qfeedc). With reltol at 1e-4 a node near vcc
* converges within 240 uV anyway.
.option abstol=1e-10 vntol=1e-4 gmin=1e-11

vsupply   host_vcc   0     {vdd}
rsupply   host_vcc   vcc   0.1
vlogic    vddl       0     {vddl}

xiref     iref  vcc  0  host_iref
xsource   rfin_p  rfin_n  env  0  host_rfsource
venv      env     0       0
xload     rfout_p rfout_n 0       host_load

ven_bias  en_bias_src  0  {vddl}
ven_cas   en_cas_src   0  {vddl}
xen_bias  en_bias  en_bias_src  vddl  0  host_drive
xen_cas   en_cas   en_cas_src   vddl  0  host_drive

[join $trims \n]

rmeter_drv_p  sense_drv_p  0  10meg
rmeter_drv_n  sense_drv_n  0  10meg
rmeter_pa_p   sense_pa_p   0  10meg
rmeter_pa_n   sense_pa_n   0  10meg

xdut rfin_p rfin_n rfout_p rfout_n iref en_bias en_cas
+ trim_drv0 trim_drv1 trim_drv2 trim_drv3 trim_drv4
+ trim_pa0 trim_pa1 trim_pa2 trim_pa3 trim_pa4
+ sense_drv_p sense_drv_n sense_pa_p sense_pa_n vcc vddl 0 ondavo

.control
set num_threads=1
.endc
.end"
    close $handle
}

# ------------------------------------------------------------------------------
# Session
# ------------------------------------------------------------------------------

proc ask {command} {
    global session log
    puts $session $command
    puts $session "echo @@done"
    set lines {}
    while {1} {
        if {[gets $session line] < 0} {
            error "ngspice ended during '$command'"
        }
        puts $log $line
        if {[string trim $line] eq "@@done"} {
            break
        }
        lappend lines $line
    }
    set text [join $lines \n]
    if {[regexp -nocase -line {^(error.*|.*aborted.*|.*timestep too small.*|.*no such vector.*|.*measure.*failed.*)$} $text problem]} {
        error "ngspice during '$command': [string trim $problem]"
    }
    return $text
}

# Operating point, woken and without RF, at a temperature with the given
# signed codes
proc run_at {temperature codes} {
    foreach stage {drv pa} {
        foreach bit [trim::bits [dict get $codes $stage]] index {0 1 2 3 4} {
            ask "alterparam trim_${stage}$index=$bit"
        }
    }
    ask reset
    ask "option temp=$temperature"
    ask op
}

proc value_of {vector} {
    set name op_[regsub -all {\W} $vector _]
    ask "let $name = $vector"
    return [trim::reading [ask "print $name"] $name]
}

# The tester's view: the supply pin and the four sense pins
proc sense_readings {} {
    set supply [value_of v(vcc)]
    set readings {}
    foreach stage {drv pa} {
        dict set readings $stage [trim::sense_imbalance_pct $supply \
            [value_of v(sense_${stage}_p)] [value_of v(sense_${stage}_n)]]
    }
    return $readings
}

# The true arm currents, in each arm's feed inductor
proc arm_imbalance {} {
    set cell [dict create drv xmatch_mid pa xmatch_out]
    set result {}
    foreach stage {drv pa} {
        set prefix l.xdut.[dict get $cell $stage]
        dict set result $stage [trim::imbalance_pct \
            [value_of $prefix.xlfeedp.lcoil#branch] [value_of $prefix.xlfeedn.lcoil#branch]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Search and balance
# ------------------------------------------------------------------------------

proc search {} {
    global stages temperatures curve

    # zero code at 27 C, read at the pins
    run_at 27 {drv 0 pa 0}
    set zero [sense_readings]
    set untrimmed [trim::worst [dict values [arm_imbalance]]]

    # codes from the known curve, confirmed once
    set codes {}
    foreach stage $stages {
        dict set codes $stage [trim::code_for [dict get $zero $stage] [dict get $curve $stage]]
    }
    run_at 27 $codes
    set check [sense_readings]
    foreach stage $stages {
        dict set codes $stage [trim::confirm [dict get $codes $stage] [dict get $zero $stage] \
            [dict get $check $stage] [dict get $curve $stage]]
    }

    # held codes over temperature
    set trimmed {}
    foreach temperature $temperatures {
        run_at $temperature $codes
        set balance [arm_imbalance]
        foreach stage $stages {
            puts [format "imbalance_%s_%s_pct = %.4f" $stage [string map {- m} $temperature] [dict get $balance $stage]]
            lappend trimmed [dict get $balance $stage]
        }
    }

    foreach stage $stages {
        puts [format "sense_%s_zero_pct = %.4f" $stage [dict get $zero $stage]]
        puts [format "sense_%s_confirm_pct = %.4f" $stage [dict get $check $stage]]
        puts [format "code_%s = %d" $stage [dict get $codes $stage]]
    }
    puts [format "untrimmed_pct = %.4f" $untrimmed]
    puts [format "arm_imbalance_pct = %.4f" [trim::worst $trimmed]]
}

# Reading change against every code on a nominal part, for the known curve
# and the trim curve of runs/. Run by hand in the folder of a --samples 0 run,
# with "curve" as the argument (make trim-curve).
proc measure_curve {} {
    global stages temperatures
    foreach temperature $temperatures {
        run_at $temperature {drv 0 pa 0}
        set zero [sense_readings]
        set supply [value_of v(vcc)]
        foreach pin {drv_p drv_n pa_p pa_n} {
            puts [format "drop %s %s %.3f" $pin $temperature \
                [expr {1e3 * ($supply - [value_of v(sense_$pin)])}]]
        }
        for {set code -15} {$code <= 15} {incr code} {
            if {$code == 0} {
                continue
            }
            run_at $temperature [dict create drv $code pa $code]
            set reading [sense_readings]
            set arms [arm_imbalance]
            foreach stage $stages {
                puts [format "curve %s %s %d %.4f %.4f" $stage $temperature $code \
                    [expr {[dict get $zero $stage] - [dict get $reading $stage]}] \
                    [expr {-[dict get $arms $stage]}]]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

set folder $env(SIGNOFF_DIR)
set deck [file join $folder mismatch.sp]
write_deck $deck
set log [open [file join $folder session.log] w]

if {[catch {
    set session [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $session -buffering line
    ask "set num_threads=1"
    ask "save v(vcc) v(sense_drv_p) v(sense_drv_n) v(sense_pa_p) v(sense_pa_n) l.xdut.xmatch_mid.xlfeedp.lcoil#branch l.xdut.xmatch_mid.xlfeedn.lcoil#branch l.xdut.xmatch_out.xlfeedp.lcoil#branch l.xdut.xmatch_out.xlfeedn.lcoil#branch"

    if {[lindex $argv 0] eq "curve"} {
        measure_curve
    } else {
        search
    }

    # drain the session so ngspice never writes into a closed pipe
    puts $session quit
    while {[gets $session line] >= 0} {
        puts $log $line
    }
    close $session
} message]} {
    puts stderr "error: $message"
    close $log
    exit 1
}
close $log

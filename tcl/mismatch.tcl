# ------------------------------------------------------------------------------
# mismatch.tcl    Trim search and arm balance of one sample
# ------------------------------------------------------------------------------
# Command bench. One ngspice session in pipe mode keeps the sample's mismatch
# draw through every alterparam and reset, so the search and the balance runs
# see the same part.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] trim.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

set stages {drv pa}
set retries 0

# Test condition of the trim: temperature, rail and logic supply
set trim_point {27 2.5 1.2}

# The code is held over the temperature range at the typical corner, and at
# the corner's own temperature and supplies elsewhere
proc hold_conditions {} {
    global env
    if {$env(SIGNOFF_CORNER) eq "tt"} {
        set holds {}
        foreach temperature {-40 27 125} {
            lappend holds [list $temperature $env(SIGNOFF_VDD) $env(SIGNOFF_VDDL)]
        }
        return $holds
    }
    return [list [list $env(SIGNOFF_TEMP) $env(SIGNOFF_VDD) $env(SIGNOFF_VDDL)]]
}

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
* and a junction gmin of 100 pS, a hundred times the default, because
* operating points failed without them (gmin, source stepping and the
* transient op all stopped, in Qfeedc at 27 and 125 C, and at 27 C and 2.5 V
* on some ff samples). With reltol at 1e-4 a node near vcc converges within
* 240 uV anyway, and 100 pS draws 0.1 nA at 1 V against microamps of base
* current.
.option abstol=1e-10 vntol=1e-4 gmin=1e-10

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

# Operating point, woken and without RF, at a temperature, rail and logic
# supply with the given signed codes
proc run_at {condition codes} {
    lassign $condition temperature supply logic
    foreach stage {drv pa} {
        foreach bit [trim::bits [dict get $codes $stage]] index {0 1 2 3 4} {
            ask "alterparam trim_${stage}$index=$bit"
        }
    }
    ask "alterparam vdd=$supply"
    ask "alterparam vddl=$logic"
    ask reset
    ask "option temp=$temperature"
    operating_point
}

# Some ff samples stop in the operating point at 27 C and 2.5 V with one gmin
# and converge with another, so a failed point is tried again at the next
# gmin of the list. Where several converge they agree within 10 uV at the
# sense pins.
proc operating_point {} {
    global retries
    foreach gmin {1e-10 1e-11 1e-9 1e-12} {
        ask "option gmin=$gmin"
        if {![catch {ask op} message]} {
            return
        }
        if {![string match "*could not be simulated*" $message] && ![string match "*timestep too small*" $message]} {
            error $message
        }
        incr retries
    }
    error $message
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
    global stages trim_point retries

    # both stages halved in step, one reading each a run; code zero comes first
    set brackets {}
    set readings {}
    foreach stage $stages {
        dict set brackets $stage [trim::start]
        dict set readings $stage {}
    }
    set runs 0
    while {![trim::closed [dict get $brackets [lindex $stages 0]]]} {
        set codes {}
        foreach stage $stages {
            dict set codes $stage [trim::probe [dict get $brackets $stage]]
        }
        run_at $trim_point $codes
        set reading [sense_readings]
        if {[incr runs] == 1} {
            set zero $reading
            set untrimmed [trim::worst [dict values [arm_imbalance]]]
        }
        foreach stage $stages {
            set code [dict get $codes $stage]
            dict set readings $stage $code [dict get $reading $stage]
            dict set brackets $stage [trim::narrow [dict get $brackets $stage] $code [dict get $reading $stage]]
        }
    }
    set codes {}
    foreach stage $stages {
        dict set codes $stage [trim::choose [dict get $brackets $stage] [dict get $readings $stage]]
    }

    # stored codes at the test condition
    run_at $trim_point $codes
    set final [sense_readings]
    set at_trim [dict values [arm_imbalance]]

    # held codes
    set trimmed {}
    foreach hold [hold_conditions] {
        run_at $hold $codes
        set balance [arm_imbalance]
        set temperature [string map {- m} [lindex $hold 0]]
        foreach stage $stages {
            puts [format "imbalance_%s_%s_pct = %.4f" $stage $temperature [dict get $balance $stage]]
            lappend trimmed [dict get $balance $stage]
        }
    }

    foreach stage $stages {
        puts [format "sense_%s_zero_pct = %.4f" $stage [dict get $zero $stage]]
        puts [format "sense_%s_final_pct = %.4f" $stage [dict get $final $stage]]
        puts [format "code_%s = %d" $stage [dict get $codes $stage]]
    }
    puts [format "untrimmed_pct = %.4f" $untrimmed]
    puts [format "op_retries = %d" $retries]
    puts [format "trim_imbalance_pct = %.4f" [trim::worst $at_trim]]
    puts [format "arm_imbalance_pct = %.4f" [trim::worst $trimmed]]
}

# Reading change against every code on a nominal part at 2.5 V, for the trim
# curves of runs/. Run in the folder of a --samples 0 run, with "curve" as the
# argument (make trim-curve).
proc measure_curve {} {
    global stages trim_point
    foreach temperature {-40 27 125} {
        set condition [lreplace $trim_point 0 0 $temperature]
        run_at $condition {drv 0 pa 0}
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
            run_at $condition [dict create drv $code pa $code]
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

# ------------------------------------------------------------------------------
# model.tcl    Model parameters from block runs, checked on the chain
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] model_fit.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

set rf_freq     79e9
set vcc_step    0.05
set block_hold  2.5e-9

# Wake-up run timing (s): enables, averaging windows and the rail step
set wake_times [dict create \
    bias 300.05e-9  cas 320.05e-9  leak {250e-9 300e-9} \
    quiet {500e-9 550e-9}  step 550e-9  stepped {700e-9 750e-9}  stop 750e-9]

# Block sweeps, as differential peak volts at pa_in that each stage would
# reach without compression: a small reference level, then 1.5 dB steps
# across the compression seen at every corner. The PA stage goes on into
# saturation, which sets the model's Psat.
set driver_targets [concat 0.02 [lmap k {-4 -3 -2 -1 0 1 2 3 4 5} {expr {0.3 * pow(10.0, 1.5 * $k / 20.0)}}]]
set pa_compression [concat 0.02 [lmap k {-4 -3 -2 -1 0 1 2 3 4 5} {expr {0.17 * pow(10.0, 1.5 * $k / 20.0)}}]]
set pa_targets     [concat $pa_compression [lmap k {7 9} {expr {0.17 * pow(10.0, 1.5 * $k / 20.0)}}]]


# ------------------------------------------------------------------------------
# Macro partition
# ------------------------------------------------------------------------------
# Every element of the ondavo subcircuit is either in a stage or on the bias
# side, which the block runs replace by the voltages of the wake-up run. An
# element in no list fails the bench, so a change to ondavo.spice cannot drop
# out of the stages unseen.

set driver_elements {xmatch_in xdriver xmatch_mid xw_drv_in_p xw_drv_in_n
    xw_drv_out_p xw_drv_out_n lstrap_drv lvia_drv lemit_drv_p lemit_drv_n
    lvia_emit_drv}
set pa_elements {xpa xmatch_out xw_pa_in_p xw_pa_in_n xw_pa_out_p xw_pa_out_n
    lstrap_pa lriser_pa_p lriser_pa_n lvia_pa lvia_lower_pa lemit_pa_p lemit_pa_n
    lvia_emit_pa}
set bias_elements {xls_bias xls_cas xbias xclamp xtrim xw_vb_drv_p xw_vb_drv_n
    xw_vb_pa_p xw_vb_pa_n xw_vcas_drv xw_vcas_pa xw_vhelp_pa xw_pd xw_pdcas
    xw_en_bias xw_en_cas xw_iref xw_follow_pa_p xw_follow_pa_n}

set driver_ports {rfin_p rfin_n pa_in_p pa_in_n vb_drv_p vb_drv_n vcas_drv pd pdcas vcc gnd}
set pa_ports     {pa_in_p pa_in_n rfout_p rfout_n vb_pa_p vb_pa_n follow_pa_p follow_pa_n vcas_pa vhelp_pa pd pdcas vcc gnd}
set bias_lines   {vb_drv_p vb_drv_n vb_pa_p vb_pa_n vcas_drv vcas_pa vhelp_pa follow_pa_p follow_pa_n pd pdcas}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Element lines of the ondavo subcircuit, continuations joined, by name
proc macro_elements {} {
    global root
    set elements [dict create]
    set inside 0
    set current {}
    foreach line [split [measure::read_text [file join $root spice ondavo.spice]] \n] {
        set trimmed [string trim $line]
        if {[regexp -nocase {^\.subckt\s+ondavo\s} $trimmed]} {
            set inside 1
            continue
        }
        if {!$inside || $trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[string index $trimmed 0] eq "+"} {
            if {$current eq ""} {
                continue
            }
            dict append elements $current " [string range $trimmed 1 end]"
            continue
        }
        if {[regexp -nocase {^\.ends} $trimmed]} {
            break
        }
        set current [string tolower [lindex $trimmed 0]]
        dict set elements $current $trimmed
    }
    if {!$inside || [dict size $elements] == 0} {
        error "no ondavo subcircuit in spice/ondavo.spice"
    }
    return $elements
}

proc stage_subckts {} {
    global driver_elements pa_elements bias_elements driver_ports pa_ports
    set elements [macro_elements]
    foreach name [dict keys $elements] {
        set groups [expr {($name in $driver_elements) + ($name in $pa_elements) + ($name in $bias_elements)}]
        if {$groups != 1} {
            error "element $name of ondavo is in $groups groups of the partition"
        }
    }
    foreach name [concat $driver_elements $pa_elements $bias_elements] {
        if {![dict exists $elements $name]} {
            error "element $name of the partition is not in ondavo"
        }
    }
    set text {}
    foreach {cell names ports} [list model_drv $driver_elements $driver_ports model_pa $pa_elements $pa_ports] {
        lappend text ".subckt $cell $ports"
        foreach name $names {
            lappend text [dict get $elements $name]
        }
        lappend text ".ends $cell"
    }
    return [join $text \n]
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc preamble {title} {
    global root env
    return "$title
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/spice/ondavo.spice
[measure::host_models $root]
[stage_subckts]
.option method=gear
"
}

# Bias sources of one set of line voltages, on nodes PREFIX_line, but for the
# lines in FREE
proc bias_sources {prefix voltages {free {}}} {
    global bias_lines
    set text {}
    foreach line $bias_lines {
        if {$line in $free} {
            continue
        }
        lappend text [format "v%s_%-12s %s_%-12s 0  %.6f" $prefix $line $prefix $line [dict get $voltages $line]]
    }
    return [join $text \n]
}

# The PA's reference lines fed as in the macro: each follow node from the
# current that the bias's PMOS source gives it at rest, and each arm line
# loaded by the bias's filter capacitor, so that the line sags under the
# rectified base current as it does in the macro. A held arm line reads
# OP1dB about 0.5 dB high at tt.
proc pa_feed {prefix feed} {
    set text {}
    foreach side {p n} {
        lappend text [format "i%s_follow_pa_%s 0 %s_follow_pa_%s %.6e" $prefix $side $prefix $side [dict get $feed current_$side]]
        lappend text "x${prefix}_cfilt_pa_$side ${prefix}_vb_pa_$side 0 cap_cmim [dict get $feed filter]"
    }
    return [join $text \n]
}

# Size of the bias's filter capacitor on the PA arm lines, from the netlist
proc filter_size {} {
    global env
    set netlist [measure::read_text $env(SIGNOFF_NETLIST)]
    if {![regexp -nocase -line {^\s*xcfilt_pa_p\s+\S+\s+\S+\s+cap_cmim\s+(w=\S+\s+l=\S+)} $netlist -> size]} {
        error "no Cfilt_pa_p cap_cmim in $env(SIGNOFF_NETLIST)"
    }
    return $size
}

# Current of each PA follow line at rest: the operating point of one PA
# stage on the held lines of the wake-up run
proc feed_run {wake} {
    set deck [preamble "Ondavo PA reference feed currents at rest"]
    append deck "
[bias_sources q [dict get $wake bias_q]]
[supply sup vcc {vdd}]
[pa_instance xpa "mid_p mid_n" "out_p out_n" q vcc]
rmid_p  mid_p  0  1meg
rmid_n  mid_n  0  1meg
rout_p  out_p  0  50
rout_n  out_n  0  50
.control
set num_threads=1
op
let feed_p = -i(vq_follow_pa_p)
let feed_n = -i(vq_follow_pa_n)
echo feed_p = \$&feed_p
echo feed_n = \$&feed_n
.endc
.end
"
    set log [run_deck feed $deck]
    set feed [dict create filter [filter_size]]
    foreach side {p n} {
        set current [model::reading $log feed_$side]
        if {$current <= 0} {
            error "PA follow line $side draws $current A at rest"
        }
        dict set feed current_$side $current
    }
    return $feed
}

# Levels of the power bench: available power (dBm) and end time (s) of each,
# from the deck's own envelope parameters and level ends
proc power_levels {} {
    global root
    set deck [measure::read_text [file join $root benches power.sp]]
    set levels {}
    foreach {- index power} [regexp -all -inline -line {^\.param\s+venv(\d+)\s*=\s*\{sqrt\(0\.8\*exp\(0\.230258509\*\(([-0-9.]+)\)\)\)\}\s*$} $deck] {
        if {$index != [llength $levels]} {
            error "benches/power.sp: venv$index out of order"
        }
        lappend levels $power
    }
    if {![regexp -line {^compose\s+level_end\s+values\s+(.+)$} $deck -> ends]} {
        error "benches/power.sp has no level_end vector"
    }
    set ends [lmap end [string trim $ends] {model::finite $end "level end"}]
    if {[llength $levels] < 3 || [llength $levels] != [llength $ends]} {
        error "benches/power.sp: [llength $levels] levels and [llength $ends] level ends"
    }
    measure::check_ascending $levels "power bench levels"
    measure::check_ascending $ends "power bench level ends"
    return [list $levels $ends]
}

# Driver stage instance on the bias set PREFIX
proc driver_instance {name in mid prefix vcc} {
    return "$name $in $mid ${prefix}_vb_drv_p ${prefix}_vb_drv_n ${prefix}_vcas_drv ${prefix}_pd ${prefix}_pdcas $vcc 0 model_drv"
}

proc pa_instance {name mid out prefix vcc} {
    return "$name $mid $out ${prefix}_vb_pa_p ${prefix}_vb_pa_n ${prefix}_follow_pa_p ${prefix}_follow_pa_n ${prefix}_vcas_pa ${prefix}_vhelp_pa ${prefix}_pd ${prefix}_pdcas $vcc 0 model_pa"
}

proc supply {name node voltage} {
    return "v$name ${name}_host 0 $voltage\nr$name ${name}_host $node 0.1"
}

# Differential impedance R + jX at the carrier between two nodes, as series
# R and L or C split over the two sides
proc series_impedance {name from_p from_n to_p to_n impedance} {
    global rf_freq
    lassign $impedance resistance reactance
    set omega [expr {2.0 * 3.14159265358979 * $rf_freq}]
    set half [expr {$resistance / 2.0}]
    if {$half < 1e-3} {
        set half 1e-3
    }
    set text {}
    foreach side {p n} from [list $from_p $from_n] to [list $to_p $to_n] {
        lappend text "r${name}_$side $from ${name}_$side $half"
        if {$reactance >= 0} {
            lappend text "l${name}_$side ${name}_$side $to [expr {$reactance / 2.0 / $omega}]"
        } else {
            lappend text "c${name}_$side ${name}_$side $to [expr {-2.0 / ($omega * $reactance)}]"
        }
    }
    return [join $text \n]
}

# Envelope of stepped levels, each held to its end time in ENDS, with 50 ps
# edges
proc envelope {levels ends} {
    set points [list 0 0 0.05n [lindex $levels 0]]
    foreach level $levels next [concat [lrange $levels 1 end] [list {}]] end $ends {
        lappend points [format %.6gn [expr {1e9 * $end}]] $level
        if {$next ne ""} {
            lappend points [format %.6gn [expr {1e9 * $end + 0.05}]] $next
        }
    }
    return "venv env 0 pwl([join $points { }])"
}

# End times of COUNT levels each held HOLD
proc even_ends {count hold} {
    set ends {}
    for {set level 1} {$level <= $count} {incr level} {
        lappend ends [expr {$level * $hold}]
    }
    return $ends
}

# Control block of a stepped sweep with its levels ending at ENDS. Each
# signal {name plus minus} is a differential voltage whose amplitude at the
# carrier is taken over the last 80 periods of each level, and each supply's
# current is averaged there.
proc sweep_control {ends signals supplies} {
    global rf_freq
    set count [llength $ends]
    set text [list .control "set num_threads=1" "save v(env)"]
    foreach signal $signals {
        lassign $signal name plus minus
        lappend text "save v($plus) v($minus)"
    }
    foreach name $supplies {
        lappend text "save i(v$name)"
    }
    lappend text "tran 0.3p [lindex $ends end] 0 0.3p"
    lappend text "compose level_end values [join $ends { }]"
    lappend text "let carrier = 2*pi*$rf_freq"
    lappend text "let window = 80/$rf_freq"
    lappend text "let env_v = vector($count)"
    foreach signal $signals {
        lassign $signal name plus minus
        lappend text "let ${name}_cos = (v($plus) - v($minus))*cos(carrier*time)"
        lappend text "let ${name}_sin = (v($plus) - v($minus))*sin(carrier*time)"
        lappend text "let amp_${name}_v = vector($count)"
    }
    foreach name $supplies {
        lappend text "let i_${name} = -i(v$name)"
        lappend text "let idc_${name}_v = vector($count)"
    }
    lappend text "let level = 0"
    lappend text "while level < $count"
    lappend text "  let tstop = level_end\[\$&level\]"
    lappend text "  let tstart = tstop - window"
    lappend text "  meas tran envelope avg v(env) from=\$&tstart to=\$&tstop"
    lappend text "  let env_v\[\$&level\] = envelope"
    foreach signal $signals {
        set name [lindex $signal 0]
        lappend text "  meas tran acos integ ${name}_cos from=\$&tstart to=\$&tstop"
        lappend text "  meas tran asin integ ${name}_sin from=\$&tstart to=\$&tstop"
        lappend text "  let amp_${name}_v\[\$&level\] = 2*sqrt(acos^2 + asin^2)/window"
    }
    foreach name $supplies {
        lappend text "  meas tran idc avg i_${name} from=\$&tstart to=\$&tstop"
        lappend text "  let idc_${name}_v\[\$&level\] = idc"
    }
    lappend text "  let level = level + 1"
    lappend text "end"
    lappend text "set sweep = \$curplot"
    lappend text "setplot new"
    set columns {}
    lappend text "let env = {\$sweep}.env_v"
    foreach signal $signals {
        set name [lindex $signal 0]
        lappend text "let amp_$name = {\$sweep}.amp_${name}_v"
        lappend columns amp_$name
    }
    foreach name $supplies {
        lappend text "let idc_$name = {\$sweep}.idc_${name}_v"
        lappend columns idc_$name
    }
    lappend text "setscale env"
    lappend text "set wr_singlescale"
    lappend text "set wr_vecnames"
    lappend text "wrdata sweep.dat [join $columns { }]"
    lappend text ".endc"
    lappend text ".end"
    return [join $text \n]
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

set cpu_seconds 0.0

# Runs one deck in SIGNOFF_DIR. Any error, failed measure or stalled step
# fails the bench.
proc run_deck {name text} {
    global cpu_seconds
    write_file $name.sp $text
    set status [catch {exec bash -c "ngspice -b $name.sp > $name.log 2>&1; code=\$?; times; exit \$code"} output]
    if {[regexp {\n\s*(\d+)m([\d.]+)s\s+(\d+)m([\d.]+)s\s*$} "\n$output" -> um us sm ss]} {
        set cpu_seconds [expr {$cpu_seconds + 60 * $um + $us + 60 * $sm + $ss}]
    }
    puts stderr [format "%s: %.1f CPU seconds in all" $name $cpu_seconds]
    set log [measure::read_text $name.log]
    if {$status} {
        error "ngspice failed on $name.sp (see $name.log)"
    }
    if {[regexp -nocase -line {^(.*error.*|.*timestep too small.*|.*no such vector.*|.*measure.*fail.*|.*doAnalyses.*)$} $log problem]} {
        error "ngspice on $name.sp: [string trim $problem]"
    }
    return $log
}

# CPU time of this Tcl process, zero where /proc is not there to read
proc own_cpu_seconds {} {
    if {[catch {
        set stat [measure::read_text /proc/self/stat]
        set fields [split [string range $stat [string last ")" $stat] end]]
        set ticks [expr {[lindex $fields 12] + [lindex $fields 13]}]
    }]} {
        return 0.0
    }
    return [expr {$ticks / 100.0}]
}

proc sweep_table {name} {
    set table [measure::read_table [file join [pwd] sweep.dat]]
    file rename -force sweep.dat $name.dat
    return $table
}

# ------------------------------------------------------------------------------
# Wake-up, quiescent state and rail step
# ------------------------------------------------------------------------------

proc wake_run {} {
    global wake_times bias_lines vcc_step env
    set step [dict get $wake_times step]
    set deck [preamble "Ondavo wake-up, quiescent state and rail step for the model"]

    # The enables reach the macro through kit buffers, as in every bench, and
    # the bench's cell list holds no standard cell, so the kit's file is read
    append deck "
.include $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsupply   host_vcc   0        pwl(0 0 20n {vdd} [expr {1e9 * $step}]n {vdd} [expr {1e9 * $step + 1}]n {vdd+$vcc_step})
rsupply   host_vcc   vcc      0.1
vsense    vcc        dut_vcc  0
vlogic    vddl       0        {vddl}
xiref     iref  vcc  0  host_iref
xsource   rfin_p  rfin_n  env  0  host_rfsource
venv      env     0       0
xload     rfout_p rfout_n 0       host_load
ven_bias  en_bias_src  0  pwl(0 0 [expr {1e9 * [dict get $wake_times bias] - 0.05}]n 0 [expr {1e9 * [dict get $wake_times bias] + 0.05}]n {vddl})
ven_cas   en_cas_src   0  pwl(0 0 [expr {1e9 * [dict get $wake_times cas] - 0.05}]n 0 [expr {1e9 * [dict get $wake_times cas] + 0.05}]n {vddl})
xen_bias  en_bias  en_bias_src  vddl  0  host_drive
xen_cas   en_cas   en_cas_src   vddl  0  host_drive

xdut rfin_p rfin_n rfout_p rfout_n iref en_bias en_cas
+ 0 0 0 0 0 0 0 0 0 0 sense_drv_p sense_drv_n sense_pa_p sense_pa_n dut_vcc vddl 0 ondavo
"
    set control [list .control "set num_threads=1" "save i(vsense) v(vcc)"]
    foreach line $bias_lines {
        lappend control "save v(xdut.$line)"
    }
    foreach cell {xmatch_out xmatch_mid} {
        foreach side {p n} {
            lappend control "save l.xdut.$cell.xlfeed$side.lcoil#branch"
        }
    }
    # The run starts from rest with the rail at 0 V, so it needs no operating
    # point, which fails at Qfeedc at some slow and hot crossings
    lappend control "tran 0.1n [dict get $wake_times stop] 0 0.1n uic"
    lappend control "let ipa = l.xdut.xmatch_out.xlfeedp.lcoil#branch + l.xdut.xmatch_out.xlfeedn.lcoil#branch"
    lappend control "let idrv = l.xdut.xmatch_mid.xlfeedp.lcoil#branch + l.xdut.xmatch_mid.xlfeedn.lcoil#branch"
    lappend control "let ivcc = i(vsense)"
    lappend control "let vbpa = v(xdut.vb_pa_p)"
    foreach {tag window} [list q [dict get $wake_times quiet] s [dict get $wake_times stepped]] {
        lassign $window from to
        foreach line $bias_lines {
            lappend control "meas tran ${line}_$tag avg v(xdut.$line) from=$from to=$to"
            lappend control "echo ${line}_$tag = \$&${line}_$tag"
        }
        foreach name {ipa idrv ivcc vcc} {
            set vector [expr {$name eq "vcc" ? "v(vcc)" : $name}]
            lappend control "meas tran ${name}_$tag avg $vector from=$from to=$to"
            lappend control "echo ${name}_$tag = \$&${name}_$tag"
        }
    }
    lassign [dict get $wake_times leak] from to
    lappend control "meas tran ileak avg ivcc from=$from to=$to"
    lappend control "echo ileak = \$&ileak"
    lappend control "set wr_singlescale" "set wr_vecnames" "wrdata wake.dat ipa vbpa" ".endc" ".end"
    set log [run_deck wake "$deck\n[join $control \n]"]

    set result [dict create]
    foreach tag {q s} {
        set voltages [dict create]
        foreach line $bias_lines {
            dict set voltages $line [model::reading $log ${line}_$tag]
        }
        dict set result bias_$tag $voltages
        foreach name {ipa idrv ivcc vcc} {
            dict set result ${name}_$tag [model::reading $log ${name}_$tag]
        }
    }
    dict set result ileak [model::reading $log ileak]
    foreach name {ipa_q idrv_q ivcc_q} {
        if {[dict get $result $name] <= 0} {
            error "quiescent $name is [dict get $result $name] A, so the macro did not wake"
        }
    }
    dict set result wake [measure::read_table [file join [pwd] wake.dat]]
    return $result
}

# ------------------------------------------------------------------------------
# Small signal
# ------------------------------------------------------------------------------
# Chain at the quiescent bias and at the stepped rail with its own bias, the
# PA stage's input impedance, and the driver stage's output impedance with
# its input on the 100 ohm source.

proc small_signal_run {wake} {
    global vcc_step
    set deck [preamble "Ondavo stage gains and impedances for the model"]
    append deck "
[bias_sources q [dict get $wake bias_q]]
[bias_sources s [dict get $wake bias_s]]
"
    foreach tag {q s} rail [list "{vdd}" "{vdd+$vcc_step}"] {
        append deck "
[supply sup_$tag vcc_$tag $rail]
vin_${tag}_p  src_${tag}_p  0  dc 0 ac 0.5
vin_${tag}_n  src_${tag}_n  0  dc 0 ac 0.5 180
rin_${tag}_p  src_${tag}_p  in_${tag}_p  50
rin_${tag}_n  src_${tag}_n  in_${tag}_n  50
[driver_instance xdrv_$tag "in_${tag}_p in_${tag}_n" "mid_${tag}_p mid_${tag}_n" $tag vcc_$tag]
[pa_instance xpa_$tag "mid_${tag}_p mid_${tag}_n" "out_${tag}_p out_${tag}_n" $tag vcc_$tag]
rout_${tag}_p  out_${tag}_p  0  50
rout_${tag}_n  out_${tag}_n  0  50
"
    }
    append deck "
[supply sup_zin vcc_zin {vdd}]
[pa_instance xpa_zin "zin_p zin_n" "zin_out_p zin_out_n" q vcc_zin]
rzin_out_p  zin_out_p  0  50
rzin_out_n  zin_out_n  0  50
izin_p  0  zin_p  dc 0 ac 1m
izin_n  zin_n  0  dc 0 ac 1m

[supply sup_zout vcc_zout {vdd}]
rzout_in_p  zout_in_p  0  50
rzout_in_n  zout_in_n  0  50
[driver_instance xdrv_zout "zout_in_p zout_in_n" "zout_p zout_n" q vcc_zout]
rzout_dc_p  zout_p  0  1meg
rzout_dc_n  zout_n  0  1meg
izout_p  0  zout_p  dc 0 ac 1m
izout_n  zout_n  0  dc 0 ac 1m
"
    set control [list .control "set num_threads=1" "ac lin 11 76e9 81e9"]
    foreach tag {q s} {
        lappend control "let g_drv_$tag = (v(mid_${tag}_p) - v(mid_${tag}_n))/0.5"
        lappend control "let g_pa_$tag = (v(out_${tag}_p) - v(out_${tag}_n))/(v(mid_${tag}_p) - v(mid_${tag}_n))"
    }
    lappend control "let zin = (v(zin_p) - v(zin_n))/1m"
    lappend control "let zout = (v(zout_p) - v(zout_n))/1m"
    set columns {}
    foreach name {g_drv_q g_pa_q g_drv_s g_pa_s zin zout} {
        lappend control "let ${name}_re = real($name)" "let ${name}_im = imag($name)"
        lappend columns ${name}_re ${name}_im
    }
    lappend control "set wr_singlescale" "set wr_vecnames" "wrdata small.dat [join $columns { }]" ".endc" ".end"
    run_deck small "$deck\n[join $control \n]"

    set table [measure::read_table [file join [pwd] small.dat]]
    set frequency [measure::column $table frequency]
    if {[llength $frequency] != 11} {
        error "small-signal run gave [llength $frequency] points, not 11"
    }
    set result [dict create]
    foreach name {g_drv_q g_pa_q g_drv_s g_pa_s zin zout} {
        set points {}
        foreach index {0 6 10} {
            lappend points [list [lindex [measure::column $table ${name}_re] $index] \
                                 [lindex [measure::column $table ${name}_im] $index]]
        }
        dict set result $name $points
    }
    return $result
}

proc db_of {complex} {
    return [measure::db20 [measure::cabs $complex]]
}

proc degrees_of {complex} {
    return [expr {atan2([lindex $complex 1], [lindex $complex 0]) * 180.0 / 3.14159265358979}]
}

# ------------------------------------------------------------------------------
# Block sweeps
# ------------------------------------------------------------------------------

# One stepped sweep at the quiescent bias: the circuit between the envelope
# and the measures is the caller's. The PA's reference lines run live from
# their feed currents (pa_feed), and every other bias line is held.
proc sweep_deck {name title wake envelopes ends circuit signals} {
    set deck [preamble $title]
    append deck "
* compressed levels reject a third of their steps at the default step control
.option trtol=100
[bias_sources q [dict get $wake bias_q] {vb_pa_p vb_pa_n follow_pa_p follow_pa_n}]
[pa_feed q [dict get $wake feed]]
[supply sup vcc {vdd}]
[envelope $envelopes $ends]
$circuit
[sweep_control $ends $signals {sup}]
"
    run_deck $name $deck
    return [sweep_table $name]
}

proc driver_sweep {wake small} {
    global driver_targets block_hold
    set gain [measure::cabs [lindex [dict get $small g_drv_q] 1]]
    set envelopes [lmap target $driver_targets {expr {2.0 * $target / $gain}}]
    set zin [lindex [dict get $small zin] 1]
    set table [sweep_deck driver_sweep "Ondavo driver stage power sweep into the PA stage's input impedance" \
        $wake $envelopes [even_ends [llength $envelopes] $block_hold] "
xsource  rfin_p rfin_n env 0  host_rfsource freq=79e9
[driver_instance xdrv "rfin_p rfin_n" "mid_p mid_n" q vcc]
[series_impedance zl mid_p mid_n load_mid load_mid $zin]
rload_dc  load_mid  0  1meg" {{mid mid_p mid_n}}]
    set incident [lmap e [measure::column $table env] {expr {$e / 2.0}}]
    return [dict create input $incident output [measure::column $table amp_mid] \
        current [measure::column $table idc_sup]]
}

proc pa_sweep {wake small {targets {}}} {
    global pa_targets block_hold
    if {$targets eq ""} {
        set targets $pa_targets
    }
    set zin [lindex [dict get $small zin] 1]
    set zout [lindex [dict get $small zout] 1]
    set loop [list [expr {[lindex $zin 0] + [lindex $zout 0]}] [expr {[lindex $zin 1] + [lindex $zout 1]}]]
    set division [expr {[measure::cabs $zin] / [measure::cabs $loop]}]
    set envelopes [lmap target $targets {expr {$target / $division}}]
    set table [sweep_deck pa_sweep "Ondavo PA stage power sweep from the driver stage's output impedance" \
        $wake $envelopes [even_ends [llength $envelopes] $block_hold] "
bsrc_p  src_p  0  v = 0.5*v(env)*sin(2*pi*79e9*time)
bsrc_n  src_n  0  v = -0.5*v(env)*sin(2*pi*79e9*time)
[series_impedance zs src_p src_n blk_p blk_n $zout]
cblk_p  blk_p  mid_p  10p
cblk_n  blk_n  mid_n  10p
[pa_instance xpa "mid_p mid_n" "rfout_p rfout_n" q vcc]
xload  rfout_p rfout_n 0  host_load" {{mid mid_p mid_n} {out rfout_p rfout_n}}]
    return [dict create source [measure::column $table env] input [measure::column $table amp_mid] \
        output [measure::column $table amp_out] current [measure::column $table idc_sup]]
}

# The chain at the power bench's own levels and holds, so that its OP1dB is
# read as the op1db row reads it
proc chain_sweep {wake} {
    lassign [power_levels] levels ends
    set envelopes [lmap p $levels {expr {sqrt(0.8 * pow(10.0, $p / 10.0))}}]
    set table [sweep_deck chain_sweep "Ondavo chain power sweep on transistors, bias of the wake-up run" \
        $wake $envelopes $ends "
xsource  rfin_p rfin_n env 0  host_rfsource freq=79e9
[driver_instance xdrv "rfin_p rfin_n" "mid_p mid_n" q vcc]
[pa_instance xpa "mid_p mid_n" "rfout_p rfout_n" q vcc]
xload  rfout_p rfout_n 0  host_load" {{mid mid_p mid_n} {out rfout_p rfout_n}}]
    set pin [lmap e [measure::column $table env] {expr {10.0 * log10(1e3 * $e * $e / 800.0)}}]
    set pout [lmap a [measure::column $table amp_out] {expr {10.0 * log10(1e3 * $a * $a / 200.0)}}]
    return [dict create pin $pin pout $pout current [measure::column $table idc_sup] \
        incident [lmap e [measure::column $table env] {expr {$e / 2.0}}] \
        input [measure::column $table amp_mid] output [measure::column $table amp_out]]
}

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

proc write_params {path parameters} {
    global env
    write_file $path [model::params_text \
        "tcl/model.tcl, the model bench, from its block runs at corner $env(SIGNOFF_CORNER) ($env(SIGNOFF_PROCESS), $env(SIGNOFF_VDD) V, $env(SIGNOFF_TEMP) C)" \
        [corner_label] $parameters]
}

proc corner_label {} {
    global env
    set label $env(SIGNOFF_CORNER)
    if {[info exists env(SIGNOFF_TEMP)] && $env(SIGNOFF_CORNER) eq "slow" && $env(SIGNOFF_TEMP) == 125} {
        set label slow_hot
    }
    return $label
}

# Power sweep of the model, returns {pin pout ivcc} lists
proc model_sweep {folder freq_ghz} {
    global root cpu_seconds
    set start [clock milliseconds]
    exec iverilog -g2012 -I $folder -o [file join $folder model_sweep.vvp] \
        [file join $root model ondavo_model.sv] [file join $root benches model_sweep.sv]
    set output [exec vvp -n [file join $folder model_sweep.vvp] +freq_ghz=$freq_ghz]
    set cpu_seconds [expr {$cpu_seconds + 1e-3 * ([clock milliseconds] - $start)}]
    return [model::sweep_lines $output]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Output power of the model's fine sweep at each of LEVELS, which must lie on
# its steps
proc at_levels {pin pout levels} {
    set outputs {}
    foreach level $levels {
        set found ""
        foreach in $pin out $pout {
            if {abs($in - $level) < 1e-6} {
                set found $out
                break
            }
        }
        if {$found eq ""} {
            error "the model's sweep has no step at $level dBm"
        }
        lappend outputs $found
    }
    return [list $levels $outputs]
}

proc main {} {
    global env wake_times vcc_step root cpu_seconds
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_PROCESS PDK_ROOT} {
        if {![info exists env($variable)]} {
            error "$variable is not set"
        }
    }
    cd $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)

    # wake-up and rail step
    set wake [wake_run]
    set wake_table [dict get $wake wake]
    set times [lmap t [measure::column $wake_table time] {expr {1e9 * $t}}]
    set bias_edge [expr {1e9 * [dict get $wake_times bias]}]
    set cas_edge [expr {1e9 * [dict get $wake_times cas]}]
    set vb_final [dict get $wake bias_q vb_pa_p]
    set tau_bias [model::tau_rise $times [measure::column $wake_table vbpa] $bias_edge $vb_final]

    set ipa_q [dict get $wake ipa_q]
    set edge_t {}
    set edge_y {}
    foreach t $times y [measure::column $wake_table ipa] {
        if {$t >= $bias_edge && $t <= $cas_edge + 80.0} {
            lappend edge_t [expr {$t - $bias_edge}]
            lappend edge_y [expr {$y / $ipa_q}]
        }
    }
    lassign [model::fit_wake $edge_t $edge_y [expr {$cas_edge - $bias_edge}] $tau_bias] \
        delay_cas tau_cas tau_heat heat_pct tau_kick kick_pct wake_rms

    set rail [expr {[dict get $wake vcc_s] - [dict get $wake vcc_q]}]
    set di_pa [expr {100.0 * ([dict get $wake ipa_s] / $ipa_q - 1.0) / $rail}]
    set di_drv [expr {100.0 * ([dict get $wake idrv_s] / [dict get $wake idrv_q] - 1.0) / $rail}]
    set i_bias [expr {[dict get $wake ivcc_q] - $ipa_q - [dict get $wake idrv_q]}]

    # small signal over the band
    set small [small_signal_run $wake]
    set gains {}
    foreach stage {drv pa} {
        foreach point [dict get $small g_${stage}_q] band {76 79 81} {
            dict set gains gain_${stage}_${band}_db [db_of $point]
            dict set gains phase_${stage}_${band}_deg [degrees_of $point]
        }
    }
    set chain_q [expr {[db_of [lindex [dict get $small g_drv_q] 1]] + [db_of [lindex [dict get $small g_pa_q] 1]]}]
    set chain_s [expr {[db_of [lindex [dict get $small g_drv_s] 1]] + [db_of [lindex [dict get $small g_pa_s] 1]]}]
    set dgain [expr {($chain_s - $chain_q) / $vcc_step}]

    # block sweeps and their laws
    dict set wake feed [feed_run $wake]
    # The PA's law and the interstage pull are fitted between the stage ports
    # of the chain run, where the PA is driven by the driver stage itself.
    # Driven alone from the driver's small-signal output impedance the PA
    # compressed 0.2 to 0.4 dB less at the same input, and the model read
    # OP1dB 0.5 dB high at tt.
    set driver [driver_sweep $wake $small]
    set pa [pa_sweep $wake $small]
    set chain [chain_sweep $wake]
    lassign [model::fit_rapp [dict get $driver input] [dict get $driver output]] gain_drv_block vsat_drv smooth_drv rms_drv
    lassign [model::fit_rapp [dict get $chain input] [dict get $chain output]] gain_pa_block vsat_pa smooth_pa rms_pa
    set rise_drv [model::fit_rise [dict get $driver output] [dict get $driver current] $vsat_drv]
    set rise_pa [model::fit_rise [dict get $pa output] [dict get $pa current] $vsat_pa]
    set driver_op1db [lindex [model::compression_db [dict get $driver input] [dict get $driver output]] 0]
    set pa_ip1db [lindex [model::compression_db [dict get $pa input] [dict get $pa output]] 1]

    # the pull that matters lies up to half again the PA's input 1 dB point
    set pull_limit [expr {1.5 * pow(10.0, $pa_ip1db / 20.0)}]
    set gain_drv [expr {pow(10.0, $gain_drv_block / 20.0)}]
    set unloaded [lmap x [dict get $chain incident] {model::rapp [expr {$gain_drv * $x}] $vsat_drv $smooth_drv}]
    set pull [model::fit_pull $unloaded [dict get $chain input] $pull_limit]

    set parameters [dict create vdd_v $vdd temp_c $env(SIGNOFF_TEMP)]
    set parameters [dict merge $parameters $gains]
    dict set parameters vsat_drv_v $vsat_drv
    dict set parameters smooth_drv $smooth_drv
    dict set parameters pull_pa_pct_per_v2 $pull
    dict set parameters pull_limit_v $pull_limit
    dict set parameters vsat_pa_v $vsat_pa
    dict set parameters smooth_pa $smooth_pa
    dict set parameters vmax_pa_v [measure::highest [dict get $pa output]]
    dict set parameters i_drv_ma [expr {1e3 * [dict get $wake idrv_q]}]
    dict set parameters i_pa_ma [expr {1e3 * $ipa_q}]
    dict set parameters i_bias_ma [expr {1e3 * $i_bias}]
    dict set parameters i_leak_ua [expr {1e6 * [dict get $wake ileak]}]
    dict set parameters rise_drv_pct $rise_drv
    dict set parameters rise_pa_pct $rise_pa
    dict set parameters di_drv_dvcc_pct_per_v $di_drv
    dict set parameters di_pa_dvcc_pct_per_v $di_pa
    dict set parameters dgain_dvcc_db_per_v $dgain
    dict set parameters tau_bias_ns $tau_bias
    dict set parameters delay_cas_ns $delay_cas
    dict set parameters tau_cas_ns $tau_cas
    dict set parameters tau_heat_ns $tau_heat
    dict set parameters heat_pa_pct $heat_pct
    dict set parameters tau_kick_ns $tau_kick
    dict set parameters kick_pa_pct $kick_pct
    write_params [file join $env(SIGNOFF_DIR) ondavo_params.svh] $parameters

    # model and chain compression, both read at the power bench's levels as
    # the op1db row reads them
    lassign [model_sweep $env(SIGNOFF_DIR) 79] model_pin model_pout model_ivcc
    lassign [at_levels $model_pin $model_pout [lindex [power_levels] 0]] model_levels model_level_pout
    set model_op1db [measure::op1db $model_levels $model_level_pout]
    set chain_op1db [measure::op1db [dict get $chain pin] [dict get $chain pout]]

    # figures
    measure::report op1db_error_db [expr {abs($model_op1db - $chain_op1db)}]
    measure::report model_op1db_dbm $model_op1db
    measure::report chain_op1db_dbm $chain_op1db
    measure::report driver_margin_db [expr {$driver_op1db - $pa_ip1db}]
    measure::report model_gain_db [expr {[lindex $model_pout 0] - [lindex $model_pin 0]}]
    measure::report chain_gain_db [expr {[lindex [dict get $chain pout] 0] - [lindex [dict get $chain pin] 0]}]
    measure::report model_psat_dbm [measure::highest $model_pout]
    measure::report model_pae_peak_pct [measure::pae_peak $model_pin $model_pout \
        [lmap i $model_ivcc {expr {1e3 * $vdd * $i}}]]
    measure::report gain_drv_block_db $gain_drv_block
    measure::report gain_pa_block_db $gain_pa_block
    measure::report rapp_drv_rms_db $rms_drv
    measure::report rapp_pa_rms_db $rms_pa
    measure::report wake_rms_pct [expr {100.0 * $wake_rms}]
    foreach {name value} $parameters {
        measure::report $name $value
    }
    measure::report cpu_minutes [expr {($cpu_seconds + [own_cpu_seconds]) / 60.0}]
}

# Staged compression alone: the two stage sweeps at the quiescent bias of the
# wake-up run, without the fits, the model and the chain sweep. The PA stage
# stops short of the two saturated levels, which only the model's Psat needs.
proc stages {} {
    global env cpu_seconds pa_compression
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR PDK_ROOT} {
        if {![info exists env($variable)]} {
            error "$variable is not set"
        }
    }
    cd $env(SIGNOFF_DIR)
    set wake [wake_run]
    set small [small_signal_run $wake]
    dict set wake feed [feed_run $wake]
    set driver [driver_sweep $wake $small]
    set pa [pa_sweep $wake $small $pa_compression]
    set driver_o1db [lindex [model::compression_db [dict get $driver input] [dict get $driver output]] 0]
    set pa_i1db [lindex [model::compression_db [dict get $pa input] [dict get $pa output]] 1]
    measure::report driver_margin_db [expr {$driver_o1db - $pa_i1db}]
    measure::report driver_o1db_dbv $driver_o1db
    measure::report pa_i1db_dbv $pa_i1db
    measure::report cpu_minutes [expr {($cpu_seconds + [own_cpu_seconds]) / 60.0}]
}

# ------------------------------------------------------------------------------
# Records of the model alone
# ------------------------------------------------------------------------------
# make model-band and make model-chirp run the committed parameter sets of
# model/params. A set that fails to build or run is recorded as failed.

set record_corners {tt slow fast slow_hot}

proc params_path {corner} {
    global root
    return [file join $root model params $corner ondavo_params.svh]
}

proc params_origin {corner} {
    set path [params_path $corner]
    set first [lindex [split [measure::read_text $path] \n] 0]
    if {![regexp {^// (Generated .*|Hand-filled .*)$} $first -> origin]} {
        error "$path does not say what wrote it"
    }
    return $origin
}

proc params_vdd {corner} {
    if {![regexp {localparam real\s+vdd_v\s+=\s*([^;]+);} [measure::read_text [params_path $corner]] -> vdd]} {
        error "[params_path $corner] has no vdd_v"
    }
    return [model::finite $vdd vdd_v]
}

proc compile_model {corner} {
    global root
    set folder [file join $root build model $corner]
    file mkdir $folder
    set binary [file join $folder model_sweep.vvp]
    exec iverilog -g2012 -I [file dirname [params_path $corner]] -o $binary \
        [file join $root model ondavo_model.sv] [file join $root benches model_sweep.sv]
    return $binary
}

proc record_header {target what} {
    global record_corners
    puts "# make $target: $what"
    puts "# Every figure comes from the real-number model model/ondavo_model.sv, not from transistors."
    foreach corner $record_corners {
        if {[catch {params_origin $corner} origin]} {
            set origin "missing: $origin"
        }
        puts "# $corner parameters: model/params/$corner/ondavo_params.svh, $origin"
    }
}

# Runs body for each parameter set with corner and binary set, and records a
# set that fails. Returns the count of failures.
proc each_corner {body} {
    global record_corners
    set failures 0
    foreach corner $record_corners {
        if {[catch {
            set binary [compile_model $corner]
            uplevel 1 [list set corner $corner]
            uplevel 1 [list set binary $binary]
            uplevel 1 $body
        } message]} {
            puts "$corner failed: [lindex [split $message \n] 0]"
            incr failures
        }
    }
    return $failures
}

proc band_record {} {
    record_header model-band "OP1dB, Psat, gain and peak PAE over 76 to 81 GHz in 1 GHz steps"
    puts [format "%-9s %8s %9s %10s %9s %13s" corner freq_ghz gain_db op1db_dbm psat_dbm pae_peak_pct]
    return [each_corner {
        set vdd [params_vdd $corner]
        foreach freq {76 77 78 79 80 81} {
            lassign [model::sweep_lines [exec vvp -n $binary +freq_ghz=$freq]] pin pout ivcc
            set pdc [lmap i $ivcc {expr {1e3 * $vdd * $i}}]
            puts [format "%-9s %8d %9.3f %10.3f %9.3f %13.2f" $corner $freq \
                [expr {[lindex $pout 0] - [lindex $pin 0]}] [measure::op1db $pin $pout] \
                [measure::highest $pout] [measure::pae_peak $pin $pout $pdc]]
        }
    }]
}

# Output power of one chirp, as {time pout ivcc} lists
proc chirp_run {binary pin ripple} {
    set time {}
    set pout {}
    set ivcc {}
    foreach line [split [exec vvp -n $binary +chirp +pin=$pin +ripple_v=$ripple] \n] {
        if {[regexp {^chirp (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> t freq vcc power current]} {
            lappend time [model::finite $t "chirp time"]
            lappend pout [model::finite $power "chirp output power"]
            lappend ivcc [model::finite $current "chirp rail current"]
        }
    }
    if {[llength $time] < 1000} {
        error "the chirp printed [llength $time] samples"
    }
    return [list $time $pout $ivcc]
}

proc chirp_record {} {
    record_header model-chirp "a 20 us chirp from 76 to 81 GHz with 50 mV peak, 1 MHz rail ripple"
    puts "# pout and gain over the chirp with ripple, their peak-to-peak ripple, the peak-to-peak of the"
    puts "# part that the rail adds (difference from the same chirp on a clean rail) and the rail"
    puts "# current's peak-to-peak ripple. Drive of -30 dBm (small signal) and -10 dBm (compressed)."
    puts [format "%-9s %7s %9s %9s %10s %10s %10s %11s %12s" corner pin_dbm pout_min pout_max pout_pp_db \
        gain_min gain_max rail_pp_db ivcc_pp_pct]
    return [each_corner {
        foreach pin {-30 -10} {
            lassign [chirp_run $binary $pin 0.05] time pout ivcc
            lassign [chirp_run $binary $pin 0.0] clean_time clean_pout
            set low [measure::lowest $pout]
            set high [measure::highest $pout]
            set difference [lmap a $pout b $clean_pout {expr {$a - $b}}]
            set rail [expr {[measure::highest $difference] - [measure::lowest $difference]}]
            set current_pp [expr {100.0 * ([measure::highest $ivcc] - [measure::lowest $ivcc]) / [measure::mean $ivcc]}]
            puts [format "%-9s %7d %9.3f %9.3f %10.3f %10.3f %10.3f %11.4f %12.3f" $corner $pin \
                $low $high [expr {$high - $low}] [expr {$low - $pin}] [expr {$high - $pin}] \
                $rail $current_pp]
        }
    }]
}

switch -- [lindex $argv 0] {
    band {
        exit [expr {[band_record] > 0}]
    }
    chirp {
        exit [expr {[chirp_record] > 0}]
    }
    stages {
        measure::guard {
            stages
        }
    }
    default {
        measure::guard {
            main
        }
    }
}

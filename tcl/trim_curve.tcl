# ------------------------------------------------------------------------------
# trim_curve.tcl    Trim curve table from a curve run of mismatch.tcl
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] measure.tcl]

# The "curve" and "drop" lines of tclsh tcl/mismatch.tcl curve
proc read_curve {path} {
    set curve [dict create]
    set drops [dict create]
    foreach line [split [measure::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            curve {
                lassign $words - stage temperature code reading arm
                foreach value [list $reading $arm] {
                    if {![string is double -strict $value]} {
                        error "curve line '$line' holds no number"
                    }
                }
                if {[dict exists $curve $stage $temperature $code]} {
                    error "code $code of $stage at $temperature C is read twice"
                }
                dict set curve $stage $temperature $code [list $reading $arm]
            }
            drop {
                lassign $words - pin temperature value
                dict set drops $pin $temperature $value
            }
        }
    }
    return [list $curve $drops]
}

measure::guard {
    if {[llength $argv] != 2} {
        error "usage: tclsh tcl/trim_curve.tcl CURVE_LOG TITLE"
    }
    lassign $argv path title
    lassign [read_curve $path] curve drops
    set temperatures {-40 27 125}
    set names [dict create drv Driver pa PA]

    puts "# $title"
    puts "# Written by tcl/trim_curve.tcl from the curve run; do not edit."
    puts "#"
    puts "# Reading change of the sense pins and true arm change (feed inductor"
    puts "# currents) in percent of the stage's mean arm current, nominal part."
    puts "# Positive codes lower the p arm. The step is the change from the next"
    puts "# smaller magnitude at 27 C."
    foreach stage {drv pa} {
        puts ""
        puts [format "%-7s %5s %10s %10s %10s %10s %10s" Stage Code "-40 C" "27 C" "125 C" "Arm 27 C" "Step 27 C"]
        set previous 0.0
        for {set code -15} {$code <= 15} {incr code} {
            if {$code == 0} {
                set previous 0.0
                continue
            }
            set row [list [dict get $names $stage] $code]
            foreach temperature $temperatures {
                if {![dict exists $curve $stage $temperature $code]} {
                    error "no reading of $stage code $code at $temperature C"
                }
                lappend row [lindex [dict get $curve $stage $temperature $code] 0]
            }
            set reading [lindex [dict get $curve $stage 27 $code] 0]
            lappend row [lindex [dict get $curve $stage 27 $code] 1]
            if {$code > 0} {
                set below [expr {$code == 1 ? 0.0 : [lindex [dict get $curve $stage 27 [expr {$code - 1}]] 0]}]
            } else {
                set below [expr {$code == -1 ? 0.0 : [lindex [dict get $curve $stage 27 [expr {$code + 1}]] 0]}]
            }
            lappend row [expr {abs($reading - $below)}]
            puts [format "%-7s %5d %10.3f %10.3f %10.3f %10.3f %10.3f" {*}$row]
        }
        set range [lindex [dict get $curve $stage 27 15] 0]
        set low [lindex [dict get $curve $stage 27 -15] 0]
        puts [format "%-7s range at 27 C %.2f%% (code 15) and %.2f%% (code -15), code 1 %.2f%%" \
            [dict get $names $stage] $range $low [lindex [dict get $curve $stage 27 1] 0]]
    }

    puts ""
    puts [format "%-12s %10s %10s %10s" "Sense drop" "-40 C (mV)" "27 C (mV)" "125 C (mV)"]
    foreach pin {drv_p drv_n pa_p pa_n} {
        set row [list sense_$pin]
        foreach temperature $temperatures {
            if {![dict exists $drops $pin $temperature]} {
                error "no sense drop of $pin at $temperature C"
            }
            lappend row [dict get $drops $pin $temperature]
        }
        puts [format "%-12s %10.1f %10.1f %10.1f" {*}$row]
    }
}

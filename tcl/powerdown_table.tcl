# ------------------------------------------------------------------------------
# powerdown_table.tcl    Enable-state table from a powerdown_states log
# ------------------------------------------------------------------------------
# Usage: tclsh tcl/powerdown_table.tcl RUN_LOG TITLE

lassign $argv log title
if {$log eq "" || ![file readable $log]} {
    puts stderr "error: no run log '$log'"
    exit 1
}
set handle [open $log r]
set text [read $handle]
close $handle

# Figures are vce_NAME_sXX, ib_NAME_ua_sXX and current_ua_sXX
set states {00 10 01 11}
set devices {}
foreach line [split $text \n] {
    if {![regexp {^(\w+)_s(\d\d)\s*=\s*(\S+)} $line -> name state value]} {
        continue
    }
    if {[regexp {^vce_(\w+)$} $name -> device]} {
        if {$device ni $devices} { lappend devices $device }
        set vce($device,$state) $value
    } elseif {[regexp {^ib_(\w+)_ua$} $name -> device]} {
        set ib($device,$state) $value
    } elseif {$name eq "current_ua"} {
        set total($state) $value
    }
}
if {[llength $devices] == 0 || [array size total] != 4} {
    puts stderr "error: $log holds no complete set of enable states"
    exit 1
}

puts $title
puts "State is en_bias en_cas. Vce in V, base current in uA, averaged over 1.3 to 1.5 us."
puts ""
set header [format "%-14s" HBT]
foreach state $states {
    append header [format " %10s %10s" "Vce $state" "Ib $state"]
}
puts $header
foreach device $devices {
    set row [format "%-14s" $device]
    foreach state $states {
        append row [format " %10.4f %10.3g" $vce($device,$state) $ib($device,$state)]
    }
    puts $row
}
puts ""
set row [format "%-14s" "total uA"]
foreach state $states {
    append row [format " %10s %10.4g" "" $total($state)]
}
puts $row

# ------------------------------------------------------------------------------
# spacing.tcl    Wide-line metal spacings of the drawn PA core, Magic batch script
# ------------------------------------------------------------------------------
# Rules M1.e, M1.f, Mn.e and Mn.f (n = 2 to 5): the space beside a wide line
# over a long run. The kit's KLayout deck, which signoff's drc runs, checks
# each as the separation of a metal from its own wide part, which reports
# nothing where both lines are wide, so Magic's full DRC style stands in for
# these rules alone. Its other findings on the kit's PCells are not read here.

set rules {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f}

drc off
gds readonly true
gds rescale false
gds read build/layout/pa.gds
load pa
select top cell
drc euclidean on
drc style drc(full)
drc on
drc check
drc catchup

set faults 0
set styles 0
foreach {why boxes} [drc listall why] {
    incr styles
    foreach rule $rules {
        if {[string first "($rule)" $why] >= 0} {
            puts "$rule: [llength $boxes]: $why"
            incr faults [llength $boxes]
        }
    }
}
puts "pa spacing: $faults faults of [join $rules {, }], $styles kinds of finding in all"
if {$styles == 0} {
    puts "pa spacing not read: the full DRC gave no finding at all"
} elseif {$faults == 0} {
    puts "pa spacing clean"
}
quit -noprompt

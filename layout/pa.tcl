# ------------------------------------------------------------------------------
# pa.tcl    Drawn PA cascode core, Magic batch script
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Devices of one arm
# ------------------------------------------------------------------------------
# Each row is one device of xschem/pa.sch (count of them in one arm, kit PCell
# and its parameters). The kit's KLayout PCells draw every device, because
# Magic's own npn generator gives GDS that the kit's DRC deck refuses.

set devices {
    Qce     2  npn13G2  {Nx=8}
    Qcb     2  npn13G2  {Nx=8}
    Rb      8  rppd     {w=0.5u l=12.29u}
    Rbase   9  rppd     {w=0.5u l=12.29u}
    Rfilt   1  rppd     {w=2u l=0.5u}
    Qref    1  npn13G2  {Nx=1}
    Qhelp   1  npn13G2  {Nx=1}
    Ccanc   1  cmim     {w=1.9u l=1.9u}
    Remit   1  rsil     {w=2u l=91.5u}
    Mclamp  1  nmosHV   {w=1u l=0.45u}
    Rcas    1  rsil     {w=4u l=9.2u}
    Mcas    1  nmosHV   {w=1u l=0.45u}
    Cdec    2  rfcmim   {w=14u l=14u wfeed=10u}
    Rdamp   2  rsil     {w=10u l=5.9u}
    Cdamp   2  rfcmim   {w=28u l=28u wfeed=5u}
    Rplate  2  rsil     {w=5u l=5.9u}
    Rbridge 2  rsil     {w=2.5u l=0.5u}
    Cneut   1  cmim     {w=2.78u l=2.78u}
    Cmiller 1  cmim     {w=3.6u l=3.6u}
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# In um. x runs from the centre line out through the n arm, y from the upper
# CE device's origin. The lower CE and CB devices are the mirror image of the
# upper pair about y = -pair_gap / 2, so the two CE emitter rails lie side by
# side. Pitches follow the PCell outlines. The inner mid riser (mid_x) keeps
# 0.275 um from the CE emitter rails, which are wider than 0.39 um, over the
# 0.24 um of rule M2.e.

set ce_x        3.7
set mid_x       {1.9 2.5}
set cb_y        9.0
set pair_gap    7.4
set riser_x     {18.3 20.3}
set strip_x     {21.3 24.3}
set ring_y      17.0
set clamp_x     26.0
set clamp_y     {pdcas 4.2 pd -10.0}
set tie_y       {pdcas 1.8 pd -12.6}
set gnd_y       -127.5
set ref_x       52.5
set help_x      60.5
set unit_x0     30.0
set unit_pitch  2.0
set unit_y      -27.0
set remit_y     {n -120.0 p -123.0}

set build build/layout
file mkdir $build

# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------
# One cell per row, run by KLayout one PCell after another.

set list [open $build/pcells.txt w]
foreach {name count pcell parameters} $devices {
    puts $list "[string tolower $name] $pcell [join $parameters]"
}
close $list
exec klayout -b -r layout/pcells.py -rd list_file=$build/pcells.txt \
    -rd gds_file=$build/pcells.gds >@ stdout 2>@ stderr

drc off
gds readonly true
gds rescale false
gds read $build/pcells.gds
load pa
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# The n arm is drawn right of the centre line and the p arm is its mirror
# image, so every x goes through side (1 or -1). Inside an arm the lower pair
# is drawn by the same code with flip set, which mirrors every y.

set side 1
set flip 0
set arm  n

proc span {x1 x2} {
    global side
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc fy {y} {
    global flip pair_gap
    return [expr {$flip ? -$pair_gap - $y : $y}]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [span $x1 $x2] left right
    set a [fy $y1]
    set b [fy $y2]
    box values $left [expr {min($a, $b)}] $right [expr {max($a, $b)}]
    paint $layer
}

# Vias from metal level low up to level high, each metal over the whole box.
# Magic fills a via box with cuts to 5 nm of its edge (0.5 um for TopVia2),
# so the cuts are kept inside the metals by an inset (0.06 um, 0.45 um for
# TopVia1 and 0.1 um for TopVia2).
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [dict get {1 0.06 2 0.06 3 0.06 4 0.06 5 0.45 6 0.1} $level]
        lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] left right
        rect via$level [expr {$left + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {$right - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# Orientations of the upper n pair and their mirror images
proc place {name x y {orient 0}} {
    global side flip
    if {$flip} {
        set orient [dict get {0 v h 180} $orient]
    }
    if {$side < 0} {
        set orient [dict get {0 h 270 90v v 180 h 0 180 v} $orient]
    }
    set px [expr {$side * $x}]
    set py [fy $y]
    box values $px $py $px $py
    getcell [string tolower $name] $orient child 0 0 parent $px $py
}

# A cell that is its own mirror image about its mid-height, turned by 270,
# keeps its orientation in the lower pair and moves by its height instead
proc place_turned {name x y height} {
    global flip
    set saved $flip
    set y0 [fy [expr {$flip ? $y + $height : $y}]]
    set flip 0
    place $name $x $y0 270
    set flip $saved
}

proc pin {net layer x y} {
    global side
    set px [expr {$side * $x}]
    set py [fy $y]
    box values [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
    label $net c $layer
}

proc count {name} {
    global devices
    foreach {row number pcell parameters} $devices {
        if {$row eq $name} {
            return $number
        }
    }
    error "no device row $name"
}

# One parameter of a device row, in um
proc size {name key} {
    global devices
    foreach {row number pcell parameters} $devices {
        if {$row eq $name && [regexp "(^| )$key=(\\S+)u" $parameters -> _ value]} {
            return $value
        }
    }
    error "no $key in device row $name"
}

# ------------------------------------------------------------------------------
# Cascode pairs
# ------------------------------------------------------------------------------
# One CE device with its CB device above, as one pair of an arm. Base,
# emitter and collector rails of the Nx=8 cell run along it.

proc draw_pair {} {
    global ce_x cb_y mid_x riser_x strip_x
    set x0 $ce_x
    set left [expr {$x0 - 0.925}]
    set right [expr {$x0 + 13.875}]
    lassign $riser_x riser riser_edge
    lassign $mid_x inner inner_edge
    place Qce $x0 0
    place Qcb $x0 $cb_y

    # mid, CE collector up to the CB emitter on four Metal2 risers, each with
    # two rows of Via1
    rect metal1 $inner 1.02 [expr {$x0 + 14.55}] 2.3
    stack 1 2 $inner 1.3 $inner_edge 2.3
    foreach dx {1.5 5.2 8.9 12.6} {
        set x [expr {$x0 + $dx}]
        stack 1 2 [expr {$x - 1.2}] 1.3 [expr {$x + 1.2}] 2.3
        rect metal2 [expr {$x - 1.2}] 1.3 [expr {$x + 1.2}] [expr {$cb_y + 0.3}]
    }

    # CE emitter rail up to the emitter sheet
    stack 2 3 $left -0.7 $right 0.7

    # out, CB collector rail up to a TopMetal1 bar. The Via1 rows stand
    # 2.2 um above the collector rail, because coupling between out and the
    # CB emitter rail lowers the stage's differential k. TopVia1 gets one
    # row of cuts.
    rect metal1 [expr {$x0 - 1.6}] [expr {$cb_y + 1.02}] [expr {$x0 + 14.55}] [expr {$cb_y + 3.99}]
    stack 1 2 $left [expr {$cb_y + 3.2}] $right [expr {$cb_y + 3.99}]
    stack 3 5 $left [expr {$cb_y + 3.2}] $right [expr {$cb_y + 4.3}]
    rect via2 [expr {$left + 0.06}] [expr {$cb_y + 3.26}] [expr {$right - 0.06}] [expr {$cb_y + 3.93}]
    rect via5 [expr {$left + 0.1}] [expr {$cb_y + 3.5}] [expr {$right - 0.1}] [expr {$cb_y + 4.2}]
    rect metal6 $left [expr {$cb_y + 3.0}] [lindex $strip_x 1] [expr {$cb_y + 6.3}]

    # cb, CB base rail out to the riser
    set base_y [expr {$cb_y - 1.26}]
    rect metal1 [expr {$x0 + 13.8}] $base_y $riser_edge [expr {$base_y + 0.24}]
    stack 1 3 [expr {$riser + 0.1}] [expr {$base_y - 0.25}] $riser_edge [expr {$base_y + 0.49}]
}

# Clamp device at clamp_x and the y of its row, the clamped node on its left
# contact and gnd on its right one. The gate rises to a Metal2 rail above the
# device, and the source falls to a gnd strip of its own with substrate ties.
proc draw_clamp {name gate} {
    global clamp_x clamp_y tie_y
    set x $clamp_x
    set y [dict get $clamp_y $gate]
    set tie [dict get $tie_y $gate]
    set rail [expr {$y + 2.6}]
    place $name $x $y
    rect poly [expr {$x + 0.34}] [expr {$y + 1.1}] [expr {$x + 0.79}] [expr {$y + 2.3}]
    rect poly [expr {$x + 0.2}] [expr {$y + 1.6}] [expr {$x + 0.93}] [expr {$y + 2.3}]
    rect pc [expr {$x + 0.2}] [expr {$y + 1.6}] [expr {$x + 0.93}] [expr {$y + 2.3}]
    rect metal1 [expr {$x + 0.2}] [expr {$y + 1.6}] [expr {$x + 0.93}] [expr {$rail + 0.7}]
    stack 1 2 [expr {$x + 0.2}] $rail [expr {$x + 0.93}] [expr {$rail + 0.7}]
    rect metal2 [expr {$x + 0.2}] $rail [expr {$x + 3.5}] [expr {$rail + 0.7}]
    pin $gate metal2 [expr {$x + 2.5}] [expr {$rail + 0.35}]
    rect metal1 [expr {$x + 0.9}] [expr {$tie + 1.5}] [expr {$x + 1.06}] [expr {$y + 1.0}]
    stack 1 3 [expr {$x - 0.7}] [expr {$y + 0.2}] [expr {$x + 0.23}] [expr {$y + 0.94}]

    rect psd [expr {$x - 1.3}] [expr {$tie + 0.65}] [expr {$x + 3.3}] [expr {$tie + 1.45}]
    rect psc [expr {$x - 1.1}] [expr {$tie + 0.75}] [expr {$x + 3.1}] [expr {$tie + 1.35}]
    rect metal1 [expr {$x - 1.5}] $tie [expr {$x + 3.5}] [expr {$tie + 1.5}]
    pin gnd metal1 [expr {$x + 2.5}] [expr {$tie + 0.3}]
}

# ------------------------------------------------------------------------------
# Arm
# ------------------------------------------------------------------------------
# Both CE emitters of an arm lie under one sheet, Metal3 to Metal5, which
# faces the other arm's sheet across the centre line and leaves the cell as
# the emitter pin, so the bus between the arms stays an estimate outside the
# cell. Magic joins every substrate tie into one net, so the ties, the clamp
# sources and the emitter resistors sit on gnd strips of their own, away from
# both sheets.

proc draw_arm {} {
    global arm flip ce_x cb_y pair_gap mid_x riser_x strip_x clamp_x clamp_y
    set x0 $ce_x
    set left [expr {$x0 - 0.925}]
    set right [expr {$x0 + 13.875}]
    set middle [expr {-$pair_gap / 2.0}]
    lassign $riser_x riser riser_edge
    lassign $strip_x strip strip_edge

    foreach flip {0 1} {
        draw_pair
        draw_group
    }
    set flip 0

    # emitter, one sheet over both CE emitter rails
    stack 3 5 $left [expr {-$pair_gap - 1.0}] $right 1.0
    pin emitter_$arm metal3 [expr {$x0 + 1.0}] $middle

    # mid of both pairs joined on the inner side. It carries only their
    # difference current.
    lassign $mid_x inner inner_edge
    rect metal2 $inner [expr {-$pair_gap - 2.3}] $inner_edge 2.3

    # in, CE bases joined between the devices and taken to R_B and the clamp
    set clamp_drain [expr {[dict get $clamp_y pd] + 0.2}]
    rect metal1 [expr {$x0 - 0.975}] [expr {1.02 - $pair_gap}] [expr {$x0 + 13.925}] -1.02
    rect metal1 [expr {$x0 + 13.925}] -4.07 48.74 -3.33
    stack 1 2 48.0 -4.07 48.74 -3.33
    stack 1 3 [expr {$clamp_x - 0.7}] -4.07 [expr {$clamp_x + 0.23}] -3.33
    rect metal3 [expr {$clamp_x - 0.7}] $clamp_drain [expr {$clamp_x + 0.23}] -3.33
    pin in_$arm metal1 [expr {$x0 + 12.0}] $middle

    # out, TopMetal1 strip joining both CB collector bars
    rect metal6 $strip [expr {-$pair_gap - $cb_y - 6.3}] $strip_edge [expr {$cb_y + 6.3}]
    pin out_$arm metal6 [expr {($strip + $strip_edge) / 2.0}] $middle

    # Clamps, in and the upper CB base to gnd. cb reaches its clamp on
    # Metal3 under the out strip.
    draw_clamp Mcas pdcas
    draw_clamp Mclamp pd
    set cas_drain [expr {[dict get $clamp_y pdcas] + 0.2}]
    rect metal3 $riser $cas_drain [expr {$clamp_x + 0.23}] [expr {$cas_drain + 0.74}]
    rect metal3 $riser $cas_drain $riser_edge [expr {$cb_y - 1.26}]

    # Cascode feed resistor, vcas to the upper CB base, beside the plate
    set cas_x 26.4
    set cas_y 15.5
    set cas_top [expr {$cas_y + [size Rcas l]}]
    set cas_edge [expr {$cas_x + [size Rcas w] - 0.02}]
    place Rcas $cas_x $cas_y
    rect metal1 [expr {$cas_x + 0.02}] 14.5 $cas_edge [expr {$cas_y - 0.07}]
    stack 1 2 [expr {$cas_x + 0.02}] 14.5 $cas_edge 15.2
    pin vcas metal2 [expr {$cas_x + 2.0}] 14.85
    rect metal1 [expr {$cas_x + 0.02}] [expr {$cas_top + 0.07}] $cas_edge 26.0
    stack 1 3 [expr {$cas_x + 0.02}] 25.0 $cas_edge 26.0
}

# ------------------------------------------------------------------------------
# CB base groups
# ------------------------------------------------------------------------------
# Each CB device has its own base network beyond it: one plate against the
# centre line with its feed outward, over the riser from the base rail, and
# its bottom plate inward, where it meets the other arm's across the centre
# line. The damping plate stands beyond it in the same way, fed through Rdamp
# beside the plate. The upper group's base is cb and the lower group's is
# cb_lower, each a pin of its own, so the riser between them is an estimate
# outside the cell. A plate mirrored about x has its origin at the plate's
# feed edge, and its ring reaches 5.63 um past the plate.

proc draw_group {} {
    global arm flip cb_y riser_x ring_y
    lassign $riser_x riser riser_edge
    set margin 5.63
    set inner [expr {0.37 + $margin}]
    set dec_x [expr {$inner + [size Cdec l]}]
    set dec_y [expr {$ring_y + $margin}]
    set dec_f0 [expr {$dec_y + ([size Cdec w] - [size Cdec wfeed]) / 2.0}]
    set dec_f1 [expr {$dec_f0 + [size Cdec wfeed]}]
    set damp_x [expr {$inner + [size Cdamp l]}]
    set damp_y [expr {$dec_y + [size Cdec w] + 2 * $margin + 0.74}]
    set damp_f0 [expr {$damp_y + ([size Cdamp w] - [size Cdamp wfeed]) / 2.0}]
    set damp_f1 [expr {$damp_f0 + [size Cdamp wfeed]}]
    set feed_edge [expr {$dec_x + 5.6}]
    set group [expr {$flip ? "cb_lower" : "cb"}]

    place Cdec $dec_x $dec_y h
    place Cdamp $damp_x $damp_y h

    # cb riser, base rail up past the out bar into the plate feed. TopMetal1
    # keeps 1.64 um from the out bar and from the plate's top plate.
    set base_y [expr {$cb_y - 1.26}]
    rect metal3 $riser [expr {$base_y - 0.25}] $riser_edge 16.0
    stack 3 4 $riser 15.6 $feed_edge 26.0
    stack 4 5 [expr {$dec_x + 1.0}] 15.6 $feed_edge 26.0
    rect metal6 [expr {$dec_x + 1.3}] 16.94 $feed_edge 26.0
    rect via5 [expr {$dec_x + 1.75}] 17.39 [expr {$feed_edge - 0.45}] 25.55
    pin ${group}_$arm metal3 [expr {($riser + $riser_edge) / 2.0}] 12.0

    # Damping branch, Rdamp beside the plate and its far end up to the
    # damping plate's feed on TopMetal2
    set damp_r [size Rdamp l]
    set r_x [expr {$feed_edge + 11.4}]
    set r_y 26.5
    set r_in [expr {$r_x - $damp_r - 0.07}]
    set r_out [expr {$r_x + 6.0}]
    set wire [expr {$damp_x + 0.5}]
    place_turned Rdamp $r_x $r_y [size Rdamp w]
    set r_top [expr {$r_y + [size Rdamp w]}]
    rect metal3 $riser 25.0 $r_in 26.0
    stack 1 3 [expr {$r_in - 0.63}] [expr {$r_y + 0.5}] $r_in [expr {$r_top - 0.5}]
    rect metal3 [expr {$r_in - 0.63}] 25.0 $r_in [expr {$r_top - 0.5}]
    rect metal1 [expr {$r_x + 0.07}] [expr {$r_y + 0.5}] $r_out [expr {$r_top - 0.5}]
    stack 1 7 [expr {$r_x + 1.0}] [expr {$r_y + 1.0}] $r_out [expr {$r_top - 1.0}]
    rect metal7 $wire [expr {$r_y + 1.0}] $r_out [expr {$damp_f0 + 5.0}]
    stack 6 7 $wire [expr {$damp_f0 + 0.2}] [expr {$damp_x + 5.1}] [expr {$damp_f0 + 5.0}]

    # Bottom plates out to the centre spine
    rect metal5 0 $dec_f0 5.4 $dec_f1
    rect metal5 0 $damp_f0 5.4 $damp_f1
}

# Plate return of one group on the centre line. The spine joins the bottom
# plates of both arms and rises to Rplate, whose head is a 10 by 5 um Metal5
# landing for the macro's via field and the group's plate_gnd pin. The
# fillers stand clear of the plates' own Metal5, so a plate whose own strap
# is missing stays open.
proc draw_plate_return {} {
    global flip ring_y
    set margin 5.63
    set dec_y [expr {$ring_y + $margin}]
    set dec_f0 [expr {$dec_y + ([size Cdec w] - [size Cdec wfeed]) / 2.0}]
    set dec_f1 [expr {$dec_f0 + [size Cdec wfeed]}]
    set damp_y [expr {$dec_y + [size Cdec w] + 2 * $margin + 0.74}]
    set damp_f0 [expr {$damp_y + ([size Cdamp w] - [size Cdamp wfeed]) / 2.0}]
    set damp_f1 [expr {$damp_f0 + [size Cdamp wfeed]}]
    set plate_w [size Rplate w]
    set plate_y [expr {$damp_y + [size Cdamp w] + $margin + 1.7}]
    set head [expr {$plate_y + [size Rplate l] + 0.07}]
    set edge [expr {$plate_w / 2.0 - 0.02}]
    set net [expr {$flip ? "plate_gnd_lower" : "plate_gnd"}]

    rect metal5 -0.25 $dec_f0 0.25 [expr {$plate_y - 0.07}]
    rect metal5 -4.8 [expr {$dec_f1 + 0.6}] 4.8 [expr {$damp_f0 - 0.6}]
    rect metal5 -2.5 [expr {$damp_f1 + 0.6}] 2.5 [expr {$plate_y - 0.07}]
    place Rplate [expr {-$plate_w / 2.0}] $plate_y
    stack 1 5 -$edge [expr {$plate_y - 1.06}] $edge [expr {$plate_y - 0.07}]
    stack 1 5 -$edge $head $edge [expr {$head + 1.5}]
    rect metal5 -5.0 $head 5.0 [expr {$head + 5.0}]
    pin $net metal5 0.0 [expr {$head + 2.5}]
}

# ------------------------------------------------------------------------------
# Reference devices
# ------------------------------------------------------------------------------
# The reference HBT and the beta helper sit in the upper CE row beside the
# arm, so they share its temperature. R_B (parallel units) and the reference base
# resistor (series units) are one array of the same rppd unit, interleaved.

proc draw_reference {} {
    global arm ref_x help_x unit_x0 unit_pitch unit_y remit_y gnd_y

    place Qref $ref_x 0
    place Qhelp $help_x 0

    # follow, reference collector to helper base
    rect metal1 [expr {$ref_x + 0.9}] 1.01 56.4 1.25
    rect metal1 55.8 -1.26 56.4 1.25
    rect metal1 55.8 -1.26 [expr {$help_x - 0.9}] -1.02
    pin follow_$arm metal1 56.1 0.0

    # Unit array, Rbase units on even places and R_B units on odd ones
    set units [expr {[count Rb] + [count Rbase]}]
    set top [expr {$unit_y + 12.42}]
    set bottom [expr {$unit_y - 0.13}]
    for {set i 0} {$i < $units} {incr i} {
        set x [expr {$unit_x0 + $i * $unit_pitch}]
        place [expr {$i % 2 ? "Rb" : "Rbase"}] $x $unit_y
        if {$i % 2} {
            rect metal1 [expr {$x + 0.02}] $top [expr {$x + 0.48}] [expr {$top + 1.5}]
            rect metal1 [expr {$x + 0.02}] [expr {$bottom - 1.4}] [expr {$x + 0.48}] $bottom
        } else {
            stack 1 2 [expr {$x - 0.12}] $top [expr {$x + 0.62}] [expr {$top + 0.74}]
            stack 1 2 [expr {$x - 0.12}] [expr {$bottom - 0.74}] [expr {$x + 0.62}] $bottom
        }
    }
    set last [expr {$unit_x0 + ($units - 1) * $unit_pitch}]

    # Rbase in series, from sense at the last unit's foot to base_ref at the
    # first unit's head, joined on Metal2 over the R_B units between them
    for {set i [expr {$units - 1}]} {$i >= 2} {incr i -2} {
        set x [expr {$unit_x0 + $i * $unit_pitch}]
        set next [expr {$x - 2 * $unit_pitch}]
        if {(($units - 1 - $i) / 2) % 2 == 0} {
            rect metal2 [expr {$next - 0.12}] $top [expr {$x + 0.62}] [expr {$top + 0.74}]
        } else {
            rect metal2 [expr {$next - 0.12}] [expr {$bottom - 0.74}] [expr {$x + 0.62}] $bottom
        }
    }

    # R_B in parallel, in above the array and vb below it
    set in_y [expr {$top + 1.5}]
    rect metal1 [expr {$unit_x0 - 0.2}] $in_y [expr {$last + 0.7}] [expr {$in_y + 0.74}]
    stack 1 2 48.0 $in_y 48.74 [expr {$in_y + 0.74}]
    rect metal2 48.0 $in_y 48.74 -3.33
    set vb_y [expr {$bottom - 1.4}]
    rect metal1 [expr {$unit_x0 - 0.2}] [expr {$vb_y - 0.6}] [expr {$last + 5.0}] $vb_y
    pin vb_$arm metal1 [expr {$unit_x0 + 1.0}] [expr {$vb_y - 0.3}]

    # Rfilt, sense to vb, at the sense end of the array
    set filt_x [expr {$last + 3.0}]
    set filt_y [expr {$bottom - 0.93}]
    place Rfilt $filt_x $filt_y
    rect metal1 [expr {$filt_x + 0.02}] [expr {$vb_y - 0.6}] [expr {$filt_x + 1.98}] [expr {$filt_y - 0.13}]
    stack 1 2 [expr {$filt_x + 0.02}] [expr {$filt_y + 0.63}] [expr {$filt_x + 1.98}] [expr {$filt_y + 1.37}]

    # sense, series end and Rfilt up to the helper emitter
    rect metal2 [expr {$last - 0.12}] [expr {$bottom - 0.74}] [expr {$filt_x + 1.98}] [expr {$filt_y + 1.37}]
    stack 2 3 63.3 [expr {$bottom - 0.74}] 64.5 [expr {$filt_y + 1.37}]
    rect metal3 63.3 [expr {$bottom - 0.74}] 64.5 0.7
    stack 2 3 [expr {$help_x - 0.6}] -0.7 [expr {$help_x + 0.6}] 0.7
    rect metal3 [expr {$help_x - 0.6}] -0.7 64.5 0.7

    # base_ref, series head to the reference base on Metal4
    stack 2 4 [expr {$unit_x0 - 0.12}] $top [expr {$unit_x0 + 0.62}] [expr {$top + 0.74}]
    rect metal4 [expr {$unit_x0 - 0.12}] $top 50.24 [expr {$top + 0.74}]
    rect metal4 49.5 $top 50.24 -0.76
    stack 1 4 49.5 -1.5 50.24 -0.76
    rect metal1 49.5 -1.26 [expr {$ref_x - 0.9}] -1.02

    # Ccanc, vcc to base_ref, top plate on vcc. Its TopMetal1 tab carries the
    # cell's only vcc pin.
    place Ccanc 50.0 -7.0
    stack 4 5 49.5 -8.4 50.24 -7.66
    rect metal5 49.4 -8.5 50.34 -7.0
    rect metal6 50.07 -6.93 57.5 -5.29
    pin vcc metal6 56.5 -6.1

    # Cmiller, follow (top plate) to base_ref beyond the helper. base_ref
    # runs on Metal4 under both HBTs, follow on TopMetal1 above the vcc bar.
    set miller [size Cmiller w]
    set miller_x 67.0
    set miller_y -4.0
    place Cmiller $miller_x $miller_y
    rect metal4 49.5 [expr {$miller_y - 0.4}] [expr {$miller_x + 0.2}] [expr {$miller_y + 0.4}]
    stack 4 5 [expr {$miller_x - 0.5}] [expr {$miller_y - 0.4}] [expr {$miller_x + 0.2}] [expr {$miller_y + 0.4}]
    rect metal1 55.8 1.0 56.4 5.0
    stack 1 6 55.8 5.0 58.0 7.0
    rect metal6 55.8 5.0 [expr {$miller_x + $miller}] 7.0
    rect metal6 $miller_x [expr {$miller_y + $miller - 1.0}] [expr {$miller_x + $miller}] 7.0

    # vhelp, helper collector up to a TopMetal1 pad of its own, clear of
    # the vcc tab
    rect metal1 [expr {$help_x - 0.9}] 1.01 [expr {$help_x + 0.9}] 3.1
    stack 1 6 [expr {$help_x - 0.9}] 1.3 [expr {$help_x + 0.9}] 3.1
    pin vhelp metal6 $help_x 2.2

    # Remit, emit to gnd, rows of both arms centred on the centre line under
    # the lower plate return
    set y0 [dict get $remit_y $arm]
    set half [expr {[size Remit l] / 2.0}]
    place Remit $half $y0 270
    rect metal1 [expr {$half + 0.07}] [expr {$y0 + 0.02}] [expr {$half + 1.6}] [expr {$y0 + 1.98}]
    stack 1 3 [expr {$half + 0.8}] [expr {$y0 + 0.2}] [expr {$half + 1.6}] [expr {$y0 + 1.8}]
    rect metal3 [expr {$half + 0.8}] [expr {$y0 + 0.4}] [expr {$ref_x + 0.6}] [expr {$y0 + 1.6}]
    rect metal3 [expr {$ref_x - 0.6}] [expr {$y0 + 0.4}] [expr {$ref_x + 0.6}] 0.7
    stack 2 3 [expr {$ref_x - 0.6}] -0.7 [expr {$ref_x + 0.6}] 0.7

    # The gnd end lies under the other arm's emit end, so it turns back
    # inside the row before it falls to the gnd rail
    set end [expr {-$half}]
    rect metal1 [expr {$end - 1.6}] [expr {$y0 + 0.02}] [expr {$end - 0.07}] [expr {$y0 + 1.98}]
    stack 1 2 [expr {$end - 1.6}] [expr {$y0 + 0.2}] [expr {$end - 0.8}] [expr {$y0 + 1.8}]
    rect metal2 [expr {$end - 1.6}] [expr {$y0 + 0.2}] [expr {$end + 2.4}] [expr {$y0 + 1.8}]
    stack 2 3 [expr {$end + 1.2}] [expr {$y0 + 0.2}] [expr {$end + 2.4}] [expr {$y0 + 1.8}]
    rect metal3 [expr {$end + 1.2}] [expr {$y0 + 0.2}] [expr {$end + 2.4}] [expr {$gnd_y + 1.0}]
}

# ------------------------------------------------------------------------------
# Both arms and the shared centre
# ------------------------------------------------------------------------------

foreach {side arm} {1 n -1 p} {
    draw_arm
    draw_reference
}
set side 1
foreach flip {0 1} {
    draw_plate_return
}
set flip 0

# Neutralising capacitors, each arm's out (top plate, TopMetal1) to the other
# arm's mid. Cneut_p sits over the upper CB devices and reaches mid_n at the
# inner end of its emitter rail on Metal5. Cneut_n is its image through the
# centre of the CE sheets, over the lower CB devices.
set neut [size Cneut w]
foreach {flip side} {0 1 1 -1} {
    set edge [expr {$neut - 2.2}]
    place Cneut -2.2 8.4
    rect metal6 -2.2 8.4 $edge 12.0
    rect metal6 -2.775 12.0 $edge 15.3
    rect metal5 [expr {$edge + 0.4}] 8.4 3.5 9.7
    stack 2 5 2.85 8.3 3.5 9.7
}
set flip 0
set side 1

# Bridge resistor across the CB bases of each group, between the CB devices
# and the plates, each end out to its riser on Metal2
set bridge_w [size Rbridge w]
set bridge_l [size Rbridge l]
set bridge_y 13.5
lassign $riser_x riser riser_edge
foreach flip {0 1} {
    place_turned Rbridge [expr {$bridge_l / 2.0}] $bridge_y $bridge_w
    foreach side {1 -1} {
        rect metal1 [expr {$bridge_l / 2.0 + 0.02}] [expr {$bridge_y + 0.02}] 1.0 [expr {$bridge_y + 0.7}]
        stack 1 2 0.3 [expr {$bridge_y + 0.02}] 1.0 [expr {$bridge_y + 0.7}]
        rect metal2 0.3 [expr {$bridge_y + 0.02}] $riser_edge [expr {$bridge_y + 0.7}]
        stack 2 3 $riser [expr {$bridge_y + 0.02}] $riser_edge [expr {$bridge_y + 0.7}]
    }
    set side 1
}
set flip 0

# gnd rail with the substrate ties under the emitter resistor rows. The ties
# reach Metal3 through one row of cuts below them. A via box much thinner
# than this gets no cut, which left the ties off gnd.
foreach side {1 -1} {
    rect psd 1.0 [expr {$gnd_y + 0.65}] 27.0 [expr {$gnd_y + 1.45}]
    rect psc 1.2 [expr {$gnd_y + 0.75}] 26.8 [expr {$gnd_y + 1.35}]
    rect metal1 0 $gnd_y 28.0 [expr {$gnd_y + 1.5}]
    stack 1 3 1.2 $gnd_y 26.8 [expr {$gnd_y + 0.55}]
    rect metal3 0 $gnd_y 46.0 [expr {$gnd_y + 1.5}]
}
set side 1
pin gnd metal3 0.0 [expr {$gnd_y + 0.75}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write $build/pa.gds
puts "pa written to $build/pa.gds"
quit -noprompt

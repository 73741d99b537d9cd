# ------------------------------------------------------------------------------
# pa.tcl    Drawn PA cascode core, Magic batch script
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One row per device of xschem/pa.sch, arm suffix p or n. The kit's KLayout
# PCells draw every device, because Magic's own npn generator gives GDS that
# the kit's DRC deck refuses.

set devices {
    Qce1    npn13G2  {Nx=8}
    Qce2    npn13G2  {Nx=8}
    Qcb1    npn13G2  {Nx=8}
    Qcb2    npn13G2  {Nx=8}
    Rb      rppd     {w=0.5u l=1.46u}
    Mclamp  nmosHV   {w=1u l=0.45u}
    Rcas    rsil     {w=2u l=4u}
    Mcas    nmosHV   {w=2u l=0.45u}
    Rdec1   rsil     {w=2.5u l=0.5u}
    Rdec2   rsil     {w=2.5u l=0.5u}
    Cdec1   rfcmim   {w=20u l=20u wfeed=10u}
    Cdec2   rfcmim   {w=20u l=20u wfeed=10u}
}

# ------------------------------------------------------------------------------
# Floorplan, in um from the centre line and the CE device origin
# ------------------------------------------------------------------------------

set ce1_x     10.35
set ce2_x     31.35
set cb_y      9.0
set decap1_x  27.5
set decap2_x  61.0
set decap_y   26.63
set mid_x     {0.8 4.9 9.0 13.1}

set build     build/layout
file mkdir $build

# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

set list [open $build/pcells.txt w]
foreach {name pcell parameters} $devices {
    foreach arm {p n} {
        puts $list "[string tolower $name$arm] $pcell [join $parameters]"
    }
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
# The n arm is drawn right of the centre line. The p arm is the same drawing
# mirrored, so side is 1 or -1 and every x goes through it.

set side 1
set arm  n

proc span {x1 x2} {
    global side
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [span $x1 $x2] left right
    box values $left [expr {min($y1, $y2)}] $right [expr {max($y1, $y2)}]
    paint $layer
}

# Vias from metal level low up to level high, each metal over the whole box.
# Magic fills a via box with cuts to 5 nm of its edge, so the cuts are kept
# inside the metals by an inset (0.06 um, and 0.45 um for TopVia1).
proc stack {low high x1 y1 x2 y2} {
    for {set level $low} {$level <= $high} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $low} {$level < $high} {incr level} {
        set inset [expr {$level == 5 ? 0.45 : 0.06}]
        set a [expr {min($x1, $x2) + $inset}]
        set b [expr {max($x1, $x2) - $inset}]
        rect via$level $a [expr {min($y1, $y2) + $inset}] $b [expr {max($y1, $y2) - $inset}]
    }
}

proc place {name x y {orient 0}} {
    global side arm
    set cell [string tolower $name$arm]
    if {$side < 0} {
        set orient [dict get {0 h 270 90v} $orient]
    }
    set px [expr {$side * $x}]
    box values $px $y $px $y
    getcell $cell $orient child 0 0 parent $px $y
}

proc pin {net layer x y} {
    global side
    set px [expr {$side * $x}]
    box values [expr {$px - 0.1}] [expr {$y - 0.1}] [expr {$px + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
}

# ------------------------------------------------------------------------------
# One arm
# ------------------------------------------------------------------------------

proc draw_arm {} {
    global arm ce1_x ce2_x cb_y decap1_x decap2_x decap_y mid_x

    # CE and CB devices side by side
    place Qce1 $ce1_x 0
    place Qce2 $ce2_x 0
    place Qcb1 $ce1_x $cb_y
    place Qcb2 $ce2_x $cb_y

    # CE bases, joined and brought in to the centre column
    rect metal1 [expr {$ce1_x + 13.8}] -1.26 [expr {$ce2_x - 0.85}] -1.02
    rect metal1 5.5 -1.26 [expr {$ce1_x - 0.85}] -1.02
    rect metal1 5.5 -7.6 6.0 -1.02

    # mid, CE collectors joined and taken up to the CB emitters
    rect metal1 [expr {$ce1_x + 13.8}] 1.02 [expr {$ce2_x - 0.85}] 1.46
    foreach x0 [list $ce1_x $ce2_x] {
        foreach dx $mid_x {
            set x [expr {$x0 + $dx}]
            stack 1 2 [expr {$x - 0.6}] 1.02 [expr {$x + 0.6}] 1.74
            rect metal2 [expr {$x - 0.6}] 1.02 [expr {$x + 0.6}] [expr {$cb_y + 0.3}]
        }
    }

    # gnd, CE emitters down to the bus
    foreach x0 [list $ce1_x $ce2_x] {
        foreach dx $mid_x {
            set x [expr {$x0 + $dx}]
            stack 2 3 [expr {$x - 0.6}] -0.7 [expr {$x + 0.6}] 0.7
            rect metal3 [expr {$x - 0.6}] -10.0 [expr {$x + 0.6}] 0.7
        }
    }

    # out, CB collectors on a Metal3 bar to the outer edge
    foreach x0 [list $ce1_x $ce2_x] {
        foreach dx $mid_x {
            set x [expr {$x0 + $dx}]
            stack 1 3 [expr {$x - 0.6}] [expr {$cb_y + 1.02}] [expr {$x + 0.6}] [expr {$cb_y + 1.74}]
        }
    }
    rect metal3 [expr {$ce1_x - 0.925}] [expr {$cb_y + 1.02}] 68.0 [expr {$cb_y + 3.5}]
    pin out_$arm metal3 66.0 [expr {$cb_y + 2.5}]

    # CB bases, joined, and the cb spine to the decaps and the centre column
    set base_y [expr {$cb_y - 1.26}]
    rect metal1 [expr {$ce1_x + 13.8}] $base_y [expr {$ce2_x - 0.85}] [expr {$base_y + 0.24}]
    stack 1 2 25.5 [expr {$base_y - 0.3}] 29.5 [expr {$base_y + 0.45}]
    rect metal2 25.5 [expr {$base_y - 0.3}] 29.5 14.4
    rect metal2 2.7 13.2 [expr {$decap2_x - 8.77}] 14.4
    pin cb_$arm metal2 10.0 13.8

    # CB decaps, each with its damping resistor under the feed
    foreach {decap resistor x0} [list Cdec1 Rdec1 $decap1_x Cdec2 Rdec2 $decap2_x] {
        place $decap $x0 $decap_y 270
        place $resistor [expr {$x0 - 11.25}] 15.3
        rect metal1 [expr {$x0 - 11.23}] 14.0 [expr {$x0 - 8.77}] 15.23
        stack 1 2 [expr {$x0 - 11.23}] 14.0 [expr {$x0 - 8.77}] 14.79
        rect metal1 [expr {$x0 - 11.23}] 15.87 [expr {$x0 - 8.77}] 17.6
        stack 1 6 [expr {$x0 - 12.5}] 17.5 [expr {$x0 - 7.5}] 20.0
        rect metal6 [expr {$x0 - 12.5}] 17.5 [expr {$x0 - 7.5}] 21.5
        rect metal5 [expr {$x0 - 15.0}] [expr {$decap_y + 25.0}] [expr {$x0 - 5.0}] 55.0
    }

    # plate_gnd, the decap return, kept apart from gnd
    rect metal5 0 52.5 [expr {$decap2_x + 6.0}] 55.0

    # Base clamp, in to gnd, gate on pd
    place Mclamp 2.0 -6.5
    rect poly 2.34 -5.4 2.79 -4.2
    rect poly 2.2 -4.9 2.93 -4.2
    rect pc 2.2 -4.9 2.93 -4.2
    rect metal1 2.2 -4.9 2.93 -3.45
    stack 1 2 2.2 -4.2 2.93 -3.45
    rect metal2 0 -4.1 2.93 -3.5
    rect metal1 2.9 -7.6 3.06 -5.5
    rect metal1 2.9 -7.6 6.0 -7.2
    rect metal1 2.07 -8.6 2.23 -5.5
    pin in_$arm metal1 5.75 -2.0

    # Base feed resistor R_B, vb to in
    place Rb 4.6 -5.6
    rect metal1 4.62 -4.01 6.0 -3.71
    pin vb_$arm metal1 4.85 -5.88

    # Cascode clamp, cb to gnd, gate on pdcas
    place Mcas 2.0 15.0
    rect metal1 2.6 13.5 3.35 15.0
    rect metal1 2.9 13.6 3.06 17.0
    stack 1 2 2.6 13.5 3.35 14.25
    rect metal1 2.07 12.3 2.23 15.0
    rect metal1 0 12.3 2.23 13.05
    rect poly 2.34 17.1 2.79 18.3
    rect poly 2.2 17.6 2.93 18.3
    rect pc 2.2 17.6 2.93 18.3
    rect metal1 2.2 17.6 2.93 19.05
    stack 1 2 2.2 18.3 2.93 19.05
    rect metal2 0 18.4 2.93 19.0

    # Cascode feed resistor, vcas to cb
    place Rcas 4.5 15.0
    rect metal1 4.52 13.5 6.48 14.93
    stack 1 2 4.52 13.5 6.48 14.25
    rect metal1 4.52 19.07 6.48 19.9
    rect metal1 0 19.4 6.48 19.9

    # Substrate ties under the gnd bus
    rect psd 1.0 -11.0 47.0 -10.2
    rect psc 1.2 -10.9 46.8 -10.3
    rect metal1 1.0 -11.0 47.0 -8.5
    stack 1 3 1.2 -9.8 46.8 -8.7
    rect metal3 0 -10.0 48.0 -8.2
}

# ------------------------------------------------------------------------------
# Both arms and the shared centre
# ------------------------------------------------------------------------------

foreach {side arm} {1 n -1 p} {
    draw_arm
}
set side 1

# gnd spine up the centre line to the cascode clamps
rect metal3 -1.0 -10.0 1.0 13.0
stack 1 3 -0.5 12.3 0.5 13.05

pin gnd       metal3  0.0 -9.1
pin pd        metal2  0.0 -3.8
pin pdcas     metal2  0.0 18.7
pin vcas      metal1  0.0 19.65
pin plate_gnd metal5  0.0 53.7

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
gds write $build/pa.gds
puts "pa written to $build/pa.gds"
quit -noprompt

source [file join [file dirname [info script]] common.tcl]

# Read the blocks read-only, so that the core's GDS holds each one exactly as it was signed off.
gds readonly true
foreach block {fincat_bias fincat_mirror fincat_switches fincat_comparator} {
    gds read $out/$block.gds
}

# PRIMITIVES

# Wires run half their width past both end points.
proc core_hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    layout_rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc core_vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    layout_rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Via stack from metal level lo up to metal level hi, one cut a level in 0.4 um pads
proc core_via {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        set upper [expr {$level + 1}]
        layout_rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        layout_rect m$upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        layout_rect v$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# Places a block with its own origin at (x, y).
proc core_place {cell orient x y} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    select clear
}

# FLOORPLAN
# Core coordinates: x = 0 is the switch matrix's axis and y = 0 its port edge. Each port
# position below is the block's own label, moved by its placement.

proc core_y {level} {
    return [dict get {
        bottom   -47.4
        avdd     -46.6
        avss     -45.4
        enable   -44.2
        quiet     -5.0
        x         -6.2
        blocks    -7.5
        pad        8.145
        rail       12.545
    } $level]
}

# Turn levels of the control lines under the matrix, outer ports highest, and the columns
# they drop in beyond the blocks, outer ports outermost
proc core_controls {} {
    return {
        SA SB 25.6 -0.8 37.2
        RA RB 22.4 -1.6 36.4
        CA CB 12.8 -2.4 35.6
        PA PB  9.6 -3.2 34.8
        RC RX  8.0 -4.0 34.0
    }
}

set core_edge 37.6
set core_avss 31.6
set core_avdd 32.6
set core_quiet 30.6
set core_iref -29.7

# Block origins. The mirror's top edge (12.5 um in its own frame) and the comparator's lie on
# the blocks level, with IOUT and INP 22.3 um apart, and the bias sits under the mirror.
set core_mirror [list -13.0 [expr {[core_y blocks] - 12.5}]]
set core_comparator [list 29.6 [core_y blocks]]
set core_bias {-12.1 -34.75}

proc core_mirror {x y} {
    global core_mirror
    lassign $core_mirror mx my
    return [list [expr {$mx + $x}] [expr {$my + $y}]]
}

proc core_bias {x y} {
    global core_bias
    lassign $core_bias bx by
    return [list [expr {$bx + $x}] [expr {$by + $y}]]
}

# The comparator is turned by 90h, (x, y) to (-y, -x), so its inputs face up with INP on
# the side of X and INM on the side of VR.
proc core_comparator {x y} {
    global core_comparator
    lassign $core_comparator cx cy
    return [list [expr {$cx - $y}] [expr {$cy - $x}]]
}

# X
# From the matrix's own X track under its port edge, straight down at the axis to one run
# between IOUT and INP, all on Metal3. Its only via lands on IOUT.
proc core_x {} {
    set y [core_y x]
    lassign [core_mirror 3.59 10.2] xo yo
    lassign [core_comparator 0.3 16.72] xi yi
    # the matrix's X track is 0.24 um wide at y = 0.845
    core_vwire m3 0 0.815 $y
    core_hwire m3 $y $xo $xi
    core_vwire m3 $xo $y $yo
    core_via $xo $yo 2 3
    core_vwire m3 $xi $y [expr {$yi - 0.2}]
}

# VR
# Down from the matrix's VR port and along under every control line to its own column
# beside the comparator, so that it crosses none, with a drop to INM on the way. It runs on
# Metal2 under the Metal3 turns, which keeps RX's edges off it.
proc core_vr {} {
    global core_quiet
    set y [core_y quiet]
    lassign [core_comparator 0.3 13.28] xi yi
    core_vwire m2 4.8 0.2 $y 0.24
    core_hwire m2 $y 4.8 $core_quiet
    core_via $xi $y 2 3
    core_vwire m3 $xi $y [expr {$yi - 0.2}]
    core_vwire m2 $core_quiet $y [expr {[core_y bottom] + 0.15}]
}

# CONTROL LINES
# Each line leaves its port downwards, turns away from the axis under the port edge and
# drops to the bottom edge in a column beyond the blocks. The turns nest, so no two lines
# cross, and path B's lines are path A's mirrored about the axis.
proc core_controls_draw {} {
    set bottom [core_y bottom]
    foreach {a b xp yt xc} [core_controls] {
        foreach s {-1 1} {
            set x [expr {$s * $xp}]
            set c [expr {$s * $xc}]
            core_vwire m2 $x 0.2 $yt 0.24
            core_via $x $yt 2 3
            core_hwire m3 $yt $x $c 0.24
            core_via $c $yt 2 3
            core_vwire m2 $c $yt [expr {$bottom + 0.12}] 0.24
        }
    }
}

# PADS
# PADA and PADB leave the matrix's side edges at one height and run alike to the core's.
proc core_pads {} {
    global core_edge
    set y [core_y pad]
    foreach s {-1 1} {
        # overlaps the matrix's own pad stub, which ends at its side edge
        core_hwire m2 $y [expr {$s * 30.3}] [expr {$s * ($core_edge - 0.12)}] 0.24
    }
}

# SUPPLIES
# Each side has an AVSS trunk on Metal4, from the matrix's own AVSS strip at its side edge,
# and an AVDD trunk on Metal5, from the matrix's AVDD rail. Both run down to straps along
# the bottom edge, and every block's rails are tied to a trunk or a strap.
proc core_supplies {} {
    global core_avss core_avdd
    set ys [core_y avss]
    set yd [core_y avdd]
    set rail [core_y rail]
    foreach s {-1 1} {
        set xs [expr {$s * $core_avss}]
        set xd [expr {$s * $core_avdd}]
        core_vwire m4 $xs 3.4 $ys 0.6
        # the matrix's own AVSS strip rises 1.6 um inside its side edge
        core_hwire m4 3.4 [expr {$s * 30.0}] $xs 0.6
        layout_rect m1 [expr {$s * 30.3}] [expr {$rail - 0.3}] [expr {$s * 33.0}] [expr {$rail + 0.3}]
        core_via $xd $rail 1 5
        core_vwire m5 $xd $rail $yd 0.8
    }
    core_hwire m4 $ys -$core_avss $core_avss 0.8
    core_hwire m5 $yd -$core_avdd $core_avdd 0.8

    # mirror's AVDD strip and AVSS tie
    lassign [core_mirror -12.84 12.35] x y
    core_via $x $y 3 5
    core_hwire m5 $y $x -$core_avdd 0.8
    lassign [core_mirror -12.2 -2.45] x y
    core_via $x $y 1 4
    core_hwire m4 $y $x -$core_avss 0.6

    # bias's AVDD line and AVSS rail
    lassign [core_bias -16.65 5.1] x y
    core_hwire m3 $y $x [expr {$x - 0.75}]
    core_via [expr {$x - 0.75}] $y 3 5
    core_hwire m5 $y [expr {$x - 0.75}] -$core_avdd 0.8
    lassign [core_bias 1.8 -8.0] x y
    core_via $x $y 1 4
    core_vwire m4 $x $y $ys 0.6

    # comparator's AVDD and AVSS ties, at their far ends
    lassign [core_comparator 29.3 26.51] x y
    core_via $x $y 1 5
    core_vwire m5 $x $y $yd 0.8
    lassign [core_comparator 29.3 3.61] x y
    core_via $x $y 1 4
    core_hwire m4 $y $x $core_avss 0.6
}

# ENABLE
# EN_A rises once at enable and holds through every ramp. It comes up the west column to
# the mirror's EN_A strip and along the bottom to the comparator's EN_A at its far edge.
proc core_enable {} {
    global core_quiet
    set y [core_y quiet]
    set ye [core_y enable]
    set x -$core_quiet
    lassign [core_mirror -4.0 11.65] xm ym
    core_vwire m2 $x [expr {[core_y bottom] + 0.15}] $y
    core_hwire m2 $y $x $xm
    core_via $xm $y 2 3
    core_vwire m3 $xm $y $ym
    core_via $xm $ym 2 3

    lassign [core_comparator 29.8 18.8] xc yc
    core_via $x $ye 2 3
    core_hwire m3 $ye $x $xc
    core_vwire m3 $xc $ye $yc

    # the bias's EN_A on Metal4 at its west edge
    lassign [core_bias -16.35 2.5] xb yb
    core_via $x $yb 2 4
    core_hwire m4 $yb $x $xb
}

# BIAS
# The legs leave the bias's top edge. IB_RAMP and IB_CASC come up the mirror's west side to
# its IIN and ICASC strips, stretched west on Metal4. The outer vertical goes to the outer
# leg, so the two nest. IB_CMP runs east on Metal4 between the mirror and the bias to the
# comparator's IBIAS.
proc core_bias_legs {} {
    set legs {
        IB_RAMP -12.0 10.2  -28.2 -24.6 -7.07
        IB_CASC -10.8 10.92 -27.4 -23.8 -10.07
    }
    foreach {name xl ym xv yt xend} $legs {
        lassign [core_bias $xl 8.25] xp yp
        lassign [core_mirror $xend $ym] xs ys
        core_hwire m4 $ys $xs $xv
        core_via $xv $ys 3 4
        core_vwire m3 $xv $ys $yt
        core_hwire m3 $yt $xv $xp
        core_via $xp $yt 2 3
        core_vwire m2 $xp $yt [expr {$yp - 0.15}]
    }

    lassign [core_bias -3.6 8.25] xp yp
    lassign [core_comparator 17.75 17.2] xc yc
    core_via $xc $yc 3 4
    core_hwire m4 $yc $xc $xp
    core_via $xp $yc 2 4
    core_vwire m2 $xp $yc [expr {$yp - 0.15}]
}

# IREF leaves the bias's west edge on its own Metal3 track and drops in its own column
# between the bias and EN_A.
proc core_iref {} {
    global core_iref
    lassign [core_bias -16.65 7.8] xb yb
    core_hwire m3 $yb $xb $core_iref
    core_via $core_iref $yb 2 3
    core_vwire m2 $core_iref $yb [expr {[core_y bottom] + 0.15}]
}

# CMP
# From the comparator's OUT strip down to the bottom edge, east of EN_A
proc core_cmp {} {
    lassign [core_comparator 27.3 18.0] x y
    core_via $x $y 2 3
    core_vwire m3 $x $y [expr {[core_y bottom] + 0.15}]
}

# PORTS
proc core_ports {} {
    global core_edge core_quiet core_iref
    set bottom [core_y bottom]
    set names {AVDD AVSS IREF VR PADA PADB RX RA RB RC PA PB SA SB CA CB EN_A CMP}
    set index [dict create]
    set i 1
    foreach name $names {
        dict set index $name $i
        incr i
    }
    foreach {a b xp yt xc} [core_controls] {
        layout_port $a m2 [expr {-$xc - 0.12}] $bottom [expr {-$xc + 0.12}] [expr {$bottom + 0.3}] [dict get $index $a]
        layout_port $b m2 [expr {$xc - 0.12}] $bottom [expr {$xc + 0.12}] [expr {$bottom + 0.3}] [dict get $index $b]
    }
    set y [core_y pad]
    layout_port PADA m2 -$core_edge [expr {$y - 0.12}] [expr {0.3 - $core_edge}] [expr {$y + 0.12}] [dict get $index PADA]
    layout_port PADB m2 [expr {$core_edge - 0.3}] [expr {$y - 0.12}] $core_edge [expr {$y + 0.12}] [dict get $index PADB]
    layout_port VR m2 [expr {$core_quiet - 0.15}] $bottom [expr {$core_quiet + 0.15}] [expr {$bottom + 0.3}] [dict get $index VR]
    layout_port EN_A m2 [expr {-$core_quiet - 0.15}] $bottom [expr {0.15 - $core_quiet}] [expr {$bottom + 0.3}] [dict get $index EN_A]
    layout_port IREF m2 [expr {$core_iref - 0.15}] $bottom [expr {$core_iref + 0.15}] [expr {$bottom + 0.3}] [dict get $index IREF]
    lassign [core_comparator 27.3 18.0] x y
    layout_port CMP m3 [expr {$x - 0.15}] $bottom [expr {$x + 0.15}] [expr {$bottom + 0.3}] [dict get $index CMP]

    # supply tabs from the straps to the bottom edge
    layout_rect m5 -6.0 $bottom -5.0 [core_y avdd]
    layout_port AVDD m5 -6.0 $bottom -5.0 [expr {$bottom + 0.3}] [dict get $index AVDD]
    layout_rect m4 5.0 $bottom 6.0 [core_y avss]
    layout_port AVSS m4 5.0 $bottom 6.0 [expr {$bottom + 0.3}] [dict get $index AVSS]
}

proc draw_fincat_core {} {
    global core_mirror core_comparator core_bias
    # the matrix's port edge lies at y = -4.745 in its own frame
    core_place fincat_switches 0 0 4.745
    core_place fincat_mirror 0 {*}$core_mirror
    core_place fincat_comparator 90h {*}$core_comparator
    core_place fincat_bias 0 {*}$core_bias

    core_x
    core_vr
    core_controls_draw
    core_pads
    core_supplies
    core_enable
    core_bias_legs
    core_iref
    core_cmp
    core_ports
}

layout_write fincat_core
quit -noprompt

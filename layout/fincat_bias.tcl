source [file join [file dirname [info script]] common.tcl]

# UNIT ROW
# 23 upright units at a 1.2 um pitch, position p at x = 1.2 p, each with its top and bottom
# net (- for none). Every group has its centroid at p = 0, and the diode and the IB_RAMP leg
# also share their second moment, so a linear or a bowl-shaped gradient moves the diode and
# the legs alike. Source and drain are interchangeable, so a series leg turns at the top and
# the bottom of the row in turn.
set bias_units {
    -11 XDUM1 -       AVSS
    -10 XMR1  IB_RAMP NR1
     -9 XMC1  IB_CASC NC1
     -8 XMD1  IREF    AVSS
     -7 XMB1  IB_CMP  NB1
     -6 XMC2  NC2     NC1
     -5 XMB2  NB2     NB1
     -4 XMD2  IREF    AVSS
     -3 XMB0  IB_CMP  AVSS
     -2 XMR2  NR2     NR1
     -1 XMC3  NC2     NC3
      0 XMD3  IREF    AVSS
      1 XMR3  NR2     NR3
      2 XMC4  NC4     NC3
      3 XMD4  IREF    AVSS
      4 XMR4  NR4     NR3
      5 XMB3  NB2     NB3
      6 XMC5  NC4     NC5
      7 XMR5  NR4     AVSS
      8 XMC6  AVSS    NC5
      9 XMD5  IREF    AVSS
     10 XMB4  AVSS    NB3
     11 XDUM2 AVSS    AVSS
}

# metal3 track heights above and below the row; AVSS below goes straight to the rail
set bias_top_tracks {IB_CMP 6.0 NR2 6.0 NC4 6.0 AVSS 6.0 NC2 6.6 NR4 6.6 NB2 7.2 IREF 7.8}
set bias_bottom_tracks {NR1 -6.0 NC3 -6.0 NB3 -6.0 NC1 -6.6 NR3 -6.6 NC5 -6.6 NB1 -7.2}

# outputs leave at the top edge from these positions
set bias_outputs {IB_RAMP -10 IB_CASC -9 IB_CMP -3}

# cell edges, the row's end positions and the enable column's centre
set bias_end 11
set bias_left -16.65
set bias_top 8.25
set bias_rail -8.0
set bias_column -15.3

# PRIMITIVES

proc bias_x {p} {
    return [expr {1.2 * $p}]
}

# One cut with a 5 nm border. The caller draws the metal ends around it.
proc bias_via {layer x y} {
    layout_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# a rectangle of w by h centred on (x, y)
proc bias_pad {layer x y w h} {
    layout_rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# a band of height h centred on y
proc bias_band {layer x1 x2 y h} {
    layout_rect $layer $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

# metal2 stubs, 0.3 um wide
proc bias_vstub {x y1 y2} {
    layout_rect metal2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

proc bias_hstub {x1 x2 y} {
    bias_band metal2 $x1 $x2 $y 0.29
}

# metal3 tracks, 0.3 um wide, running 0.15 um past the vias at their ends
proc bias_vtrack {x y1 y2} {
    layout_rect metal3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

proc bias_htrack {y x1 x2} {
    layout_rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# Places a device with its cell origin at (x, y), turned by orient.
proc bias_device {name type w l x y orient args} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 guard 0 {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# DEVICES

# A 0.15u/10u unit turned upright at position p: source and drain at y = +-5.22, gate
# strips on metal2 at x +- 0.335. The gate contacts sit 0.26 um off the channel so that
# their metal1 clears the end contacts.
proc bias_unit {name p} {
    set x [bias_x $p]
    bias_device $name nmos 0.15 10 $x 0 90 gate_to_polycont 0.26
    # metal1 of each end contact grown outward to the minimum area
    layout_rect metal1 [expr {$x - 0.105}] 5.07 [expr {$x + 0.105}] 5.6
    layout_rect metal1 [expr {$x - 0.105}] -5.6 [expr {$x + 0.105}] -5.07
}

# Gate, source and drain of a dummy unit joined on metal2 at both ends.
proc bias_dummy {name p} {
    bias_unit $name $p
    set x [bias_x $p]
    layout_rect metal2 [expr {$x - 0.48}] 4.79 [expr {$x + 0.48}] 5.32
    layout_rect metal2 [expr {$x - 0.48}] -5.32 [expr {$x + 0.48}] -4.79
}

# A small device with its channel centred at (x, y) and its one gate contact above. Source
# and drain sit on metal2 at x -+ 0.255. The gate contact sits 0.35 um off the channel,
# since the default crowds the source and drain on metal1, metal2 and via1. Returns the
# height of the gate's via2.
proc bias_switch {name type w x y} {
    bias_device $name $type $w 0.13 $x [expr {$y + 0.16}] {} gate_to_polycont 0.35 botc 0
    bias_band metal1 [expr {$x - 0.65}] [expr {$x - 0.105}] $y 0.21
    bias_band metal1 [expr {$x + 0.105}] [expr {$x + 0.65}] $y 0.21
    # gate contact's metal2 widened and grown up to the minimum area around its via2
    set gate [expr {$y + $w / 2.0 + 0.545}]
    bias_pad metal2 $x [expr {$gate + 0.1}] 0.3 0.5
    bias_via via2 $x $gate
    return $gate
}

# source or drain of a small device to the metal3 line at xl, on the side of xl
proc bias_tap {x y xl} {
    if {$xl < $x} {
        bias_hstub [expr {$xl - 0.15}] [expr {$x - 0.3}] $y
    } else {
        bias_hstub [expr {$x + 0.3}] [expr {$xl + 0.15}] $y
    }
    bias_via via2 $xl $y
}

proc draw_fincat_bias {} {
    global bias_units bias_top_tracks bias_bottom_tracks bias_outputs
    global bias_end bias_left bias_top bias_rail bias_column

    # UNIT ROW
    foreach {p name top bottom} $bias_units {
        if {[string match XDUM* $name]} {
            bias_dummy $name $p
        } else {
            bias_unit $name $p
        }
        if {$top ne "-"} {
            lappend pins(top,$top) $p
        }
        lappend pins(bottom,$bottom) $p
    }

    # TOP TRACKS
    foreach {net y} $bias_top_tracks {
        set ps $pins(top,$net)
        foreach p $ps {
            set x [bias_x $p]
            set end [expr {$y + 0.15}]
            if {[dict exists $bias_outputs $net] && [dict get $bias_outputs $net] == $p} {
                set end $bias_top
            }
            bias_vstub $x 5.12 $end
            bias_via via2 $x $y
        }
        set xs [lmap p $ps {bias_x $p}]
        bias_htrack $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    foreach {net p} $bias_outputs {
        if {![dict exists $bias_top_tracks $net]} {
            bias_vstub [bias_x $p] 5.12 $bias_top
        }
    }

    # BOTTOM TRACKS AND RAIL
    foreach {net y} $bias_bottom_tracks {
        set ps $pins(bottom,$net)
        foreach p $ps {
            set x [bias_x $p]
            bias_vstub $x [expr {$y - 0.15}] -5.12
            bias_via via2 $x $y
        }
        set xs [lmap p $ps {bias_x $p}]
        bias_htrack $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    foreach p $pins(bottom,AVSS) {
        set x [bias_x $p]
        bias_vstub $x [expr {$bias_rail - 0.15}] -5.12
        bias_via via1 $x $bias_rail
    }
    set right [expr {[bias_x $bias_end] + 0.48}]
    bias_band psd [expr {$bias_left + 0.07}] [expr {$right - 0.07}] $bias_rail 0.3
    bias_band psc [expr {$bias_left + 0.14}] [expr {$right - 0.14}] $bias_rail 0.16
    bias_band metal1 $bias_left $right $bias_rail 0.4

    # NG
    foreach {p name top bottom} $bias_units {
        if {![string match XDUM* $name]} {
            bias_via via2 [expr {[bias_x $p] - 0.335}] 0
            bias_via via2 [expr {[bias_x $p] + 0.335}] 0
        }
    }
    set xc $bias_column
    set x_ng [expr {$xc + 1.2}]
    bias_htrack 0 $x_ng [expr {[bias_x [expr {$bias_end - 1}]] + 0.335}]

    # ENABLE COLUMN
    # PMOS on AVDD at the top, in one well with its tap, NMOS below
    set y_cl 5.6
    set y_ep 3.8
    set y_en 1.2
    set y_sw -1.4
    set y_pd -4.5
    set g_cl [bias_switch XMCL pmos 0.5 $xc $y_cl]
    set g_ep [bias_switch XMEI_P pmos 0.3 $xc $y_ep]
    set g_en [bias_switch XMEI_N nmos 0.3 $xc $y_en]
    set g_sw [bias_switch XMSW nmos 1 $xc $y_sw]
    set g_pd [bias_switch XMPD nmos 0.3 $xc $y_pd]
    set x_l1 [expr {$xc - 0.6}]
    set x_l2 [expr {$xc - 1.2}]
    set x_r1 [expr {$xc + 0.6}]
    set y_tap 6.75
    layout_rect nwell [expr {$xc - 0.8}] 3.0 [expr {$xc + 0.8}] 7.2
    bias_pad nsd $xc $y_tap 1.0 0.3
    bias_pad nsc $xc $y_tap 0.86 0.16
    bias_band metal1 [expr {$x_l2 - 0.15}] [expr {$xc + 0.5}] $y_tap 0.4

    # IREF: the clamp's drain up to the top track, the switch's up the left line
    set y_iref [dict get $bias_top_tracks IREF]
    bias_tap $xc $y_cl $x_r1
    bias_vtrack $x_r1 $y_cl $y_iref
    bias_tap $xc $y_sw $x_l1
    bias_vtrack $x_l1 $y_sw $y_iref
    bias_htrack $y_iref [expr {$bias_left + 0.15}] [bias_x [lindex $pins(top,IREF) 0]]

    # AVDD: sources and the well tap on the left line
    bias_tap $xc $y_cl $x_l2
    bias_tap $xc $y_ep $x_l2
    bias_pad metal2 $x_l2 $y_tap 0.3 0.5
    bias_via via1 $x_l2 $y_tap
    bias_via via2 $x_l2 $y_tap
    bias_vtrack $x_l2 $y_ep $y_tap

    # AVSS: sources down the left line to the rail
    bias_tap $xc $y_en $x_l2
    bias_tap $xc $y_pd $x_l2
    set y_drop [expr {$bias_rail + 0.4}]
    bias_pad metal2 $x_l2 [expr {$bias_rail + 0.2}] 0.3 0.7
    bias_via via1 $x_l2 $bias_rail
    bias_via via2 $x_l2 $y_drop
    bias_vtrack $x_l2 $y_drop $y_en

    # EN_A: four gates on the centre line, out to the left edge on metal4
    set y_ena 2.5
    bias_vtrack $xc $g_sw $g_cl
    bias_via via3 $xc $y_ena
    bias_band metal4 $bias_left [expr {$xc + 0.15}] $y_ena 0.3

    # ENB: the inverter's drains to the pull-down's gate
    bias_tap $xc $y_ep $x_r1
    bias_tap $xc $y_en $x_r1
    bias_vtrack $x_r1 $g_pd $y_ep
    bias_htrack $g_pd $xc $x_r1

    # NG: the switch and the pull-down to the row's gate line
    bias_tap $xc $y_sw $x_ng
    bias_tap $xc $y_pd $x_ng
    bias_vtrack $x_ng $y_pd 0

    # PORTS
    # in the schematic's order: AVDD, AVSS, IREF and EN_A on the left and bottom edges, the
    # legs on the top edge
    set x_edge [expr {$bias_left + 0.6}]
    layout_port AVDD metal3 $bias_left [expr {$y_ep - 0.15}] [expr {$bias_left + 0.3}] \
        [expr {$y_tap + 0.15}] 1
    layout_port AVSS metal1 $bias_left [expr {$bias_rail - 0.2}] $right [expr {$bias_rail + 0.2}] 2
    layout_port IREF metal3 $bias_left [expr {$y_iref - 0.15}] $x_edge [expr {$y_iref + 0.15}] 3
    layout_port EN_A metal4 $bias_left [expr {$y_ena - 0.15}] $x_edge [expr {$y_ena + 0.15}] 4
    set index 5
    foreach {net p} $bias_outputs {
        set x [bias_x $p]
        layout_port $net metal2 [expr {$x - 0.15}] [expr {$bias_top - 0.3}] [expr {$x + 0.15}] \
            $bias_top $index
        incr index
    }
}

layout_write fincat_bias
quit -noprompt

drc off
snap internal
set root [file normalize [file dirname [info script]]/..]
# FINCAT_CELLS and FINCAT_OUT pick cells and the folder for a run by hand
set out [expr {[info exists ::env(FINCAT_OUT)] ? $::env(FINCAT_OUT) : "$root/build/layout"}]
set cells [expr {[info exists ::env(FINCAT_CELLS)] ? $::env(FINCAT_CELLS) : "fincat_mirror fincat_switches fincat_comparator"}]
file mkdir $out

# SHARED

proc layout_rect {layer x1 y1 x2 y2} {
    set xa [format %.3f [expr {min($x1, $x2)}]]
    set xb [format %.3f [expr {max($x1, $x2)}]]
    set ya [format %.3f [expr {min($y1, $y2)}]]
    set yb [format %.3f [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc layout_port {name layer x1 y1 x2 y2 index} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# FINCAT_MIRROR

# One cut with a 5 nm border. The caller draws the metal ends around it.
proc mirror_via {layer x y} {
    layout_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# horizontal metal2 stub at row height y, 0.3 um wide
proc mirror_stub {x1 x2 y} {
    layout_rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# vertical metal3 track, 0.3 um wide
proc mirror_track {x y1 y2} {
    layout_rect metal3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# Places a device with its cell origin at (x, y).
proc mirror_device {name w l x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf 1 guard 0 {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    box 0 0 0 0
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# One 0.15u/10u unit. The gate contacts sit 0.26 um off the channel so that their
# metal1 clears the source and drain contacts (the default leaves 0.16 um).
proc mirror_unit {name x y} {
    mirror_device $name 0.15 10 $x $y gate_to_polycont 0.26
    # metal1 of each end contact grown outward to the minimum area
    layout_rect metal1 [expr {$x - 5.6}] [expr {$y - 0.105}] [expr {$x - 5.07}] [expr {$y + 0.105}]
    layout_rect metal1 [expr {$x + 5.07}] [expr {$y - 0.105}] [expr {$x + 5.6}] [expr {$y + 0.105}]
}

# Gate, source and drain of a dummy unit joined on metal2.
proc mirror_dummy {name x y} {
    mirror_unit $name $x $y
    layout_rect metal2 [expr {$x - 5.32}] [expr {$y - 0.48}] [expr {$x - 4.79}] [expr {$y + 0.48}]
    layout_rect metal2 [expr {$x + 4.79}] [expr {$y - 0.48}] [expr {$x + 5.32}] [expr {$y + 0.48}]
}

# gate strips of a unit row to the strap at x
proc mirror_gate_vias {x y} {
    mirror_via via2 $x [expr {$y + 0.335}]
    mirror_via via2 $x [expr {$y - 0.335}]
}

# A minimum switch with its channel centred at (x, y). Its one gate contact sits 0.35 um
# off the channel, since the default crowds the source and drain on metal1, metal2 and via1.
proc mirror_switch {name x y} {
    set origin [expr {$y + 0.16}]
    mirror_device $name 0.3 0.13 $x $origin gate_to_polycont 0.35 botc 0
    layout_rect metal1 [expr {$x - 0.65}] [expr {$y - 0.105}] [expr {$x - 0.105}] [expr {$y + 0.105}]
    layout_rect metal1 [expr {$x + 0.105}] [expr {$y - 0.105}] [expr {$x + 0.65}] [expr {$y + 0.105}]
}

proc draw_fincat_mirror {} {
    set xl -6.92
    set xr 6.92
    set pitch 1.2
    for {set k 0} {$k < 8} {incr k} {
        set y($k) [expr {$k * $pitch}]
    }
    set yc 10.2

    # UNIT ARRAY
    # Rows 1 to 4 hold M1 and M2 as A B B A beside B A A B. Each chain runs
    # L1 L4 R3 R2 (M1) and L2 L3 R1 R4 (M2), so both end on the channel side.
    mirror_dummy XD0L $xl $y(0)
    mirror_dummy XD0R $xr $y(0)
    mirror_unit XM1A $xl $y(1)
    mirror_unit XM2C $xr $y(1)
    mirror_unit XM2A $xl $y(2)
    mirror_unit XM1D $xr $y(2)
    mirror_unit XM2B $xl $y(3)
    mirror_unit XM1C $xr $y(3)
    mirror_unit XM1B $xl $y(4)
    mirror_unit XM2D $xr $y(4)
    mirror_dummy XD5L $xl $y(5)
    mirror_dummy XD5R $xr $y(5)
    mirror_unit XMB1A $xl $y(6)
    mirror_unit XMB1B $xr $y(6)
    mirror_dummy XD7L $xl $y(7)
    mirror_dummy XD7R $xr $y(7)

    # CASCODE ROW
    mirror_device XM3 1 2 -2.4 $yc
    mirror_device XM4 1 2 2.4 $yc
    mirror_device XMB2 1 2 7.4 $yc
    mirror_switch XMP1 -5.0 $yc
    mirror_switch XMP2 5.0 $yc

    # CHANNEL
    # metal3 at -1.2 AVDD, -0.6 N2B, 0 N1B, 0.6 ND1, 1.2 ND2
    foreach k {0 5 7} {
        mirror_stub -1.8 1.8 $y($k)
        mirror_via via2 -1.2 $y($k)
    }
    mirror_stub -1.8 -1.05 $y(1)
    mirror_via via2 -1.2 $y(1)
    mirror_stub -0.75 1.8 $y(1)
    mirror_via via2 -0.6 $y(1)

    mirror_stub -1.8 -1.05 $y(2)
    mirror_via via2 -1.2 $y(2)
    mirror_stub 0.45 1.8 $y(2)
    mirror_via via2 0.6 $y(2)

    mirror_stub -1.8 -0.45 $y(3)
    mirror_via via2 -0.6 $y(3)
    mirror_stub -0.15 1.8 $y(3)
    mirror_via via2 0.0 $y(3)

    mirror_stub -1.8 0.15 $y(4)
    mirror_via via2 0.0 $y(4)
    mirror_stub 1.05 1.8 $y(4)
    mirror_via via2 1.2 $y(4)

    # NB0 joins MB1A and MB1B straight across
    mirror_stub -1.8 1.8 $y(6)

    mirror_track -1.2 -0.9 12.5
    mirror_track -0.6 [expr {$y(1) - 0.15}] [expr {$y(3) + 0.15}]
    mirror_track 0.0 [expr {$y(3) - 0.15}] [expr {$y(4) + 0.15}]
    mirror_track 0.6 [expr {$y(2) - 0.15}] [expr {$yc + 0.15}]
    mirror_track 1.2 [expr {$y(4) - 0.15}] [expr {$yc + 0.15}]

    # LEFT EDGE
    # N1A on -13.44 (rows 1 and 4), N2A on -12.84 (rows 2 and 3), AVDD of MB1A above
    mirror_stub -13.59 -12.04 $y(1)
    mirror_via via2 -13.44 $y(1)
    mirror_stub -13.59 -12.04 $y(4)
    mirror_via via2 -13.44 $y(4)
    mirror_track -13.44 [expr {$y(1) - 0.15}] [expr {$y(4) + 0.15}]
    mirror_stub -12.99 -12.04 $y(2)
    mirror_via via2 -12.84 $y(2)
    mirror_stub -12.99 -12.04 $y(3)
    mirror_via via2 -12.84 $y(3)
    mirror_track -12.84 [expr {$y(2) - 0.15}] [expr {$y(3) + 0.15}]
    mirror_stub -12.99 -12.04 $y(6)
    mirror_via via2 -12.84 $y(6)
    mirror_track -12.84 [expr {$y(6) - 0.15}] 12.5

    # RIGHT EDGE
    # N2C on 13.44 (rows 1 and 4), N1C on 12.84 (rows 2 and 3), NB from MB1B to MB2
    mirror_stub 12.04 13.59 $y(1)
    mirror_via via2 13.44 $y(1)
    mirror_stub 12.04 13.59 $y(4)
    mirror_via via2 13.44 $y(4)
    mirror_track 13.44 [expr {$y(1) - 0.15}] [expr {$y(4) + 0.15}]
    mirror_stub 12.04 12.99 $y(2)
    mirror_via via2 12.84 $y(2)
    mirror_stub 12.04 12.99 $y(3)
    mirror_via via2 12.84 $y(3)
    mirror_track 12.84 [expr {$y(2) - 0.15}] [expr {$y(3) + 0.15}]
    mirror_stub 12.04 12.99 $y(6)
    mirror_via via2 12.84 $y(6)
    mirror_stub 8.49 12.99 $yc
    mirror_via via2 12.84 $yc
    mirror_track 12.84 [expr {$y(6) - 0.15}] [expr {$yc + 0.15}]

    # GATE STRAPS
    foreach x [list $xl $xr] {
        foreach k {1 2 3 4} {
            mirror_gate_vias $x $y($k)
        }
        mirror_track $x [expr {$y(1) - 0.485}] [expr {$yc + 0.15}]
        mirror_via via3 $x $yc
    }
    foreach x [list [expr {$xl - 3.0}] [expr {$xr + 3.0}]] {
        mirror_gate_vias $x $y(6)
        mirror_track $x [expr {$y(6) - 0.485}] [expr {$yc + 0.87}]
        mirror_via via3 $x [expr {$yc + 0.72}]
    }

    # IIN
    layout_rect metal4 [expr {$xl - 0.15}] [expr {$yc - 0.15}] [expr {$xr + 0.15}] [expr {$yc + 0.15}]
    mirror_stub -4.845 -3.49 $yc
    layout_rect metal3 -3.74 [expr {$yc - 0.45}] -3.44 [expr {$yc + 0.15}]
    mirror_via via2 -3.59 [expr {$yc - 0.3}]
    mirror_via via3 -3.59 $yc

    # ICASC
    set yg [expr {$yc + 0.72}]
    layout_rect metal4 [expr {$xl - 3.15}] [expr {$yg - 0.15}] [expr {$xr + 3.15}] [expr {$yg + 0.15}]
    foreach {xv2 xv3 x1 x2} {-3.0 -1.9 -3.15 -1.75  3.0 1.9 1.75 3.15  8.0 7.6 7.45 8.15} {
        layout_rect metal3 $x1 [expr {$yg - 0.15}] $x2 [expr {$yg + 0.15}]
        mirror_via via2 $xv2 $yg
        mirror_via via3 $xv3 $yg
    }
    # MB2 drain to its gate and to XMP2
    layout_rect metal2 6.11 [expr {$yc + 0.1}] 6.61 [expr {$yc + 0.865}]
    mirror_stub 5.155 6.31 $yc

    # ND1 to XM3
    mirror_stub -1.31 0.75 $yc
    mirror_via via2 0.6 $yc
    # ND2 lands on XM4's source
    layout_rect metal2 1.05 [expr {$yc - 0.2}] 1.35 [expr {$yc + 0.2}]
    mirror_via via2 1.2 $yc

    # EN_A
    set ye 11.65
    layout_rect metal2 -5.1 [expr {$yc + 0.6}] -4.9 [expr {$ye + 0.15}]
    layout_rect metal2 4.9 [expr {$yc + 0.6}] 5.1 [expr {$ye + 0.15}]
    layout_rect metal2 -5.1 [expr {$ye - 0.15}] 5.1 [expr {$ye + 0.15}]

    # AVDD
    set ya 12.35
    mirror_stub -6.05 -5.155 $yc
    mirror_via via2 -5.9 $yc
    mirror_track -5.9 [expr {$yc - 0.15}] [expr {$ya + 0.15}]
    mirror_stub 4.05 4.845 $yc
    mirror_via via2 4.2 $yc
    mirror_track 4.2 [expr {$yc - 0.15}] [expr {$ya + 0.15}]
    layout_rect metal2 -12.99 [expr {$ya - 0.15}] 4.35 [expr {$ya + 0.15}]
    foreach x {-12.84 -5.9 -1.2 4.2} {
        mirror_via via2 $x $ya
    }

    # WELL AND TAPS
    layout_rect nwell -12.9 -1.7 12.9 11.3
    layout_rect nsd -12.57 -1.4 12.57 -1.1
    layout_rect nsc -12.5 -1.33 12.5 -1.17
    layout_rect metal1 -12.5 -1.45 12.5 -1.05
    layout_rect metal2 -1.35 -1.4 -1.05 -0.6
    mirror_via via1 -1.2 -1.25
    mirror_via via2 -1.2 -0.75
    # substrate tie, the only use of AVSS
    layout_rect psd -12.57 -2.6 12.57 -2.3
    layout_rect psc -12.5 -2.53 12.5 -2.37
    layout_rect metal1 -12.5 -2.65 12.5 -2.25

    # PORTS
    layout_rect metal2 3.49 [expr {$yc - 0.47}] 3.69 [expr {$yc + 0.47}]
    layout_port AVDD metal2 -12.99 [expr {$ya - 0.15}] 4.35 [expr {$ya + 0.15}] 1
    layout_port AVSS metal1 -12.5 -2.65 12.5 -2.25 2
    layout_port IIN metal4 [expr {$xl - 0.15}] [expr {$yc - 0.15}] [expr {$xr + 0.15}] [expr {$yc + 0.15}] 3
    layout_port ICASC metal4 [expr {$xl - 3.15}] [expr {$yg - 0.15}] [expr {$xr + 3.15}] [expr {$yg + 0.15}] 4
    layout_port IOUT metal2 3.49 [expr {$yc - 0.47}] 3.69 [expr {$yc + 0.47}] 5
    layout_port EN_A metal2 -5.1 [expr {$ye - 0.15}] 5.1 [expr {$ye + 0.15}] 6
}

# FINCAT_SWITCHES

# GRID

proc switches_y {level} {
    return [dict get {
        edge   -4.6
        b_x    -3.9
        b_n    -3.2
        b_nc   -2.5
        avss   -1.6
        pad_j  -1.0
        nrow    0.0
        g_r     1.3
        g_p     2.0
        g_c     2.7
        g_s     3.4
        g_pn    4.1
        g_cn    4.8
        prow    6.2
        avdd    7.8
        t_n     8.7
        t_x     9.4
        t_nc   10.1
        t_vr   10.8
        island 11.6
        cap    13.2
    } $level]
}

proc switches_slot {k} {
    return [expr {0.8 * (2 * $k - 1)}]
}

proc switches_column {j} {
    return [expr {1.6 * $j}]
}

# Eighteen slots a side, the four-finger sensor switch over slot 18 and its pad column in
# column 19, and a margin of one column
proc switches_half {} {
    return [switches_column 20]
}

# PRIMITIVES

# A wire runs 0.145 um past both end points, so that a via at either end is enclosed.
proc switches_vwire {layer x y1 y2 {width 0.24}} {
    set h [expr {$width / 2.0}]
    set ya [expr {min($y1, $y2) - 0.145}]
    set yb [expr {max($y1, $y2) + 0.145}]
    layout_rect $layer [expr {$x - $h}] $ya [expr {$x + $h}] $yb
}

proc switches_hwire {layer y x1 x2 {width 0.24}} {
    set h [expr {$width / 2.0}]
    set xa [expr {min($x1, $x2) - 0.145}]
    set xb [expr {max($x1, $x2) + 0.145}]
    layout_rect $layer $xa [expr {$y - $h}] $xb [expr {$y + $h}]
}

# Magic writes one 0.19 um cut in a 0.2 um via and one 0.42 um TopVia1 in a 0.62 um one.
proc switches_via {layer x y} {
    set h [expr {$layer eq "via5" ? 0.31 : 0.1}]
    layout_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc switches_pad {layer x y {size 0.3}} {
    set h [expr {$size / 2.0}]
    layout_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc switches_via1 {x y} {
    switches_pad m1 $x $y
    switches_via via1 $x $y
}

proc switches_via2 {x y} {
    switches_via via2 $x $y
}

proc switches_port {name index layer x y} {
    layout_port $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}] $index
}

# DEVICES
# Place devices without the generator's vias and add Metal1 and Via1 here. At w = 0.3 um the
# generator's own vias break the Metal1, Metal2 and Via1 spacing rules. The generator puts a
# cell's lower left corner at the box, and with a single gate contact the source and drain bars
# sit 0.095 um off the cell's centre, away from the gate contact.

# Every NMOS channel has its top edge 0.15 um above the row and widens downwards, so the gate
# contact and the top of the source and drain bars sit alike at any width.
proc switches_nfet {name x {w 0.3}} {
    set y [switches_y nrow]
    set x0 [format %.3fum [expr {$x - 0.405}]]
    set y0 [format %.3fum [expr {$y - 0.03 - $w}]]
    box values $x0 $y0 $x0 $y0
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l 0.13 nf 1 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    layout_rect m1 [expr {$x - 0.145}] [expr {$y + 0.40}] [expr {$x + 0.145}] [expr {$y + 0.70}]
    switches_via via1 $x [expr {$y + 0.55}]
}

# Four 0.3 um fingers centred on x: diffusion strips at x -1.02 to +1.02 um, 0.51 um apart,
# gates between them, their contacts joined on Metal1 and tapped at the gate at xg.
proc switches_nfet4 {name x xg} {
    set y [switches_y nrow]
    box values [format %.3fum [expr {$x - 1.17}]] [format %.3fum [expr {$y - 0.33}]] \
        [format %.3fum [expr {$x - 1.17}]] [format %.3fum [expr {$y - 0.33}]]
    magic::gencell sg13g2::sg13_lv_nmos $name w 0.3 l 0.13 nf 4 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    layout_rect m1 [expr {$x - 0.91}] [expr {$y + 0.40}] [expr {$x + 0.91}] [expr {$y + 0.70}]
    switches_via via1 $xg [expr {$y + 0.55}]
}

proc switches_pfet {name x w} {
    set y [switches_y prow]
    set half [expr {$w > 0.4 ? 0.575 : 0.425}]
    box values [format %.3fum [expr {$x - 0.715}]] [format %.3fum [expr {$y - 0.095 - $half}]] \
        [format %.3fum [expr {$x - 0.715}]] [format %.3fum [expr {$y - 0.095 - $half}]]
    magic::gencell sg13g2::sg13_lv_pmos $name w $w l 0.13 nf 1 \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0
    set top [expr {$w > 0.4 ? 0.55 : 0.40}]
    layout_rect m1 [expr {$x - 0.145}] [expr {$y - 0.90}] [expr {$x + 0.145}] [expr {$y - $top}]
    switches_via via1 $x [expr {$y - 0.75}]
}

# NMOS gate up to a gate-channel track
proc switches_ngate {x track} {
    set y [switches_y $track]
    switches_vwire m2 $x [expr {[switches_y nrow] + 0.55}] $y
    switches_via2 $x $y
}

# PMOS gate down to a gate-channel track
proc switches_pgate {x track} {
    set y [switches_y $track]
    switches_vwire m2 $x [expr {[switches_y prow] - 0.75}] $y
    switches_via2 $x $y
}

# NMOS and PMOS gates on one line tapped at the control track
proc switches_igate {x track} {
    switches_vwire m2 $x [expr {[switches_y nrow] + 0.55}] [expr {[switches_y prow] - 0.75}]
    switches_via2 $x [switches_y $track]
}

# NMOS source or drain down to a bottom-channel track
proc switches_nstub {x track} {
    set y0 [switches_y nrow]
    layout_rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.08}] [expr {$x + 0.13}] [expr {$y0 - 0.70}]
    switches_via via1 $x [expr {$y0 - 0.55}]
    set y [switches_y $track]
    switches_vwire m2 $x [expr {$y0 - 0.55}] $y
    switches_via2 $x $y
}

# PMOS source or drain up to a top-channel track
proc switches_pstub {x track} {
    set y0 [switches_y prow]
    layout_rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.08}] [expr {$x + 0.13}] [expr {$y0 + 0.85}]
    switches_via via1 $x [expr {$y0 + 0.70}]
    set y [switches_y $track]
    switches_vwire m2 $x [expr {$y0 + 0.70}] $y
    switches_via2 $x $y
}

proc switches_nrail {x} {
    set y0 [switches_y nrow]
    layout_rect m1 [expr {$x - 0.13}] [expr {$y0 + 0.08}] [expr {$x + 0.13}] [expr {[switches_y avss] + 0.3}]
}

proc switches_prail {x} {
    set y0 [switches_y prow]
    layout_rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.08}] [expr {$x + 0.13}] [expr {[switches_y avdd] - 0.3}]
}

# Metal1 between contact bars of one row
proc switches_bar {row x1 x2} {
    set y [switches_y $row]
    layout_rect m1 [expr {min($x1, $x2) - 0.13}] [expr {$y - 0.08}] [expr {max($x1, $x2) + 0.13}] [expr {$y + 0.08}]
}

# Column from a contact bar of one row to the other
proc switches_riser {x} {
    switches_via1 $x [switches_y nrow]
    switches_via1 $x [switches_y prow]
    switches_vwire m2 $x [switches_y nrow] [switches_y prow]
}

# ONE PATH
# One procedure draws both paths with the sign of x (path A left, path B right), so each device
# and wire of path B mirrors its path A twin about the axis through Cc. Slots 1 to 3 hold the
# hold of Cc, drawn apart. RC takes slots 4 and 5 left of the axis and RX the same slots on the
# right, drawn alike.

proc switches_path {s p} {
    set inner [expr {-0.255 * $s}]
    set outer [expr {0.255 * $s}]
    for {set k 1} {$k <= 18} {incr k} {
        set x($k) [expr {$s * [switches_slot $k]}]
        set c($k) [expr {$s * [switches_column $k]}]
    }
    set axis [expr {$s > 0 ? "X" : "C"}]

    # NMOS row
    switches_nfet MR${axis}2 $x(4)
    switches_nfet MR${axis}1 $x(5)
    switches_nfet MP${p}N1 $x(6) 0.45
    switches_nfet MP${p}N2 $x(7) 0.45
    switches_nfet MC${p}N1 $x(8) 1.0
    switches_nfet MC${p}N2 $x(9) 1.0
    switches_nfet MP${p}I1 $x(10)
    switches_nfet MC${p}I1 $x(11)
    switches_nfet MS${p}I1 $x(12)
    switches_nfet MR${p}K $x(13)
    switches_nfet MR${p}I1 $x(14)
    switches_nfet MR${p}3 $x(15)
    switches_nfet MR${p}2 $x(16)
    switches_nfet MR${p}1 $x(17)
    set xs [expr {$x(18) + 0.765 * $s}]
    set xg [expr {$xs - 0.255 * $s}]
    switches_nfet4 MS${p}N $xs $xg

    # PMOS row
    switches_pfet MP${p}P $x(6) 0.3
    switches_pfet MC${p}P $x(8) 0.3
    switches_pfet MP${p}I2 $x(10) 0.6
    switches_pfet MC${p}I2 $x(11) 0.6
    switches_pfet MS${p}I2 $x(12) 0.6
    switches_pfet MR${p}I2 $x(14) 0.6
    switches_pfet MS${p}P $x(18) 0.3

    # axis reset, RX on X or RC on NC
    switches_nrail [expr {$x(4) + $inner}]
    switches_bar nrow [expr {$x(4) + $outer}] [expr {$x(5) + $inner}]
    switches_nstub [expr {$x(5) + $outer}] [expr {$s > 0 ? "b_x" : "b_nc"}]
    switches_ngate $x(4) g_r
    switches_ngate $x(5) g_r

    # path switch, X to the path node
    switches_nstub [expr {$x(6) + $inner}] b_x
    switches_bar nrow [expr {$x(6) + $outer}] [expr {$x(7) + $inner}]
    switches_bar nrow [expr {$x(7) + $outer}] [expr {$x(8) + $inner}]
    switches_ngate $x(6) g_p
    switches_ngate $x(7) g_p
    switches_pstub [expr {$x(6) + $inner}] t_x
    switches_pstub [expr {$x(6) + $outer}] t_n
    switches_pgate $x(6) g_pn

    # calibration switch, path node to NC
    switches_bar nrow [expr {$x(8) + $outer}] [expr {$x(9) + $inner}]
    switches_nstub [expr {$x(9) + $outer}] b_nc
    switches_ngate $x(8) g_c
    switches_ngate $x(9) g_c
    switches_pstub [expr {$x(8) + $inner}] t_n
    switches_pstub [expr {$x(8) + $outer}] t_nc
    switches_pgate $x(8) g_cn

    # inverters, output on the column inside each
    foreach k {10 11 12 14} track {g_p g_c g_s g_r} {
        set column $c([expr {$k - 1}])
        switches_bar nrow [expr {$x($k) + $inner}] $column
        switches_bar prow [expr {$x($k) + $inner}] $column
        switches_riser $column
        switches_nrail [expr {$x($k) + $outer}]
        switches_prail [expr {$x($k) + $outer}]
        switches_igate $x($k) $track
    }
    switches_via2 $c(9) [switches_y g_pn]
    switches_via2 $c(10) [switches_y g_cn]
    switches_via2 $c(11) [switches_y g_pn]

    # path reset
    switches_nrail [expr {$x(15) + $inner}]
    switches_bar nrow [expr {$x(15) + $outer}] [expr {$x(16) + $inner}]
    switches_bar nrow [expr {$x(16) + $outer}] [expr {$x(17) + $inner}]
    switches_ngate $x(15) g_r
    switches_ngate $x(16) g_r
    switches_ngate $x(17) g_r

    # keeper from VR to the lower middle node, gated by the inverter beside it
    switches_ngate $x(13) g_p
    switches_via2 $c(13) [switches_y g_p]
    switches_hwire m3 [switches_y g_p] $x(13) $c(13)
    switches_bar nrow [expr {$x(13) + $inner}] $c(12)
    switches_via1 $c(12) [switches_y nrow]
    switches_vwire m2 $c(12) [switches_y nrow] [switches_y t_vr]
    switches_via2 $c(12) [switches_y t_vr]

    # middle node on the free end of the NC level
    switches_nstub [expr {$x(13) + $outer}] b_nc
    switches_hwire m3 [switches_y b_nc] [expr {$x(13) + $outer}] $c(15)
    switches_via1 $c(15) [switches_y nrow]
    switches_vwire m2 $c(15) [switches_y nrow] [switches_y b_nc]
    switches_via2 $c(15) [switches_y b_nc]

    # sensor switch at the pad edge, strips NA, pad, NA, pad, NA from the axis outwards: the
    # inner NA strip on the row bar from the path reset, the others down to the NA track, and
    # the pad strips joined on Metal3 below the row
    set xn [expr {$xs + 1.02 * $s}]
    switches_bar nrow [expr {$x(17) + $outer}] [expr {$xs - 1.02 * $s}]
    switches_ngate $xg g_s
    switches_nstub $xs b_n
    switches_nstub $xn b_n
    switches_nstub [expr {$xs - 0.51 * $s}] pad_j
    switches_nstub [expr {$xs + 0.51 * $s}] pad_j
    switches_pstub [expr {$x(18) + $inner}] t_n
    switches_pgate $x(18) g_pn

    # pad, on column 19
    set cp [expr {$s * [switches_column 19]}]
    switches_hwire m3 [switches_y pad_j] [expr {$xs - 0.51 * $s}] $cp
    switches_via2 $cp [switches_y pad_j]
    switches_bar prow [expr {$x(18) + $outer}] $cp
    switches_via1 $cp [switches_y prow]
    switches_vwire m2 $cp [switches_y pad_j] [switches_y prow]
    switches_hwire m2 [switches_y g_s] $cp [expr {$s * ([switches_half] - 0.145)}]

    # path node columns and tracks
    switches_via1 $c(7) [switches_y nrow]
    switches_vwire m2 $c(7) [switches_y b_n] [switches_y t_n]
    switches_via2 $c(7) [switches_y b_n]
    switches_via2 $c(7) [switches_y t_n]
    switches_via1 $c(17) [switches_y nrow]
    switches_vwire m2 $c(17) [switches_y nrow] [switches_y b_n]
    switches_via2 $c(17) [switches_y b_n]
    switches_hwire m3 [switches_y b_n] $c(7) $xn
    switches_hwire m3 [switches_y t_n] [expr {$x(6) + $outer}] [expr {$x(18) + $inner}]

    # X column up to the top channel
    switches_vwire m2 $c(4) [switches_y b_x] [switches_y t_x]
    switches_via2 $c(4) [switches_y b_x]
    switches_via2 $c(4) [switches_y t_x]

    # control columns from the bottom edge
    foreach j {5 6 8 14 16} track {g_r g_p g_c g_r g_s} {
        switches_vwire m2 $c($j) [switches_y edge] [switches_y $track]
        switches_via2 $c($j) [switches_y $track]
    }

    # gate-channel tracks, the calibration control on to the hold in slot 1
    switches_hwire m3 [switches_y g_r] $x(4) $c(5)
    switches_hwire m3 [switches_y g_r] $x(14) $x(17)
    switches_hwire m3 [switches_y g_p] $x(6) $x(10)
    switches_hwire m3 [switches_y g_c] $x(1) $x(11)
    switches_hwire m3 [switches_y g_s] $x(12) $xg
    switches_hwire m3 [switches_y g_pn] $x(6) $c(9)
    switches_hwire m3 [switches_y g_pn] $c(11) $x(18)
    switches_hwire m3 [switches_y g_cn] $x(8) $c(10)

    # bottom plate of Cc down to the AVSS rail
    set xs [expr {$s * ([switches_half] - 0.4)}]
    set yc [expr {[switches_y cap] + 0.4}]
    layout_rect m5 [expr {$s * 18.0}] [switches_y cap] [expr {$s * [switches_half]}] [expr {[switches_y cap] + 0.8}]
    switches_pad m4 $xs $yc 0.4
    switches_via via4 $xs $yc
    switches_vwire m4 $xs [switches_y avss] $yc 0.4
    switches_pad m2 $xs [switches_y avss] 0.4
    switches_pad m3 $xs [switches_y avss] 0.4
    switches_via via3 $xs [switches_y avss]
    switches_via via2 $xs [switches_y avss]
    switches_via via1 $xs [switches_y avss]
}

# HOLD OF CC
# HC = NOT(RC OR (CA AND CB)) and the stack from NC to VR, in slots 1 to 3 either side of the
# axis. The CA and CB legs are twins in slot 1 of their own paths, so both controls see the same
# load. The RC legs sit in slot 2 of path A, beside RC, and the stack in slots 2 and 3 of path B.
# Slot 3 of path A is empty.

proc switches_hold {} {
    for {set k 1} {$k <= 3} {incr k} {
        set a($k) [expr {-[switches_slot $k]}]
        set b($k) [switches_slot $k]
    }
    set offset 0.255 ;# source and drain off the slot's centre

    # devices
    switches_nfet MHCD2 $a(1)
    switches_nfet MHCD3 $b(1)
    switches_nfet MHCD1 $a(2)
    switches_nfet MHCN1 $b(2)
    switches_nfet MHCN2 $b(3)
    switches_pfet MHCU2 $a(1) 0.6
    switches_pfet MHCU3 $b(1) 0.6
    switches_pfet MHCU1 $a(2) 0.6

    # pull-down, HC through CA and CB in series or RC to AVSS
    switches_bar nrow [expr {$a(1) + $offset}] [expr {$b(1) - $offset}]
    switches_nrail [expr {$b(1) + $offset}]
    switches_bar nrow [expr {$a(1) - $offset}] [expr {$a(2) + $offset}]
    switches_nrail [expr {$a(2) - $offset}]

    # pull-up, RC from AVDD to HCU, then CA and CB in parallel to HC
    switches_bar prow [expr {$a(1) + $offset}] [expr {$b(1) - $offset}]
    switches_prail [expr {$a(2) - $offset}]
    switches_pstub [expr {$a(1) + $offset}] t_n
    switches_pstub [expr {$a(2) + $offset}] t_n
    switches_hwire m3 [switches_y t_n] [expr {$a(2) + $offset}] [expr {$a(1) + $offset}]

    # inputs
    switches_igate $a(1) g_c
    switches_igate $b(1) g_c
    switches_igate $a(2) g_r
    switches_hwire m3 [switches_y g_r] $a(2) [expr {-[switches_slot 4]}]

    # HC, on the free stretch of the RC level
    set column [expr {-[switches_column 1]}]
    switches_bar prow [expr {$a(1) - $offset}] $column
    switches_riser $column
    switches_via2 $column [switches_y g_r]
    set column [switches_column 1]
    switches_bar prow [expr {$b(1) + $offset}] $column
    switches_via1 $column [switches_y prow]
    switches_vwire m2 $column [switches_y g_r] [switches_y prow]
    switches_via2 $column [switches_y g_r]
    switches_ngate $b(2) g_r
    switches_ngate $b(3) g_r
    switches_hwire m3 [switches_y g_r] [expr {-[switches_column 1]}] $b(3)

    # stack from NC to VR, and the VR column from the bottom edge to the keepers' track
    switches_nstub [expr {$b(2) - $offset}] b_nc
    switches_bar nrow [expr {$b(2) + $offset}] [expr {$b(3) - $offset}]
    set column [switches_column 3]
    switches_bar nrow [expr {$b(3) + $offset}] $column
    switches_via1 $column [switches_y nrow]
    switches_vwire m2 $column [switches_y edge] [switches_y t_vr]
    switches_via2 $column [switches_y t_vr]
}

# CELL
# Cc on top, then the top channel, the PMOS row with AVDD, the gate channel, the NMOS row with
# AVSS and the bottom channel. Devices sit in slots at x = 0.8 (2k - 1) um with Metal2 columns
# at x = 1.6 j um between them. Metal2 runs vertically and Metal3 horizontally.

proc draw_fincat_switches {} {
    box values 0 0 0 0
    set half [switches_half]

    # Cc, top plate on NC and bottom plate to AVSS. Raise the generator's size limit of 30 um,
    # since the kit's MIM rules allow 75 um a side.
    box values -18.85um [switches_y cap]um -18.85um [switches_y cap]um
    magic::gencell sg13g2::cap_cmim XCC w 36.5 l 36.5 wmax 40 lmax 40 doports 0

    switches_path -1 A
    switches_path 1 B
    switches_hold

    # rails with their ties
    set ya [switches_y avss]
    layout_rect m1 -$half [expr {$ya - 0.3}] $half [expr {$ya + 0.3}]
    layout_rect psd [expr {0.2 - $half}] [expr {$ya - 0.2}] [expr {$half - 0.2}] [expr {$ya + 0.2}]
    layout_rect psc [expr {0.4 - $half}] [expr {$ya - 0.08}] [expr {$half - 0.4}] [expr {$ya + 0.08}]
    set yd [switches_y avdd]
    layout_rect nwell [expr {1.0 - $half}] [expr {[switches_y prow] - 0.9}] [expr {$half - 1.0}] [expr {$yd + 0.6}]
    layout_rect m1 -$half [expr {$yd - 0.3}] $half [expr {$yd + 0.3}]
    layout_rect nsd [expr {1.4 - $half}] [expr {$yd - 0.2}] [expr {$half - 1.4}] [expr {$yd + 0.2}]
    layout_rect nsc [expr {1.6 - $half}] [expr {$yd - 0.08}] [expr {$half - 1.6}] [expr {$yd + 0.08}]

    # X tracks and port
    set xx [expr {[switches_slot 6] + 0.255}]
    switches_hwire m3 [switches_y b_x] -$xx $xx
    switches_hwire m3 [switches_y t_x] -$xx $xx
    switches_vwire m2 0 [switches_y edge] [switches_y b_x]
    switches_via2 0 [switches_y b_x]

    # NC tracks and the axis column up to the top plate
    set xnc [expr {[switches_slot 9] + 0.255}]
    switches_hwire m3 [switches_y b_nc] -$xnc $xnc
    set xnc [expr {[switches_slot 8] + 0.255}]
    switches_hwire m3 [switches_y t_nc] -$xnc $xnc
    set yi [switches_y island]
    switches_vwire m2 0 [switches_y b_nc] $yi
    switches_via2 0 [switches_y b_nc]
    switches_via2 0 [switches_y t_nc]
    switches_pad m3 0 $yi 0.4
    switches_pad m4 0 $yi 0.4
    switches_via via2 0 $yi
    switches_via via3 0 $yi
    switches_pad m5 0 $yi 1.64
    switches_via via4 0 $yi
    switches_via via5 0 $yi
    layout_rect m6 -0.82 [expr {$yi - 0.82}] 0.82 [expr {[switches_y cap] + 1.6}]

    # VR track of the keepers and the hold
    set xvr [switches_column 12]
    switches_hwire m3 [switches_y t_vr] -$xvr $xvr

    # ports, in the order of the schematic
    set edge [switches_y edge]
    set side [expr {$half - 0.2}]
    switches_port AVDD 1 m1 -$side $yd
    switches_port AVSS 2 m1 -$side $ya
    switches_port X 3 m2 0 $edge
    switches_port VR 4 m2 [switches_column 3] $edge
    switches_port PADA 5 m2 -$side [switches_y g_s]
    switches_port PADB 6 m2 $side [switches_y g_s]
    switches_port RX 7 m2 [switches_column 5] $edge
    switches_port RA 8 m2 [expr {-[switches_column 14]}] $edge
    switches_port RB 9 m2 [switches_column 14] $edge
    switches_port RC 10 m2 [expr {-[switches_column 5]}] $edge
    switches_port PA 11 m2 [expr {-[switches_column 6]}] $edge
    switches_port PB 12 m2 [switches_column 6] $edge
    switches_port SA 13 m2 [expr {-[switches_column 16]}] $edge
    switches_port SB 14 m2 [switches_column 16] $edge
    switches_port CA 15 m2 [expr {-[switches_column 8]}] $edge
    switches_port CB 16 m2 [switches_column 8] $edge
}

# FINCAT_COMPARATOR

# Wires are 0.3 um wide and run to the far edge of the 0.4 um pads at their ends
proc comparator_hwire {layer y x1 x2} {
    set xa [expr {min($x1, $x2) - 0.2}]
    set xb [expr {max($x1, $x2) + 0.2}]
    layout_rect $layer $xa [expr {$y - 0.15}] $xb [expr {$y + 0.15}]
}

proc comparator_vwire {layer x y1 y2} {
    set ya [expr {min($y1, $y2) - 0.2}]
    set yb [expr {max($y1, $y2) + 0.2}]
    layout_rect $layer [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb
}

# Via stack from metal level lo up to metal level hi, one cut a level
proc comparator_via {x y lo hi} {
    for {set level $lo} {$level < $hi} {incr level} {
        set upper [expr {$level + 1}]
        layout_rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        layout_rect m$upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        layout_rect v$level [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# Device centred on (x, y) with metal1 only on its terminals, which leaves metal2 and up free
proc comparator_device {name type w l x y {orient ""}} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    switch -- $orient {
        rotate {clockwise 90}
        flip {sideways}
    }
    lassign [box values] x1 y1 x2 y2
    move to [expr {$x - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
}

# Well or substrate tie
proc comparator_tap {kind x1 y1 x2 y2} {
    layout_rect ${kind}sd $x1 $y1 $x2 $y2
    layout_rect ${kind}sc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    layout_rect m1 $x1 $y1 $x2 $y2
}

# Small devices take their vias 0.9 um either side of the centre, clear of the gate contacts
proc comparator_small_drain {x y w} {
    set half [expr {min(0.13, ($w - 0.14) / 2.0)}]
    layout_rect m1 [expr {$x - 1.1}] [expr {$y - $half}] [expr {$x - 0.2}] [expr {$y + $half}]
}

proc comparator_small_source {x y w} {
    set half [expr {min(0.13, ($w - 0.14) / 2.0)}]
    layout_rect m1 [expr {$x + 0.2}] [expr {$y - $half}] [expr {$x + 1.1}] [expr {$y + $half}]
}

# The unused gate contact on the other side is widened to the minimum metal1 area
proc comparator_small_gate {x y w side} {
    set gy [expr {$y + $side * ($w / 2.0 + 0.34)}]
    layout_rect m1 [expr {$x - 0.2}] [expr {$gy - 0.2}] [expr {$x + 0.2}] [expr {$gy + 0.2}]
    set other [expr {$y - $side * ($w / 2.0 + 0.22)}]
    layout_rect m1 [expr {$x - 0.3}] [expr {$other - 0.08}] [expr {$x + 0.3}] [expr {$other + 0.08}]
    return $gy
}

proc draw_fincat_comparator {} {
    set saved_units [units]
    units microns

    # ROW CENTRES
    set y_row1 24.4
    set y_row2 20.8
    set y_pair 15.0
    set y_load 7.6
    set y_small 17.2
    set pitch_unit 3.8
    set pitch_pair 2.6
    set pitch_load 2.0

    # PMOS UNITS ON AVDD
    set row1 {XMT1 XMT2 XMT3 XMT4 XMB0 XMP6}
    set row2 {XMT5 XMT6 XMT7 XMT8 XMP7}
    set i 0
    foreach name $row1 {
        comparator_device $name pmos 2 2 [expr {2.0 + $i * $pitch_unit}] $y_row1
        incr i
    }
    set i 0
    foreach name $row2 {
        comparator_device $name pmos 2 2 [expr {2.0 + $i * $pitch_unit}] $y_row2
        incr i
    }

    # INPUT PAIR, ABBA BETWEEN DUMMIES
    set pair {DUMP1 XM1A XM2A XM2B XM1B DUMP2}
    set i 0
    foreach name $pair {
        comparator_device $name pmos 3 0.8 [expr {2.0 + $i * $pitch_pair}] $y_pair
        incr i
    }

    # MIRROR LOAD, ABBA BETWEEN DUMMIES, THEN MN5
    set load {DUMN1 XM3A XM4A XM4B XM3B DUMN2 XMN5 DUMN3}
    set i 0
    foreach name $load {
        comparator_device $name nmos 0.7 6 [expr {2.0 + $i * $pitch_load}] $y_load rotate
        incr i
    }

    # SMALL DEVICES
    comparator_device XMEN_P pmos 0.5 0.13 20.4 $y_row2
    comparator_device XMEN_O pmos 0.5 0.13 23.0 $y_row2
    comparator_device XMEI_P pmos 0.3 0.13 25.6 $y_row2
    comparator_device XMOP pmos 1 0.13 28.2 $y_row2
    comparator_device XMEN_D nmos 0.5 0.13 20.4 $y_small flip
    comparator_device XMEN_N nmos 0.3 0.13 23.0 $y_small
    comparator_device XMEI_N nmos 0.3 0.13 25.6 $y_small
    comparator_device XMON nmos 0.5 0.13 28.2 $y_small

    # MILLER CAPACITOR
    box values 24.0um 10.0um 24.0um 10.0um
    magic::gencell sg13g2::cap_cmim XCM w 4 l 4 doports 0

    # WELLS AND TIES
    layout_rect nwell 0.0 18.9 30.2 27.0
    layout_rect nwell 0.3 12.0 16.5 16.9
    comparator_tap n 0.6 26.3 29.9 26.72
    comparator_tap n 19.3 22.3 29.9 22.72
    comparator_tap n 0.6 12.3 16.0 12.72
    comparator_tap p 0.6 3.4 29.9 3.82
    comparator_tap p 18.6 16.0 29.9 16.42
    layout_rect m1 29.6 22.3 29.9 26.72
    layout_rect m1 29.6 3.4 29.9 16.42

    # AVDD UNIT ROWS
    foreach y [list $y_row1 $y_row2] names [list $row1 $row2] {
        for {set i 0} {$i < [llength $names]} {incr i} {
            set x [expr {2.0 + $i * $pitch_unit}]
            comparator_via $x [expr {$y + 1.22}] 1 3
            comparator_via [expr {$x + 1.19}] [expr {$y + 0.45}] 1 3
        }
        comparator_hwire m3 [expr {$y + 1.22}] 2.0 19.5
        comparator_hwire m3 [expr {$y + 0.45}] 3.19 18.39
    }
    comparator_hwire m3 [expr {$y_row1 + 1.22}] 19.5 21.0
    comparator_hwire m3 [expr {$y_row1 + 0.45}] 18.39 22.19
    comparator_via 18.39 26.51 1 4
    comparator_vwire m4 18.39 26.51 [expr {$y_row2 + 0.45}]
    comparator_via 18.39 [expr {$y_row1 + 0.45}] 3 4
    comparator_via 18.39 [expr {$y_row2 + 0.45}] 3 4

    # TAIL
    set y_drain1 [expr {$y_row1 - 0.45}]
    set y_drain2 [expr {$y_row2 - 0.7}]
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {0.81 + $i * $pitch_unit}]
        comparator_via $x $y_drain1 1 3
        comparator_via $x $y_drain2 1 3
    }
    comparator_hwire m3 $y_drain1 0.81 12.21
    comparator_hwire m3 $y_drain2 0.81 12.21
    set y_tail [expr {$y_pair + 0.8}]
    for {set i 0} {$i < 6} {incr i} {
        comparator_via [expr {2.59 + $i * $pitch_pair}] $y_tail 1 3
    }
    comparator_hwire m3 $y_tail 0.81 15.59
    comparator_via 0.81 12.51 1 4
    comparator_via 0.81 $y_tail 3 4
    comparator_via 0.81 $y_drain2 3 4
    comparator_via 0.81 $y_drain1 3 4
    comparator_vwire m4 0.81 12.51 $y_drain1

    # Pair dummies sit in the TAIL well, so every terminal goes to TAIL. Diffusion on AVDD
    # there would be forward biased against the well.
    foreach x [list 2.0 [expr {2.0 + 5 * $pitch_pair}]] {
        layout_rect m1 [expr {$x - 0.72}] [expr {$y_pair - 0.15}] [expr {$x + 0.72}] [expr {$y_pair + 0.15}]
        layout_rect m1 [expr {$x + 0.2}] [expr {$y_pair + 1.3}] [expr {$x + 0.72}] [expr {$y_pair + 1.8}]
    }

    # INPUTS
    set y_inp [expr {$y_pair + 1.72}]
    set y_inm [expr {$y_pair - 1.72}]
    foreach x {4.6 12.4} {
        comparator_via $x $y_inp 1 3
        comparator_via [expr {$x - 0.59}] $y_pair 1 3
    }
    foreach x {7.2 9.8} {
        comparator_via $x $y_inm 1 3
        comparator_via [expr {$x - 0.59}] [expr {$y_pair - 0.8}] 1 3
    }
    comparator_hwire m3 $y_inp 0.5 12.4
    comparator_hwire m3 $y_inm 0.5 9.8

    # D1
    set y_d1 [expr {$y_load + 3.8}]
    foreach x {4.0 10.0} {
        layout_rect m1 [expr {$x - 0.13}] [expr {$y_load + 3.0}] [expr {$x + 0.13}] [expr {$y_d1 + 0.2}]
        comparator_via $x $y_d1 1 3
    }
    foreach x {4.0 6.0 8.0 10.0} {
        comparator_via [expr {$x + 0.57}] $y_load 1 3
    }
    comparator_hwire m3 $y_d1 3.0 10.0
    comparator_hwire m3 $y_load 3.0 10.57
    comparator_hwire m3 $y_pair 3.0 11.81
    foreach y [list $y_load $y_d1 $y_pair] {
        comparator_via 3.0 $y 3 4
    }
    comparator_vwire m4 3.0 $y_load $y_pair

    # N1
    set y_n1_load [expr {$y_load + 3.19}]
    set y_n1_pair [expr {$y_pair - 0.8}]
    set y_n1_gate [expr {$y_load - 1.0}]
    foreach x {6.0 8.0} {
        comparator_via $x $y_n1_load 1 3
    }
    comparator_hwire m3 $y_n1_load 6.0 11.2
    comparator_via 14.57 $y_n1_gate 1 3
    comparator_hwire m3 $y_n1_gate 11.2 14.57
    comparator_hwire m3 $y_n1_pair 6.61 22.1
    foreach y [list $y_n1_gate $y_n1_load $y_n1_pair] {
        comparator_via 11.2 $y 3 4
    }
    comparator_vwire m4 11.2 $y_n1_gate $y_n1_pair
    comparator_via 22.1 $y_n1_pair 3 5
    comparator_via 22.1 $y_small 1 4
    comparator_vwire m4 22.1 $y_n1_pair $y_small

    # N1 TO THE TOP PLATE THROUGH TOPVIA1
    layout_rect m5 21.6 12.9 22.8 14.6
    layout_rect v5 22.12 13.08 22.74 13.70
    layout_rect m6 21.6 12.76 24.9 14.4

    # LOAD SOURCES AND DUMMIES TO AVSS
    for {set i 0} {$i < [llength $load]} {incr i} {
        set x [expr {2.0 + $i * $pitch_load}]
        layout_rect m1 [expr {$x - 0.13}] 3.6 [expr {$x + 0.13}] [expr {$y_load - 3.1}]
    }
    foreach x {2.0 12.0 16.0} {
        layout_rect m1 [expr {$x - 0.13}] [expr {$y_load - 3.2}] [expr {$x + 0.13}] [expr {$y_load + 3.2}]
        layout_rect m1 [expr {$x - 0.65}] [expr {$y_load - 3.32}] [expr {$x + 0.65}] [expr {$y_load - 2.9}]
    }

    # N2
    set y_n2_load [expr {$y_load + 3.19}]
    comparator_via 14.0 $y_n2_load 1 3
    comparator_hwire m3 $y_n2_load 14.0 17.0
    comparator_via 17.0 $y_n2_load 3 4
    comparator_via 16.01 $y_drain2 1 3
    comparator_hwire m3 $y_drain2 16.01 22.1
    comparator_via 17.0 $y_drain2 3 4
    comparator_vwire m4 17.0 $y_n2_load $y_drain2
    comparator_via 17.0 11.5 4 5
    layout_rect m5 16.8 11.35 24.2 11.65
    comparator_via 19.81 $y_drain1 1 3
    comparator_hwire m3 $y_drain1 19.81 22.1
    comparator_via 22.1 $y_drain1 3 4
    comparator_via 22.1 $y_row2 1 4
    comparator_vwire m4 22.1 $y_row2 $y_drain1
    comparator_vwire m3 22.1 19.5 $y_row2
    comparator_hwire m3 19.5 22.1 28.2
    comparator_via 28.2 19.5 2 3

    # IBIAS
    comparator_via 16.01 $y_drain1 1 4
    comparator_vwire m4 16.01 $y_small $y_drain1
    comparator_via 16.01 $y_small 3 4
    comparator_hwire m3 $y_small 16.01 21.3
    comparator_via 21.3 $y_small 1 3

    # PG
    comparator_via 19.5 $y_row2 1 4
    comparator_vwire m4 19.5 $y_row2 [expr {$y_row1 + 1.22}]
    comparator_via 19.5 [expr {$y_row1 + 1.22}] 3 4
    comparator_via 19.5 [expr {$y_row2 + 1.22}] 3 4
    comparator_via 19.5 $y_small 1 2
    comparator_vwire m2 19.5 $y_small $y_row2

    # SMALL DEVICE TERMINALS
    foreach {x w} {20.4 0.5 23.0 0.5 25.6 0.3 28.2 1} {
        comparator_small_drain $x $y_row2 $w
        comparator_small_source $x $y_row2 $w
        comparator_vwire m1 [expr {$x + 0.9}] $y_row2 22.3
        set gate_p($x) [comparator_small_gate $x $y_row2 $w -1]
        comparator_via $x $gate_p($x) 1 2
    }
    foreach {x w} {20.4 0.5 23.0 0.3 25.6 0.3 28.2 0.5} {
        comparator_small_drain $x $y_small $w
        comparator_small_source $x $y_small $w
        set gate_n($x) [comparator_small_gate $x $y_small $w 1]
        comparator_via $x $gate_n($x) 1 2
    }
    foreach x {23.0 25.6 28.2} {
        comparator_vwire m1 [expr {$x + 0.9}] 16.2 $y_small
    }

    # EN_A
    set y_en 18.8
    comparator_vwire m2 20.4 $gate_n(20.4) $gate_p(20.4)
    comparator_vwire m2 23.0 $y_en $gate_p(23.0)
    comparator_vwire m2 25.6 $gate_n(25.6) $gate_p(25.6)
    foreach x {20.4 23.0 25.6} {
        comparator_via $x $y_en 2 3
    }
    comparator_hwire m3 $y_en 20.4 29.9

    # ENB
    comparator_via 24.7 $y_row2 1 2
    comparator_via 24.7 $y_small 1 2
    comparator_vwire m2 24.7 $y_small $y_row2
    comparator_via 23.0 $gate_n(23.0) 2 3
    comparator_hwire m3 $gate_n(23.0) 23.0 24.7
    comparator_via 24.7 $gate_n(23.0) 2 3
    layout_rect m2 24.5 [expr {$y_small - 0.2}] 24.9 [expr {$gate_n(23.0) + 0.2}]

    # OUTPUT INVERTER
    comparator_vwire m2 28.2 $gate_n(28.2) $gate_p(28.2)
    layout_rect m2 28.0 19.3 28.4 [expr {$gate_p(28.2) + 0.2}]
    comparator_via 27.3 $y_row2 1 2
    comparator_via 27.3 $y_small 1 2
    comparator_vwire m2 27.3 $y_small $y_row2

    # PORTS
    layout_port AVDD m1 1.0 26.3 2.0 26.72 1
    layout_port AVSS m1 1.0 3.4 2.0 3.82 2
    layout_port INP m3 0.3 [expr {$y_inp - 0.15}] 0.9 [expr {$y_inp + 0.15}] 3
    layout_port INM m3 0.3 [expr {$y_inm - 0.15}] 0.9 [expr {$y_inm + 0.15}] 4
    layout_port IBIAS m3 17.6 [expr {$y_small - 0.15}] 18.2 [expr {$y_small + 0.15}] 5
    layout_port EN_A m3 29.5 [expr {$y_en - 0.15}] 30.1 [expr {$y_en + 0.15}] 6
    layout_port OUT m2 27.15 18.2 27.45 18.6 7

    select clear
    units {*}$saved_units
}

foreach cell $cells {
    load $cell -silent
    draw_$cell
    select top cell
    gds write $out/$cell.gds
    puts "fincat_cells: wrote $out/$cell.gds"
}
quit -noprompt

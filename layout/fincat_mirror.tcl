source [file join [file dirname [info script]] common.tcl]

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

layout_write fincat_mirror
quit -noprompt

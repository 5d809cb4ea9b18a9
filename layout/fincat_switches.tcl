source [file join [file dirname [info script]] common.tcl]

# GRID

proc switches_y {level} {
    return [dict get {
        edge   -4.6
        b_x    -3.9
        b_n    -3.2
        b_nc   -2.5
        avss   -1.6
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

# Eighteen slots a side and a margin of one column
proc switches_half {} {
    return [switches_column 19]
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
    switches_nfet MS${p}N $x(18) 0.9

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

    # sensor switch at the pad edge
    switches_bar nrow [expr {$x(17) + $outer}] [expr {$x(18) + $inner}]
    switches_ngate $x(18) g_s
    switches_pstub [expr {$x(18) + $inner}] t_n
    switches_pgate $x(18) g_pn

    # pad, on the outermost column
    switches_bar nrow [expr {$x(18) + $outer}] $c(18)
    switches_bar prow [expr {$x(18) + $outer}] $c(18)
    switches_riser $c(18)
    switches_hwire m2 [switches_y g_s] $c(18) [expr {$s * ([switches_half] - 0.145)}]

    # path node columns and tracks
    switches_via1 $c(7) [switches_y nrow]
    switches_vwire m2 $c(7) [switches_y b_n] [switches_y t_n]
    switches_via2 $c(7) [switches_y b_n]
    switches_via2 $c(7) [switches_y t_n]
    switches_via1 $c(17) [switches_y nrow]
    switches_vwire m2 $c(17) [switches_y nrow] [switches_y b_n]
    switches_via2 $c(17) [switches_y b_n]
    switches_hwire m3 [switches_y b_n] $c(7) $c(17)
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
    switches_hwire m3 [switches_y g_s] $x(12) $x(18)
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

layout_write fincat_switches
quit -noprompt

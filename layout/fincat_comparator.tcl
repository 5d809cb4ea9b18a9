source [file join [file dirname [info script]] common.tcl]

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

layout_write fincat_comparator
quit -noprompt

# Shared procedures of the layout scripts. Each cell's script sources this file, defines
# draw_CELL and ends with layout_write CELL; FINCAT_OUT picks another output folder.
drc off
snap internal
set root [file normalize [file dirname [info script]]/..]
set out [expr {[info exists ::env(FINCAT_OUT)] ? $::env(FINCAT_OUT) : "$root/build/layout"}]
file mkdir $out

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

proc layout_write {cell} {
    global out
    load $cell -silent
    draw_$cell
    select top cell
    gds write $out/$cell.gds
    puts "layout: wrote $out/$cell.gds"
}

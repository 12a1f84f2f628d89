# Drawing procedures shared by layout/sram_cell.tcl and layout/sram_precharge.tcl (sourced by both, from the
# project's root): units, the mirror about the block's centre line XM (each script sets XM), rectangles,
# kit devices placed by the centre of their diffusion, contacts, vias and labels.

proc u {x} { return [expr {round($x * 200)}] }   ;# um -> internal units (5 nm)
proc mx {x} { return [expr {2 * $::XM - $x}] }   ;# mirror about the centre line

# paint one rectangle (um)
proc rect {layer x1 y1 x2 y2} {
    box [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
# paint a rectangle and its mirror image about XM (the cell's symmetry)
proc mrect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mx $x2] $y1 [mx $x1] $y2
}

# place a kit device so that the centre of its diffusion is at (cx, cy); the generated cell is first
# made at a free spot, its diffusion read back, then moved
proc dev {name type diff cx cy args} {
    box -40000 -40000 -40000 -40000
    magic::gencell sky130::$type $name nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0 {*}$args
    select cell $name
    lassign [box values] bx1 by1
    box values -60000 -60000 -20000 -20000
    select clear
    select area $diff
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    select cell $name
    move to [expr {$bx1 + [u $cx] - ($dx1 + $dx2) / 2}] [expr {$by1 + [u $cy] - ($dy1 + $dy2) / 2}]
    select clear
}
# li1 columns of a device's source/drain contacts (diffusion centre cx): left and right
proc colL {cx} { return [list [expr {$cx - 0.305}] [expr {$cx - 0.135}]] }
proc colR {cx} { return [list [expr {$cx + 0.135}] [expr {$cx + 0.305}]] }

# li1 -> met1 contact, 0.17 square, with its met1 (0.03 / 0.06 enclosure)
proc mcon {x1 y1} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x1 + 0.23}] [expr {$y1 + 0.20}]
    rect mcon $x1 $y1 [expr {$x1 + 0.17}] [expr {$y1 + 0.17}]
}
# met1 -> met2 via: a 0.26 square via1 area (one 0.15 cut) with met1 reaching 0.03 further in y
# (0.085 end enclosure, via.5a); met2 is the track itself
proc via1 {x1 y1} {
    rect metal1 $x1 [expr {$y1 - 0.03}] [expr {$x1 + 0.26}] [expr {$y1 + 0.29}]
    rect via1 $x1 $y1 [expr {$x1 + 0.26}] [expr {$y1 + 0.26}]
}
# poly contact at (cx, cy): 0.17 licon, poly pad 0.33 square, li1 pad 0.33 x 0.17
proc pcon {cx cy} {
    rect poly [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$cy + 0.165}]
    rect li   [expr {$cx - 0.165}] [expr {$cy - 0.085}] [expr {$cx + 0.165}] [expr {$cy + 0.085}]
    rect polycont [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
}

# a port label at (x, y) on LAYER
proc port_label {name layer x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}
# a plain label (no port), so that the net's name survives extraction
proc net_label {name layer x y} {
    box [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
}

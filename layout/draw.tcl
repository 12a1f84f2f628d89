# ------------------------------------------------------------------------------------------------------------
# draw.tcl: drawing procedures shared by the block scripts
# ------------------------------------------------------------------------------------------------------------
# Sourced from the project's root; each script sets XM, its centre line.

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

# ---------------------------------------------------------------- drawn devices (sram_sa)
# Procedures below place by centres (um) and draw devices from raw layers rather than kit cells, so that
# neighbouring fingers can share a diffusion.

# li1 -> met1 contact centred at (x, y): met1 0.06 beyond the cut in x, 0.03 in y
proc mcon_at {x y} {
    rect li     [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
# met1 -> met2 via centred at (x, y): 0.26 via1 area, both metals 0.03 beyond it in y (via.5a, m2.5)
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# gate contact centred at (x, y): poly 0.27 x 0.33, li1 0.17 x 0.33 (for vertical li1 stubs)
proc gpad {x y} {
    rect poly     [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li       [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
# vertical gate line of length L centred on x, from y1 to y2
proc gate_line {x l y1 y2} {
    rect poly [expr {$x - $l / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $l / 2.0}] [expr {max($y1, $y2)}]
}
# one diffusion island of height w from yb: source/drain strips at the x of STRIPS (contact and li1 column,
# diffusion 0.145 beyond the outer ones), gates {x l} between them, poly 0.13 past the diffusion;
# CHAN is the channel layer (nmos, pmos, pmoshvt)
proc island {diff chan yb w strips gates} {
    set yt [expr {$yb + $w}]
    set cont [expr {$diff eq "ndiff" ? "ndiffc" : "pdiffc"}]
    rect $diff [expr {[lindex $strips 0] - 0.145}] $yb [expr {[lindex $strips end] + 0.145}] $yt
    foreach s $strips {
        rect $cont [expr {$s - 0.085}] [expr {$yb + 0.06}] [expr {$s + 0.085}] [expr {$yt - 0.06}]
        rect li    [expr {$s - 0.085}] [expr {$yb - 0.02}] [expr {$s + 0.085}] [expr {$yt + 0.02}]
    }
    foreach g $gates {
        lassign $g x l
        gate_line $x $l [expr {$yb - 0.13}] [expr {$yt + 0.13}]
        rect $chan [expr {$x - $l / 2.0}] $yb [expr {$x + $l / 2.0}] $yt
    }
}
# tap rail (kind p or n) under a met1 rail: diffusion, contacts, li1, mcons
proc tap_rail {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psubdiff; set c psubdiffcont } else { set d nsubdiff; set c nsubdiffcont }
    rect $d $x1 $y1 $x2 $y2
    rect $c [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}

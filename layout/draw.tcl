# ------------------------------------------------------------------------------------------------------------
# draw.tcl: drawing procedures shared by the block scripts
# ------------------------------------------------------------------------------------------------------------
# Sourced from the project's root. Coordinates in um; a script that mirrors sets X_CENTRE.

# ================================================================ units and rectangles
proc internal {x} { return [expr {round($x * 200)}] }      ;# um to internal units (5 nm)
proc on_grid  {x} { expr {round($x * 200.0) / 200.0} }      ;# um, snapped to 5 nm
proc mirror   {x} { return [expr {2 * $::X_CENTRE - $x}] }  ;# about the centre line
proc middle   {span} { expr {round(([lindex $span 0] + [lindex $span 1]) * 100.0) / 200.0} }
proc max_of   {args} { tcl::mathfunc::max {*}$args }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}
# a rectangle and its mirror image
proc mirrored_rect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [mirror $x2] $y1 [mirror $x1] $y2
}
# centre snapped to the grid, so that a cut keeps its size
proc square {layer x y side} {
    set x [on_grid $x]
    set y [on_grid $y]
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ================================================================ contacts by lower-left corner
# li1 columns of a kit device's source and drain contacts (diffusion centre x)
proc contacts_left  {x} { return [list [expr {$x - 0.305}] [expr {$x - 0.135}]] }
proc contacts_right {x} { return [list [expr {$x + 0.135}] [expr {$x + 0.305}]] }

# mcon 0.17 with its met1 (0.06 / 0.03 enclosure)
proc mcon {x1 y1} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x1 + 0.23}] [expr {$y1 + 0.20}]
    rect mcon $x1 $y1 [expr {$x1 + 0.17}] [expr {$y1 + 0.17}]
}
# via1 area 0.26 with met1 0.03 further in y (via.5a); the met2 is the track
proc via1 {x1 y1} {
    rect metal1 $x1 [expr {$y1 - 0.03}] [expr {$x1 + 0.26}] [expr {$y1 + 0.29}]
    rect via1 $x1 $y1 [expr {$x1 + 0.26}] [expr {$y1 + 0.26}]
}

# ================================================================ contacts by centre
# poly contact: poly 0.33 square, li1 0.33 x 0.17
proc poly_contact {x y} {
    rect poly     [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect li       [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
# gate contact for a vertical li1 stub: poly 0.27 x 0.33, li1 0.17 x 0.33
proc gate_pad {x y} {
    rect poly     [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect li       [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}
# mcon with li1 0.17 and met1 0.29 x 0.23
proc mcon_at {x y} {
    rect li     [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}
# via1 area 0.26, both metals 0.03 beyond it in y (via.5a, m2.5)
proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# cut areas alone; via1 0.32 keeps 0.085 enclosure on every side (via.5a)
proc mcon_square {x y} { square mcon $x $y 0.17 ; square metal1 $x $y 0.29 }
proc via1_square {x y} { square via1 $x $y 0.32 }
proc via2_square {x y} { square via2 $x $y 0.37 }
proc via3_square {x y} { square via3 $x $y 0.40 }

# ================================================================ taps
# tap rail of KIND p or n under a met1 rail: diffusion, contacts, li1, mcons
proc tap_rail {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diffusion psubdiff; set contact psubdiffcont } else { set diffusion nsubdiff; set contact nsubdiffcont }
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li       [expr {$x1 + 0.04}] [expr {$y1 + 0.04}] [expr {$x2 - 0.04}] [expr {$y2 - 0.04}]
    rect mcon     [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect metal1 $x1 $y1 $x2 $y2
}
# one-contact tap of KIND p or n: diffusion, licon, li1, mcon
proc tap_contact {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set diffusion psubdiff; set contact psubdiffcont } else { set diffusion nsubdiff; set contact nsubdiffcont }
    rect $diffusion $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    square $contact $x $y 0.17
    rect locali $x1 $y1 $x2 $y2
    square mcon $x $y 0.17
}

# ================================================================ labels
proc port_label {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
    port make
}
# plain label: the net's name survives extraction
proc net_label {name layer x y} {
    box values [internal $x] [internal $y] [internal $x] [internal $y]
    label $name c $layer
}
# port label on an area
proc port_area {name layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name center $layer
    port make
}

# ================================================================ kit devices
# Place a generated device with its diffusion centred at (x, y): made at a free spot, its diffusion read
# back, then moved.
proc device_at {name type diffusion x y args} {
    box -40000 -40000 -40000 -40000
    magic::gencell sky130::$type $name nf 1 m 1 guard 0 viasrc 0 viadrn 0 viagate 0 {*}$args
    select cell $name
    lassign [box values] cell_x1 cell_y1
    box values -60000 -60000 -20000 -20000
    select clear
    select area $diffusion
    lassign [select bbox] x1 y1 x2 y2
    select clear
    select cell $name
    move to [expr {$cell_x1 + [internal $x] - ($x1 + $x2) / 2}] [expr {$cell_y1 + [internal $y] - ($y1 + $y2) / 2}]
    select clear
}

# Place a one-finger MOSFET (li1-only gate pad on top) with its diffusion centred at (x, y) in cell TOP,
# turned by ORIENT; record the diffusion in DIFFUSION(name) and the li1 gate pad in PAD(name).
proc place_device {name model w l x y {orient 0}} {
    global TOP DIFFUSION PAD
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 viagate 0 topc 1 botc 0
    set definition [instance list celldef $name]
    select cell $name
    delete
    load $definition
    box values -20000 -20000 20000 20000
    if {[string match *pfet* $model]} { select area pdiff } else { select area ndiff }
    set diffusion [select bbox]
    select clear
    select area polycont
    set contact [select bbox]
    select clear
    load $TOP
    set cx [expr {([lindex $diffusion 0] + [lindex $diffusion 2]) / 2}]
    set cy [expr {([lindex $diffusion 1] + [lindex $diffusion 3]) / 2}]
    if {$orient == 0} {
        getcell $definition child $cx $cy parent [internal $x] [internal $y]
    } else {
        getcell $definition $orient child $cx $cy parent [internal $x] [internal $y]
    }
    identify $name
    set dx [expr {[internal $x] - $cx}]
    set dy [expr {[internal $y] - $cy}]
    if {$orient == 0} {
        set DIFFUSION($name) [list [expr {([lindex $diffusion 0] + $dx) / 200.0}] [expr {([lindex $diffusion 1] + $dy) / 200.0}] \
                                   [expr {([lindex $diffusion 2] + $dx) / 200.0}] [expr {([lindex $diffusion 3] + $dy) / 200.0}]]
        # li1 pad: the polycont widened by 0.08 on each side in x
        set PAD($name) [list [expr {([lindex $contact 0] + $dx) / 200.0 - 0.08}] [expr {([lindex $contact 1] + $dy) / 200.0}] \
                             [expr {([lindex $contact 2] + $dx) / 200.0 + 0.08}] [expr {([lindex $contact 3] + $dy) / 200.0}]]
    }
}
proc diffusion_left   {name} { lindex $::DIFFUSION($name) 0 }
proc diffusion_bottom {name} { lindex $::DIFFUSION($name) 1 }
proc diffusion_right  {name} { lindex $::DIFFUSION($name) 2 }
proc diffusion_top    {name} { lindex $::DIFFUSION($name) 3 }
proc pad_left         {name} { lindex $::PAD($name) 0 }
proc pad_bottom       {name} { lindex $::PAD($name) 1 }
proc pad_right        {name} { lindex $::PAD($name) 2 }
proc pad_top          {name} { lindex $::PAD($name) 3 }
# met1 source and drain strips of a one-finger device, left and right of the gate
proc strip_left  {name} { list [expr {[diffusion_left $name] + 0.03}] [expr {[diffusion_left $name] + 0.26}] }
proc strip_right {name} { list [expr {[diffusion_right $name] - 0.26}] [expr {[diffusion_right $name] - 0.03}] }
proc strip_right_centre {name} { expr {[diffusion_right $name] - 0.145} }
# li1 line joining the gate pads of NAMES, over the union of their heights
proc join_gate_pads {x1 x2 args} {
    set y1 1e9
    set y2 -1e9
    foreach name $args {
        set y1 [expr {min($y1, [pad_bottom $name])}]
        set y2 [expr {max($y2, [pad_top $name])}]
    }
    rect locali $x1 $y1 $x2 $y2
    return [list $y1 $y2]
}

# ================================================================ devices from raw layers
# Fingers drawn from raw layers, so that neighbours can share a diffusion.

# vertical gate line of length L from y1 to y2
proc gate_line {x l y1 y2} {
    rect poly [expr {$x - $l / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $l / 2.0}] [expr {max($y1, $y2)}]
}
# Diffusion island of height w from y_bottom: source and drain strips at STRIPS (contacts and li1, the
# diffusion 0.145 beyond the outer ones), GATES {x l} between them, poly 0.13 past the diffusion; CHANNEL is
# nmos, pmos or pmoshvt.
proc island {diffusion channel y_bottom w strips gates} {
    set y_top [expr {$y_bottom + $w}]
    set contact [expr {$diffusion eq "ndiff" ? "ndiffc" : "pdiffc"}]
    rect $diffusion [expr {[lindex $strips 0] - 0.145}] $y_bottom [expr {[lindex $strips end] + 0.145}] $y_top
    foreach x $strips {
        rect $contact [expr {$x - 0.085}] [expr {$y_bottom + 0.06}] [expr {$x + 0.085}] [expr {$y_top - 0.06}]
        rect li       [expr {$x - 0.085}] [expr {$y_bottom - 0.02}] [expr {$x + 0.085}] [expr {$y_top + 0.02}]
    }
    foreach gate $gates {
        lassign $gate x l
        gate_line $x $l [expr {$y_bottom - 0.13}] [expr {$y_top + 0.13}]
        rect $channel [expr {$x - $l / 2.0}] $y_bottom [expr {$x + $l / 2.0}] $y_top
    }
}
# Dummy NMOS finger at a row end and its mirror image, every terminal on VSS: the strips and the gate pad
# share one li1 patch, met1 runs out to the VSS tracks at X_VIA. The pad sits below the row (y_pad < y)
# or above it.
proc dummy_pair {y w l strip_left gate strip_right y_pad x_via} {
    set y_top [expr {$y + $w}]
    if {$y_pad < $y} {
        set y_gate $y
        set li_span [list [expr {$y_pad - 0.165}] [expr {$y + 0.02}]]
    } else {
        set y_gate $y_top
        set li_span [list [expr {$y_top - 0.02}] [expr {$y_pad + 0.165}]]
    }
    foreach {s1 g s2} [list $strip_left $gate $strip_right [mirror $strip_right] [mirror $gate] [mirror $strip_left]] {
        island ndiff nmos $y $w [list $s1 $s2] [list [list $g $l]]
        gate_pad $g $y_pad
        gate_line $g $l $y_gate $y_pad
        rect li [expr {$s1 - 0.085}] [lindex $li_span 0] [expr {$s2 + 0.085}] [lindex $li_span 1]
        mcon_at $g $y_pad
    }
    via1_at $x_via $y_pad
    via1_at [mirror $x_via] $y_pad
    mirrored_rect metal1 0.07 [expr {$y_pad - 0.115}] [expr {$gate + 0.145}] [expr {$y_pad + 0.115}]
}

# ================================================================ check and write
# Magic's DRC of the top cell, counted and listed in the log
proc magic_drc {} {
    select top cell
    drc on
    drc style drc(full)
    drc check
    drc catchup
    puts "magic drc count: [drc listall count total]"
    units microns
    foreach {why boxes} [drc listall why] { puts "DRC: $why :: [lrange $boxes 0 3]" }
    units internal
}
# the .mag files and CELL.gds into build/layout, then leave Magic
proc write_layout {cell} {
    file mkdir build/layout
    cd build/layout
    writeall force
    gds write $cell.gds
    quit -noprompt
}

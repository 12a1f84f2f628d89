# ------------------------------------------------------------------------------------------------------------
# sram_wdrv.tcl: write driver with negative-bitline boost, drawn in Magic
# ------------------------------------------------------------------------------------------------------------
# Devices on VNEG at the bottom inside a p+ guard ring; PMOS in the centre n-well column, NMOS at the sides;
# the kick chain above the input inverters; the five MIMs stacked at the top under a met4 VNEG spine.

source layout/draw.tcl

# ================================================================ sizes (um): the schematic's
array set width {
    xmid  0.42   xmipd 0.84   xmiw  0.42   xmipw 0.84
    xmgl1 1.5    xmgl2 1.5    xmgl3 0.42   xmgl4 0.42
    xmgr1 1.5    xmgr2 1.5    xmgr3 0.42   xmgr4 0.42
    xmpl  4.0    xmpr  4.0    xmft  4.0
    xmfgp 2.0    xmfgn 3.0    xmd4p 3.5    xmd4n 1.5    xmkp 0.5    xmkn 4.0
}
set LENGTH 0.15
set CAP_SIDE 2.15

# ================================================================ floorplan (um)
set WIDTH     8.0
set EDGE      0.70   ;# only the tracks come this close to the top and bottom
set VSS_LEFT  {0.00 0.40}
set BL_TRACK  {1.50 1.80}
set VDD_TRACK {3.80 4.20}
set BLB_TRACK {6.20 6.50}
set VSS_RIGHT {7.60 8.00}

# MIM stack
set CAP_X        3.58   ;# centre of the MIM column (met3 2.305..4.855)
set CAP_PITCH    4.31   ;# 4.01 plate + 0.30 met3 space
set CAP_KICK_GAP 0.90   ;# kick MIM's plate >= 1.34 from the reservoir capm below it
set CAP_STACK    [expr {4*$CAP_PITCH + $CAP_KICK_GAP + 4.01}]
set SPINE        {5.16 5.70}   ;# met4 VNEG spine, 0.5 from BLB

# device columns
set X_NMOS_LEFT     0.85 ; set X_NMOS_RIGHT     [expr {$WIDTH - 0.85}]
set X_PMOS_LEFT     3.45 ; set X_PMOS_RIGHT     [expr {$WIDTH - 3.45}]
set X_NOR_PMOS_LEFT 3.43 ; set X_NOR_PMOS_RIGHT [expr {$WIDTH - 3.43}]   ;# room for the WDEB li1 spine
set X_PULL_LEFT     1.95 ; set X_PULL_RIGHT     [expr {$WIDTH - 1.95}]   ;# drain strips under BL, BLB
set X_NOR_LEFT      3.0  ; set X_NOR_RIGHT      [expr {$WIDTH - 3.0}]
set X_VIA_VSS_LEFT  0.23 ; set X_VIA_VSS_RIGHT  [expr {$WIDTH - 0.23}]

# kick-chain lanes, mirrored pairs about x = 4, each >= 0.75 from a bitline
# Keep KICKB outermost on the BL side: its fall balances FG's beside BLB (a lane couples to a bitline
# 1.4 um away), and each polarity's write then goes equally deep.
set X_FG     4.77   ;# footer gate inverter's PMOS output strip
set X_K4     [expr {$WIDTH - $X_FG}]
set X_KICKB  2.72
set X_KICK   [expr {$WIDTH - $X_KICKB}]

# ================================================================ procedures of this block
# the schematic's size, placed by the diffusion's bottom
proc place_by_bottom {name model x bottom} {
    global width LENGTH
    place_device $name $model $width($name) $LENGTH $x [expr {$bottom + $width($name)/2.0}]
}
# source jogs onto the supply tracks: met1 and a column of via1 cuts over the strip's length
proc source_to_vss_left {name} {
    lassign [strip_left $name] left right
    rect metal1 0.07 [diffusion_bottom $name] $right [diffusion_top $name]
    rect via1 0.07 [expr {[diffusion_bottom $name]+0.05}] 0.39 [expr {[diffusion_top $name]-0.05}]
}
proc source_to_vss_right {name} {
    global WIDTH
    lassign [strip_right $name] left right
    rect metal1 $left [diffusion_bottom $name] [expr {$WIDTH-0.07}] [diffusion_top $name]
    rect via1 [expr {$WIDTH-0.39}] [expr {[diffusion_bottom $name]+0.05}] [expr {$WIDTH-0.07}] [expr {[diffusion_top $name]-0.05}]
}
# left PMOS column
proc source_to_vdd_right {name} {
    lassign [strip_right $name] left right
    rect metal1 $left [diffusion_bottom $name] 4.16 [diffusion_top $name]
    rect via1 3.84 [expr {[diffusion_bottom $name]+0.05}] 4.16 [expr {[diffusion_top $name]-0.05}]
}
# right PMOS column
proc source_to_vdd_left {name} {
    lassign [strip_left $name] left right
    rect metal1 3.84 [diffusion_bottom $name] $right [diffusion_top $name]
    rect via1 3.84 [expr {[diffusion_bottom $name]+0.05}] 4.16 [expr {[diffusion_top $name]-0.05}]
}
# output bar between two devices' facing strips, inside both diffusions
proc output_bar {left right} {
    set y1 [expr {[max_of [diffusion_bottom $left] [diffusion_bottom $right]] + 0.03}]
    set y2 [expr {$y1 + 0.34}]
    rect metal1 [lindex [strip_right $left] 0] $y1 [lindex [strip_left $right] 1] $y2
    return [list $y1 $y2]
}
# met2 lane: via1 on a met1 bar at y_from, met2 to y_to, via1 and mcon onto a li1 gate line
proc gate_hop {x y_from y_to} {
    via1_square $x $y_from
    rect metal2 [expr {$x-0.16}] [expr {min($y_from,$y_to)-0.16}] [expr {$x+0.16}] [expr {max($y_from,$y_to)+0.16}]
    via1_square $x $y_to
    square mcon $x $y_to 0.17
}
# substrate tap on an edge: tap, met1 and via1 onto the VSS track
proc edge_tap {side y} {
    global WIDTH X_VIA_VSS_LEFT X_VIA_VSS_RIGHT
    if {$side eq "left"} {
        tap_contact p 0.14 $y 0.56 [expr {$y+0.50}]
        rect metal1 0.07 $y 0.56 [expr {$y+0.50}]
        via1_square $X_VIA_VSS_LEFT [expr {$y+0.25}]
    } else {
        tap_contact p [expr {$WIDTH-0.56}] $y [expr {$WIDTH-0.14}] [expr {$y+0.50}]
        rect metal1 [expr {$WIDTH-0.56}] $y [expr {$WIDTH-0.07}] [expr {$y+0.50}]
        via1_square $X_VIA_VSS_RIGHT [expr {$y+0.25}]
    }
}

# ================================================================ start
drc off
snap internal
set TOP sram_wdrv
cellname rename (UNNAMED) $TOP
load $TOP
set NFET     sky130_fd_pr__nfet_01v8
set PFET_HVT sky130_fd_pr__pfet_01v8_hvt

# ================================================================ devices on VNEG
# footer, pull-downs, NOR pull-downs; the footer on its side, gate pad at its right end, strips VSS (bottom)
# and VNEG (top)
set FOOTER_Y 1.70
place_device xmft $NFET $width(xmft) $LENGTH 4.0 $FOOTER_Y 90
set FOOTER_X1     [expr {4.0 - $width(xmft)/2.0}]
set FOOTER_X2     [expr {4.0 + $width(xmft)/2.0}]
set FOOTER_BOTTOM [expr {$FOOTER_Y - 0.365}]
set FOOTER_VSS    [list [expr {$FOOTER_Y-0.335}] [expr {$FOOTER_Y-0.105}]]
set FOOTER_VNEG   [list [expr {$FOOTER_Y+0.105}] [expr {$FOOTER_Y+0.335}]]
set X_FOOTER_PAD  [expr {$FOOTER_X2 + 0.275}]
# pull-downs and NOR NMOS stand on the VNEG strip, clear of the footer's gate pad
set Y_PULL [expr {$FOOTER_Y + 0.80}]
place_by_bottom xmpl  $NFET     $X_PULL_LEFT      $Y_PULL
place_by_bottom xmpr  $NFET     $X_PULL_RIGHT     $Y_PULL
place_by_bottom xmgl4 $NFET     $X_NOR_LEFT       $Y_PULL              ;# gate WDEB
place_by_bottom xmgr4 $NFET     $X_NOR_RIGHT      $Y_PULL
set Y_NOR_UPPER [expr {$Y_PULL + $width(xmgl4) + 0.78}]
place_by_bottom xmgl3 $NFET     $X_NOR_LEFT       $Y_NOR_UPPER         ;# gate DIN
place_by_bottom xmgr3 $NFET     $X_NOR_RIGHT      $Y_NOR_UPPER         ;# gate DINB

# guard ring: bottom band 0.27 below the footer's diffusion, top band 0.17 (li1) above the pull-downs' pads
set RING_BOTTOM [list 0.72 [expr {$FOOTER_BOTTOM - 0.27}]]
set RING_TOP    [list [on_grid [expr {[pad_top xmpl] + 0.25}]] [on_grid [expr {[pad_top xmpl] + 0.66}]]]
set RING_SIDE   0.42

# NOR PMOS in the centre column, above the ring: series pair, the WDEB-gated one (output side) below
set NWELL_Y1    [expr {[lindex $RING_TOP 1] + 0.16}]   ;# p-tap to n-well >= 0.13
set Y_NOR_PMOS1 [expr {$NWELL_Y1 + 1.00}]              ;# room for the n-well taps under them
place_by_bottom xmgl2 $PFET_HVT $X_NOR_PMOS_LEFT  $Y_NOR_PMOS1         ;# GLM -> GL, gate WDEB
place_by_bottom xmgr2 $PFET_HVT $X_NOR_PMOS_RIGHT $Y_NOR_PMOS1
set Y_NOR_PMOS2 [expr {[diffusion_top xmgl2] + 0.485 + 0.34}]
place_by_bottom xmgl1 $PFET_HVT $X_NOR_PMOS_LEFT  $Y_NOR_PMOS2         ;# VDD -> GLM, gate DIN
place_by_bottom xmgr1 $PFET_HVT $X_NOR_PMOS_RIGHT $Y_NOR_PMOS2         ;# VDD -> GRM, gate DINB

# ================================================================ WDE / KICK lines and the two crossings
set Y_WDE        [list [expr {[diffusion_top xmgl1] + 0.15}] [expr {[diffusion_top xmgl1] + 0.45}]]   ;# met1 over the li1 pads
set Y_KICK       [list [expr {[lindex $Y_WDE 1] + 0.20}] [expr {[lindex $Y_WDE 1] + 0.50}]]
set Y_CROSS_DINB [list [expr {[lindex $Y_KICK 1] + 0.20}] [expr {[lindex $Y_KICK 1] + 0.49}]]
set Y_CROSS_WDEB [list [expr {[lindex $Y_CROSS_DINB 1] + 0.20}] [expr {[lindex $Y_CROSS_DINB 1] + 0.49}]]
set Y_LOW        [expr {[lindex $Y_CROSS_WDEB 1] + 0.25}]   ;# bottom of the input inverters' PMOS

# ================================================================ input inverters and kick chain
# Stack: next bottom >= top + pad overhang (0.485 pfet, 0.44 nfet) + 0.21 + 0.13.
# right: WDE inverter, footer gate inverter; left: DIN inverter, K4 inverter, kick inverter
set TOP_INPUT [expr {$Y_LOW + [max_of $width(xmipw) $width(xmiw)]}]
place_by_bottom xmipw $PFET_HVT $X_PMOS_RIGHT     [expr {$TOP_INPUT - $width(xmipw)}]
place_by_bottom xmiw  $NFET     $X_NMOS_RIGHT     [expr {$TOP_INPUT - $width(xmiw)}]
place_by_bottom xmipd $PFET_HVT $X_PMOS_LEFT      [expr {$TOP_INPUT - $width(xmipd)}]
place_by_bottom xmid  $NFET     $X_NMOS_LEFT      [expr {$TOP_INPUT - $width(xmid)}]
set TOP_FG [max_of [expr {$TOP_INPUT + 0.825 + $width(xmfgp)}] [expr {$TOP_INPUT + 0.78 + $width(xmfgn)}]]
place_by_bottom xmfgp $PFET_HVT $X_PMOS_RIGHT     [expr {$TOP_FG - $width(xmfgp)}]
place_by_bottom xmfgn $NFET     $X_NMOS_RIGHT     [expr {$TOP_FG - $width(xmfgn)}]
# K4 inverter: its FG gate line crosses the centre above the footer gate inverter's gate line
set TOP_K4 [max_of [expr {$TOP_INPUT + 0.825 + $width(xmd4p)}] [expr {$TOP_INPUT + 0.78 + $width(xmd4n)}] \
                   [expr {$TOP_FG + 0.40}]]
place_by_bottom xmd4p $PFET_HVT $X_PMOS_LEFT      [expr {$TOP_K4 - $width(xmd4p)}]
place_by_bottom xmd4n $NFET     $X_NMOS_LEFT      [expr {$TOP_K4 - $width(xmd4n)}]
set TOP_KICK [max_of [expr {$TOP_K4 + 0.78 + $width(xmkn)}] [expr {$TOP_K4 + 0.825 + $width(xmkp)}]]
place_by_bottom xmkp  $PFET_HVT $X_PMOS_LEFT      [expr {$TOP_KICK - $width(xmkp)}]
place_by_bottom xmkn  $NFET     $X_NMOS_LEFT      [expr {$TOP_KICK - $width(xmkn)}]

# height: the kick inverter's pads or the MIM stack, whichever is higher
set HEIGHT [max_of [expr {[pad_top xmkp] + 0.10 + $EDGE}] [expr {0.75 + $CAP_STACK + $EDGE}]]
set HEIGHT [expr {ceil($HEIGHT * 20.0) / 20.0}]
set CAP_Y0 [expr {$HEIGHT - $EDGE - $CAP_STACK}]   ;# bottom of the lowest met3 plate

# ================================================================ MIM stack
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcap w $CAP_SIDE l $CAP_SIDE
set CAPDEF [instance list celldef xcap]
select cell xcap ; delete
# In the generated cell the capm sits at x -1.805..0.345 of a +-2.005 met3 plate, the bottom-plate contact
# strip at the other end. Turned by 90 the capm is in the upper part of the slot, by 270 in the lower part.
# Other met3 keeps 1.34 from a capm, and capm 0.84 from capm: xcg1 (270) and xcg2 (90) face each other with
# their contact ends, which leaves a capm-free window for the VNEG via.
set CAPS {xcg1 xcg2 xcg3 xcg4 xcap}
array set CAP_TURN {xcg1 270 xcg2 90 xcg3 90 xcg4 90 xcap 90}
set slot 0
foreach cap $CAPS {
    set cap_y($cap) [expr {$CAP_Y0 + 2.005 + $slot*$CAP_PITCH + ($cap eq "xcap" ? $CAP_KICK_GAP : 0)}]
    getcell $CAPDEF $CAP_TURN($cap) child 0 0 parent [internal $CAP_X] [internal $cap_y($cap)]
    identify $cap
    incr slot
}
proc capm_span {cap} {
    global cap_y CAP_TURN
    if {$CAP_TURN($cap) == 90} {
        list [expr {$cap_y($cap)-0.345}] [expr {$cap_y($cap)+1.805}]
    } else {
        list [expr {$cap_y($cap)-1.805}] [expr {$cap_y($cap)+0.345}]
    }
}

# ================================================================ wiring
# tracks over the full height
foreach t [list $VSS_LEFT $BL_TRACK $VDD_TRACK $BLB_TRACK $VSS_RIGHT] { rect metal2 [lindex $t 0] 0 [lindex $t 1] $HEIGHT }

# ---- guard ring
# p+ ring around the devices on VNEG (their junctions forward biased up to 0.25 V at 85 C); li1 and
# licons along it, broken where the DIN, WDEB and DINB li1 spines leave through the top band
set X_DIN_SPINE  {2.62 2.85}
set X_DINB_SPINE [list [expr {$WIDTH-2.85}] [expr {$WIDTH-2.62}]]
set X_WDEB_SPINE {3.915 4.085}
set RING_X1 0.14 ; set RING_X2 [expr {$WIDTH-0.14}]
set RING_Y1 [lindex $RING_BOTTOM 0] ; set RING_Y2 [lindex $RING_TOP 1]
rect psubdiff $RING_X1 $RING_Y1 $RING_X2 [lindex $RING_BOTTOM 1]
rect psubdiff $RING_X1 [lindex $RING_TOP 0] $RING_X2 $RING_Y2
rect psubdiff $RING_X1 $RING_Y1 [expr {$RING_X1+$RING_SIDE}] $RING_Y2
rect psubdiff [expr {$RING_X2-$RING_SIDE}] $RING_Y1 $RING_X2 $RING_Y2
rect locali $RING_X1 $RING_Y1 $RING_X2 [lindex $RING_BOTTOM 1]
rect locali $RING_X1 $RING_Y1 [expr {$RING_X1+$RING_SIDE}] $RING_Y2
rect locali [expr {$RING_X2-$RING_SIDE}] $RING_Y1 $RING_X2 $RING_Y2
set top_segments [list $RING_X1 [expr {[lindex $X_DIN_SPINE 0]-0.17}] \
                       [expr {[lindex $X_DIN_SPINE 1]+0.17}] [expr {[lindex $X_WDEB_SPINE 0]-0.17}] \
                       [expr {[lindex $X_WDEB_SPINE 1]+0.17}] [expr {[lindex $X_DINB_SPINE 0]-0.17}] \
                       [expr {[lindex $X_DINB_SPINE 1]+0.17}] $RING_X2]
foreach {a b} $top_segments { rect locali $a [lindex $RING_TOP 0] $b $RING_Y2 }
# licons every 0.50 along the bands and sides, where li1 covers them
proc ring_contacts {x1 y1 x2 y2 segments} {
    set n [expr {int(floor((($x2-$x1) > ($y2-$y1) ? $x2-$x1 : $y2-$y1) / 0.50))}]
    for {set i 0} {$i < $n} {incr i} {
        if {$x2-$x1 > $y2-$y1} {
            set x [expr {$x1 + 0.25 + $i*0.50}] ; set y [expr {($y1+$y2)/2.0}]
        } else {
            set x [expr {($x1+$x2)/2.0}] ; set y [expr {$y1 + 0.25 + $i*0.50}]
        }
        set inside 0
        foreach {a b} $segments { if {$x-0.085 >= $a && $x+0.085 <= $b} { set inside 1 } }
        if {$inside} { square psubdiffcont $x $y 0.17 }
    }
}
ring_contacts $RING_X1 $RING_Y1 $RING_X2 [lindex $RING_BOTTOM 1] [list $RING_X1 $RING_X2]
ring_contacts $RING_X1 [lindex $RING_TOP 0] $RING_X2 $RING_Y2 $top_segments
ring_contacts $RING_X1 [expr {[lindex $RING_BOTTOM 1]+0.10}] [expr {$RING_X1+$RING_SIDE}] [expr {[lindex $RING_TOP 0]-0.10}] [list 0 $WIDTH]
ring_contacts [expr {$RING_X2-$RING_SIDE}] [expr {[lindex $RING_BOTTOM 1]+0.10}] $RING_X2 [expr {[lindex $RING_TOP 0]-0.10}] [list 0 $WIDTH]
# ring to the VSS tracks at its corners and half way up
foreach y [list [middle $RING_BOTTOM] [expr {($RING_Y1+$RING_Y2)/2.0}] [middle $RING_TOP]] {
    foreach {x xv} [list 0.35 $X_VIA_VSS_LEFT [expr {$WIDTH-0.35}] $X_VIA_VSS_RIGHT] {
        mcon_square $x $y ; rect metal1 [expr {min($x,$xv)-0.16}] [expr {$y-0.16}] [expr {max($x,$xv)+0.16}] [expr {$y+0.16}] ; via1_square $xv $y
    }
}

# ---- footer and pull-downs
# footer: VSS strip out to the left VSS track and down the reservoir's VSS lane; VNEG strip is the bar the
# pull-downs stand on
set Y_VSS_BAR [list [expr {$FOOTER_Y-0.41}] [lindex $FOOTER_VSS 1]]
rect metal1 0.07 [lindex $Y_VSS_BAR 0] [expr {$FOOTER_X2-0.03}] [lindex $Y_VSS_BAR 1]
via1_square $X_VIA_VSS_LEFT [middle $Y_VSS_BAR]
# pull-downs: drains onto the bitline tracks along their whole length, sources down to VNEG
lassign [strip_left xmpl] a b ; rect metal1 1.50 [diffusion_bottom xmpl] $b [diffusion_top xmpl]
rect via1 1.50 [expr {[diffusion_bottom xmpl]+0.10}] 1.80 [expr {[diffusion_top xmpl]-0.10}]
lassign [strip_right xmpr] a b ; rect metal1 $a [diffusion_bottom xmpr] 6.50 [diffusion_top xmpr]
rect via1 6.20 [expr {[diffusion_bottom xmpr]+0.10}] 6.50 [expr {[diffusion_top xmpr]-0.10}]
lassign [strip_right xmpl] a b ; rect metal1 $a [lindex $FOOTER_VNEG 0] $b [diffusion_bottom xmpl]
lassign [strip_left xmpr] a b ; rect metal1 $a [lindex $FOOTER_VNEG 0] $b [diffusion_bottom xmpr]
# NOR NMOS: inner strips VNEG (down to the bar), outer strips GL/GR (joined, up to the NOR PMOS)
set Y_GL_BAR [expr {[diffusion_bottom xmgl2] + 0.25}]
lassign [strip_right xmgl4] a b ; rect metal1 $a [lindex $FOOTER_VNEG 0] $b [diffusion_top xmgl3]
lassign [strip_left xmgr4] a b ; rect metal1 $a [lindex $FOOTER_VNEG 0] $b [diffusion_top xmgr3]
set Y_PULL_GATE [list [expr {[pad_bottom xmpl]-0.03}] [expr {[pad_top xmpl]+0.06}]]
lassign [strip_left xmgl4] a b ; rect metal1 $a [diffusion_bottom xmgl4] $b [expr {$Y_GL_BAR+0.30}]
lassign [strip_right xmgr4] a b ; rect metal1 $a [diffusion_bottom xmgr4] $b [expr {$Y_GL_BAR+0.30}]
rect metal1 [expr {$X_PULL_LEFT-0.145}] [lindex $Y_PULL_GATE 0] [lindex [strip_left xmgl4] 1] [lindex $Y_PULL_GATE 1]
rect metal1 [lindex [strip_right xmgr4] 0] [lindex $Y_PULL_GATE 0] [expr {$X_PULL_RIGHT+0.145}] [lindex $Y_PULL_GATE 1]
square mcon $X_PULL_LEFT  [middle [list [pad_bottom xmpl] [pad_top xmpl]]] 0.17
square mcon $X_PULL_RIGHT [middle [list [pad_bottom xmpr] [pad_top xmpr]]] 0.17
# GL / GR to the NOR PMOS output strips (outer strips of xmgl2 / xmgr2)
rect metal1 [lindex [strip_left xmgl4] 0] $Y_GL_BAR [lindex [strip_left xmgl2] 1] [expr {$Y_GL_BAR+0.30}]
rect metal1 [lindex [strip_right xmgr2] 0] $Y_GL_BAR [lindex [strip_right xmgr4] 1] [expr {$Y_GL_BAR+0.30}]
# GLM / GRM: xmgl2 inner strip -> xmgl1 outer strip (a Z between the two PMOS)
set Y_Z [list [expr {[diffusion_top xmgl2]+0.42}] [expr {[diffusion_bottom xmgl1]-0.15}]]
lassign [strip_right xmgl2] a b ; rect metal1 $a [diffusion_top xmgl2] $b [lindex $Y_Z 1]
rect metal1 [lindex [strip_left xmgl1] 0] [lindex $Y_Z 0] $b [lindex $Y_Z 1]
lassign [strip_left xmgl1] a b ; rect metal1 $a [lindex $Y_Z 0] $b [diffusion_bottom xmgl1]
lassign [strip_left xmgr2] a b ; rect metal1 $a [diffusion_top xmgr2] $b [lindex $Y_Z 1]
rect metal1 $a [lindex $Y_Z 0] [lindex [strip_right xmgr1] 1] [lindex $Y_Z 1]
lassign [strip_right xmgr1] a b ; rect metal1 $a [lindex $Y_Z 0] $b [diffusion_bottom xmgr1]
# xmgl1 / xmgr1 sources: one VDD block on the track
rect metal1 [lindex [strip_right xmgl1] 0] [diffusion_bottom xmgl1] [lindex [strip_left xmgr1] 1] [diffusion_top xmgl1]
rect via1 3.84 [expr {[diffusion_bottom xmgl1]+0.05}] 4.16 [expr {[diffusion_top xmgl1]-0.05}]

# ---- n-well, its taps, substrate taps above the ring
set Y_NTAP [expr {$NWELL_Y1 + 0.20}]
tap_contact n 3.18 $Y_NTAP 3.60 [expr {$Y_NTAP+0.42}] ; tap_contact n 4.40 $Y_NTAP 4.82 [expr {$Y_NTAP+0.42}]
rect metal1 3.245 [expr {$Y_NTAP+0.06}] 4.755 [expr {$Y_NTAP+0.36}] ; via1_square 4.0 [expr {$Y_NTAP+0.21}]
set Y_NTAP_UPPER [expr {$TOP_K4 + 0.905}]
tap_contact n 3.10 $Y_NTAP_UPPER 3.52 [expr {$Y_NTAP_UPPER+0.42}]
rect metal1 3.165 [expr {$Y_NTAP_UPPER+0.06}] 4.16 [expr {$Y_NTAP_UPPER+0.36}] ; via1_square 4.0 [expr {$Y_NTAP_UPPER+0.21}]
rect nwell 2.85 $NWELL_Y1 5.15 [expr {$HEIGHT - 1.30}]
rect nwell 2.90 [expr {$HEIGHT - 1.30}] 5.10 $HEIGHT   ;# stripe to the top edge: merges with the array's
edge_tap left  $Y_NOR_PMOS1 ; edge_tap right $Y_NOR_PMOS1
edge_tap left  [expr {[pad_top xmid] + 0.80}]
edge_tap right [expr {[pad_top xmfgn] + 0.80}]

# ---- gates of the NOR and the input lines
# gates in li1: WDEB (lower NOR NMOS pads, NOR PMOS pads, centre spine), DIN and DINB spines
join_gate_pads [pad_left xmgl4] [pad_right xmgr4] xmgl4 xmgr4
join_gate_pads [pad_left xmgl2] [pad_right xmgr2] xmgl2 xmgr2
set Y_SPINE_TOP [lindex $Y_CROSS_WDEB 1]
rect locali [lindex $X_WDEB_SPINE 0] [pad_bottom xmgl4] [lindex $X_WDEB_SPINE 1] $Y_SPINE_TOP
set Y_DIN_SPINE_TOP [expr {$TOP_INPUT + 0.405}]
rect locali [lindex $X_DIN_SPINE 0] [pad_bottom xmgl3] [lindex $X_DIN_SPINE 1] $Y_DIN_SPINE_TOP
rect locali [lindex $X_DINB_SPINE 0] [pad_bottom xmgr3] [lindex $X_DINB_SPINE 1] [lindex $Y_CROSS_DINB 1]
rect locali [lindex $X_DIN_SPINE 0] [pad_bottom xmgl1] [pad_right xmgl1] [pad_top xmgl1]
rect locali [pad_left xmgr1] [pad_bottom xmgr1] [lindex $X_DINB_SPINE 1] [pad_top xmgr1]
# DIN port stub (met1, from the left edge region to the DIN spine)
set Y_DIN_PORT [expr {[diffusion_bottom xmgl1] + 0.15}]
rect metal1 0.45 $Y_DIN_PORT 2.85 [expr {$Y_DIN_PORT+0.30}]
square mcon 2.735 [expr {$Y_DIN_PORT+0.15}] 0.17

# WDE and KICK full-width lines
rect metal1 0 [lindex $Y_WDE 0] $WIDTH [lindex $Y_WDE 1]
rect metal1 0 [lindex $Y_KICK 0] $WIDTH [lindex $Y_KICK 1]
# DINB crossing: DIN inverter output (left PMOS outer strip) -> DINB spine
lassign [strip_left xmipd] a b
rect metal1 $a [lindex $Y_CROSS_DINB 0] $b [diffusion_bottom xmipd]
rect metal1 $a [lindex $Y_CROSS_DINB 0] [expr {[lindex $X_DINB_SPINE 1]+0.03}] [lindex $Y_CROSS_DINB 1]
square mcon [expr {$WIDTH-2.735}] [middle $Y_CROSS_DINB] 0.17
# WDEB crossing: WDE inverter output (right PMOS outer strip) -> WDEB spine
lassign [strip_right xmipw] a b
rect metal1 $a [lindex $Y_CROSS_WDEB 0] $b [diffusion_bottom xmipw]
rect metal1 3.85 [lindex $Y_CROSS_WDEB 0] $b [lindex $Y_CROSS_WDEB 1]
square mcon 4.0 [middle $Y_CROSS_WDEB] 0.17

# ---- input inverters
source_to_vss_left xmid ; source_to_vdd_right xmipd ; source_to_vss_right xmiw ; source_to_vdd_left xmipw
output_bar xmid xmipd                                              ;# DINB
output_bar xmipw xmiw                                              ;# WDEB
join_gate_pads [pad_left xmid] [pad_right xmipd] xmid xmipd        ;# DIN, joins the DIN spine
set gate_wde [join_gate_pads [pad_left xmipw] [pad_right xmiw] xmipw xmiw]
rect locali 5.62 [lindex $Y_WDE 0] 5.79 [lindex $gate_wde 1]       ;# WDE riser from the line
mcon_square 5.705 [middle $Y_WDE]

# ---- kick chain: KICK -> FG (right) -> K4 -> KICKB (left)
source_to_vdd_left xmfgp ; source_to_vss_right xmfgn
source_to_vdd_right xmd4p ; source_to_vss_left xmd4n
source_to_vdd_right xmkp ; source_to_vss_left xmkn
set bar_fg    [output_bar xmfgp xmfgn]
set bar_k4    [output_bar xmd4n xmd4p]
set bar_kickb [output_bar xmkn xmkp]
set gate_kick [join_gate_pads [pad_left xmfgp] [pad_right xmfgn] xmfgp xmfgn]
set gate_fg   [join_gate_pads [pad_left xmd4n] [expr {[strip_right_centre xmfgp]+0.10}] xmd4n xmd4p]
set gate_k4   [join_gate_pads [pad_left xmkn] [pad_right xmkp] xmkn xmkp]
# KICK: up its lane from the KICK line to the footer gate inverter's gate line
gate_hop $X_KICK [middle $Y_KICK] [middle $gate_kick]
# FG: the footer gate inverter's PMOS output strip up to the K4 inverter's gate line (li1 across the centre)
lassign [strip_right xmfgp] a b
rect metal1 $a [diffusion_bottom xmfgp] $b [expr {[middle $gate_fg]+0.145}]
mcon_square [strip_right_centre xmfgp] [middle $gate_fg]
# FG down its lane under the footer to the footer's gate pad (met1 under the footer, li1 pad)
set Y_FG_LINE [list [expr {$RING_Y1+0.005}] [expr {$RING_Y1+0.325}]]
via1_square $X_FG [middle $bar_fg]
rect metal2 [expr {$X_FG-0.16}] [lindex $Y_FG_LINE 0] [expr {$X_FG+0.16}] [expr {[middle $bar_fg]+0.16}]
via1_square $X_FG [middle $Y_FG_LINE]
rect metal1 [expr {$X_FG-0.16}] [lindex $Y_FG_LINE 0] [expr {$X_FOOTER_PAD+0.145}] [lindex $Y_FG_LINE 1]
rect metal1 [expr {$X_FOOTER_PAD-0.115}] [lindex $Y_FG_LINE 0] [expr {$X_FOOTER_PAD+0.145}] [expr {$FOOTER_Y+0.145}]
square mcon $X_FOOTER_PAD $FOOTER_Y 0.17
# K4: the K4 inverter's output bar up its lane to the kick inverter's gate line
gate_hop $X_K4 [middle $bar_k4] [middle $gate_k4]

# ---- MIM wiring
# reservoir plates joined in met3 (fill the 0.30 gaps): one VSS bottom plate for the four
foreach {lower upper} {xcg1 xcg2 xcg2 xcg3 xcg3 xcg4} {
    rect metal3 [expr {$CAP_X-1.275}] [expr {$cap_y($lower)+2.005}] [expr {$CAP_X+1.275}] [expr {$cap_y($upper)-2.005}]
}
# ... tied to VSS: via2 in xcg1's contact end (between its capm and its via3 strip), met2 down to the footer's
# VSS strip
set X_RESERVOIR_VSS 3.23
set Y_RESERVOIR_VSS [expr {[lindex [capm_span xcg1] 1] + 0.45}]
via2_square $X_RESERVOIR_VSS $Y_RESERVOIR_VSS
rect metal2 [expr {$X_RESERVOIR_VSS-0.185}] [expr {[middle $Y_VSS_BAR]-0.16}] [expr {$X_RESERVOIR_VSS+0.185}] [expr {$Y_RESERVOIR_VSS+0.185}]
via1_square $X_RESERVOIR_VSS [middle $Y_VSS_BAR]
# kick plate: via2 between its contact strip and its capm, met2 down its lane onto the kick inverter's output
set Y_KICK_PLATE [expr {$cap_y(xcap)-1.19}]
via2_square $X_KICKB $Y_KICK_PLATE
rect metal2 [expr {$X_KICKB-0.185}] [expr {min($Y_KICK_PLATE,[middle $bar_kickb])-0.235}] \
            [expr {$X_KICKB+0.185}] [expr {max($Y_KICK_PLATE,[middle $bar_kickb])+0.185}]
via1_square $X_KICKB [middle $bar_kickb]
# top plates: met4 tabs onto the spine
lassign $SPINE spine1 spine2
foreach cap $CAPS {
    set y [middle [capm_span $cap]]
    rect metal4 [expr {$CAP_X+0.82}] [expr {$y-0.50}] $spine2 [expr {$y+0.50}]
}
# VNEG via in the capm-free window between xcg1 and xcg2 (>= 1.34 from both capm), then met2 straight down
# onto the footer's VNEG strip
set Y_VNEG_WINDOW [middle [list [lindex [capm_span xcg1] 1] [lindex [capm_span xcg2] 0]]]
set X_SPINE [expr {($spine1+$spine2)/2}]
rect metal4 $spine1 [expr {[lindex [capm_span xcg1] 0]+0.575}] $spine2 [expr {[lindex [capm_span xcap] 0]+1.40}]
rect metal3 $spine1 [expr {$Y_VNEG_WINDOW-0.40}] $spine2 [expr {$Y_VNEG_WINDOW+0.40}]
via3_square $X_SPINE [expr {$Y_VNEG_WINDOW+0.20}]
via2_square $X_SPINE [expr {$Y_VNEG_WINDOW-0.205}]
set Y_VNEG_LOW [lindex $FOOTER_VNEG 0]
rect metal2 $spine1 [expr {$Y_VNEG_LOW-0.01}] [expr {$spine1+0.32}] [expr {$Y_VNEG_WINDOW-0.02}]
rect metal2 $spine1 [expr {$Y_VNEG_WINDOW-0.39}] $spine2 [expr {$Y_VNEG_WINDOW-0.02}]
via1_square [expr {$spine1+0.16}] [expr {$Y_VNEG_LOW+0.15}]

# ---- ports and net labels
port_area VSS  metal2 0.05 2.9 0.35 3.2
port_area BL   metal2 1.50 2.9 1.80 3.2
port_area VDD  metal2 3.85 2.9 4.15 3.2
port_area BLB  metal2 6.20 2.9 6.50 3.2
port_area WDE  metal1 0.05 [lindex $Y_WDE 0] 0.35 [lindex $Y_WDE 1]
port_area KICK metal1 0.05 [lindex $Y_KICK 0] 0.35 [lindex $Y_KICK 1]
port_area DIN  metal1 0.50 $Y_DIN_PORT 0.80 [expr {$Y_DIN_PORT+0.30}]
# internal nets probed by the benches by name (v(xcol.xwd.fg) ...): plain labels on a top-cell shape
net_label FG    metal2 $X_FG                 [expr {[middle $bar_fg] - 1.0}]
net_label KICKB metal2 $X_KICKB              [expr {($Y_KICK_PLATE + [middle $bar_kickb])/2}]
net_label VNEG  metal2 [expr {$spine1+0.16}] [expr {($Y_VNEG_LOW + $Y_VNEG_WINDOW)/2}]

# ================================================================ write
property FIXED_BBOX "0 0 [internal $WIDTH] [internal $HEIGHT]"
puts [format "sram_wdrv: %.2f x %.2f um" $WIDTH $HEIGHT]
foreach name {NWELL_Y1 Y_LOW TOP_INPUT TOP_FG TOP_K4 TOP_KICK CAP_Y0} { puts [format "  %-10s %.3f" $name [set $name]] }
write_layout sram_wdrv

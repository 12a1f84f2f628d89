# ------------------------------------------------------------------------------------------------------------
# sram_precharge.tcl: bitline precharge and equaliser, drawn in Magic
# ------------------------------------------------------------------------------------------------------------
# All three PMOS sit in the column's n-well stripe; only the tracks and the stripe come within EDGE of the
# top and bottom edges.

source layout/draw.tcl

# ================================================================ floorplan (um)
set WIDTH         8.00
set X_CENTRE      4.00
set LENGTH        0.15
set W_PRECHARGE   1.00
set W_EQUALISER   0.84
set EDGE          0.70
set X_PRECHARGE   3.445          ;# BL side; its own well just inside the stripe (2.90 + 0.545)
set PAD_REACH     {0.235 0.405}  ;# a pfet gate pad's li1 from its diffusion edge
set NWELL         {2.90 5.10}
set TRACKS        {VSS 0.00 0.40 BL 1.50 1.80 VDD 3.80 4.20 BLB 6.20 6.50 VSS 7.60 8.00}
set X_VIA_BL      1.52           ;# left edge of the via1 area on the BL track
set X_VIA_VSS     0.07           ;# half the met1 spacing from the edge
set TAP_SIZE      {0.29 0.41}    ;# height, width: licon 0.17 + 0.06 / 0.12 enclosure

# rows: equaliser (B) below, precharge devices (A) above, gate pads level in one PRE_B band
set Y_EQUALISER   [expr {$EDGE + 0.13}]   ;# its poly end cap clears the edge zone
set Y_PRECHARGE   [expr {$Y_EQUALISER + $W_EQUALISER + [lindex $PAD_REACH 0] + [lindex $PAD_REACH 1]}]
set Y_GATE_BAND   [expr {$Y_EQUALISER + $W_EQUALISER + ([lindex $PAD_REACH 0] + [lindex $PAD_REACH 1]) / 2}]
set Y_TAP         [expr {$Y_PRECHARGE + $W_PRECHARGE + 0.27}]
set HEIGHT        [expr {$Y_TAP + [lindex $TAP_SIZE 0] + $EDGE}]

units internal
drc off
snap internal
cellname rename (UNNAMED) sram_precharge

# ================================================================ devices
device_at xmpl  sky130_fd_pr__pfet_01v8_hvt pdiff $X_PRECHARGE          [expr {$Y_PRECHARGE + $W_PRECHARGE / 2}] w $W_PRECHARGE l $LENGTH topc 0 botc 1
device_at xmpr  sky130_fd_pr__pfet_01v8_hvt pdiff [mirror $X_PRECHARGE] [expr {$Y_PRECHARGE + $W_PRECHARGE / 2}] w $W_PRECHARGE l $LENGTH topc 0 botc 1
device_at xmpeq sky130_fd_pr__pfet_01v8_hvt pdiff $X_CENTRE             [expr {$Y_EQUALISER + $W_EQUALISER / 2}] w $W_EQUALISER l $LENGTH topc 1 botc 0

rect nwell [lindex $NWELL 0] 0 [lindex $NWELL 1] $HEIGHT
foreach {net x1 x2} $TRACKS { rect metal2 $x1 0 $x2 $HEIGHT }

# ================================================================ PRE_B
set y_contact [expr {$Y_GATE_BAND - 0.085}]
rect metal1 0 [expr {$y_contact - 0.03}] $WIDTH [expr {$y_contact + 0.20}]
mcon [expr {$X_PRECHARGE - 0.085}] $y_contact
mcon [expr {[mirror $X_PRECHARGE] - 0.085}] $y_contact
mcon [expr {$X_CENTRE - 0.085}] $y_contact

# ================================================================ bitlines
# outer drain columns of the precharge devices to their tracks
lassign [contacts_left $X_PRECHARGE] left right
set y [expr {$Y_PRECHARGE + 0.20}]
mcon $left $y
mcon [mirror $right] $y
mirrored_rect metal1 $X_VIA_BL [expr {$y - 0.03}] [expr {$right + 0.06}] [expr {$y + 0.20}]
via1 $X_VIA_BL [expr {$y - 0.045}]
via1 [expr {[mirror $X_VIA_BL] - 0.26}] [expr {$y - 0.045}]
# equaliser terminals to the same tracks
lassign [contacts_left $X_CENTRE] left right
set y [expr {$Y_EQUALISER + 0.335}]
mcon $left $y
mcon [mirror $right] $y
mirrored_rect metal1 $X_VIA_BL [expr {$y - 0.03}] [expr {$right + 0.06}] [expr {$y + 0.20}]
via1 $X_VIA_BL [expr {$y - 0.045}]
via1 [expr {[mirror $X_VIA_BL] - 0.26}] [expr {$y - 0.045}]

# ================================================================ supplies
# VDD: inner source columns on one met1 pad, via1 on the centre track; ntap above, tied in li1
lassign [contacts_right $X_PRECHARGE] left right
set y [expr {$Y_PRECHARGE + 0.70}]
mcon $left $y
mcon [mirror $right] $y
rect metal1 [expr {$left - 0.06}] [expr {$y - 0.075}] [expr {[mirror $left] + 0.06}] [expr {$y + 0.245}]
via1 [expr {$X_CENTRE - 0.13}] [expr {$y - 0.045}]
lassign $TAP_SIZE tap_height tap_width
set y_tap_contact [expr {$Y_TAP + 0.06}]
rect nsubdiff     [expr {$X_CENTRE - $tap_width / 2}] $Y_TAP [expr {$X_CENTRE + $tap_width / 2}] [expr {$Y_TAP + $tap_height}]
rect nsubdiffcont [expr {$X_CENTRE - 0.085}] $y_tap_contact [expr {$X_CENTRE + 0.085}] [expr {$y_tap_contact + 0.17}]
mirrored_rect li $left $y_tap_contact $X_CENTRE [expr {$y_tap_contact + 0.17}]
mirrored_rect li $left [expr {$Y_PRECHARGE + $W_PRECHARGE}] $right [expr {$y_tap_contact + 0.17}]

# VSS: a ptap under each edge track, tied to it through li1, mcon and via1
set x_tap 0.315   ;# implant clear of a mirrored neighbouring column
set y [expr {$Y_EQUALISER + 0.2}]
mirrored_rect psubdiff     $x_tap $y [expr {$x_tap + $tap_width}] [expr {$y + $tap_height}]
mirrored_rect psubdiffcont [expr {$x_tap + 0.12}] [expr {$y + 0.06}] [expr {$x_tap + 0.29}] [expr {$y + 0.23}]
mirrored_rect li           [expr {$x_tap + 0.04}] [expr {$y + 0.06}] [expr {$x_tap + 0.37}] [expr {$y + 0.23}]
mcon [expr {$x_tap + 0.12}] [expr {$y + 0.06}]
mcon [mirror [expr {$x_tap + 0.29}]] [expr {$y + 0.06}]
mirrored_rect metal1 $X_VIA_VSS [expr {$y + 0.0}] [expr {$x_tap + 0.35}] [expr {$y + 0.29}]
via1 $X_VIA_VSS [expr {$y + 0.015}]
via1 [expr {[mirror $X_VIA_VSS] - 0.26}] [expr {$y + 0.015}]

# hvtp over the stripe, full height, as a GDS mask hint
property MASKHINTS_HVTP "[internal [lindex $NWELL 0]] 0 [internal [lindex $NWELL 1]] [internal $HEIGHT]"

# ================================================================ labels
# no VSS port: the schematic has none (the ptaps tie the tracks to the substrate)
port_label PRE_B metal1 0.10 $Y_GATE_BAND
foreach {net x1 x2} $TRACKS {
    if {$net ne "VSS"} { port_label $net metal2 [expr {($x1 + $x2) / 2}] [expr {$HEIGHT - 0.30}] }
}

# ================================================================ check and write
puts "sram_precharge: [format %.3f $WIDTH] x [format %.3f $HEIGHT] um"
magic_drc
write_layout sram_precharge

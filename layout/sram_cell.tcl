# ------------------------------------------------------------------------------------------------------------
# sram_cell.tcl: 6T bit cell, drawn in Magic
# ------------------------------------------------------------------------------------------------------------
# Mirrored about X_CENTRE except the cross-coupling: Q crosses the centre on li1, QB on met1.

source layout/draw.tcl

# ================================================================ floorplan (um)
set WIDTH        8.00
set X_CENTRE     4.00
set LENGTH       0.15
set W_PULL_DOWN  0.84   ;# cell ratio 2
set W_PASS       0.42
set W_PULL_UP    0.42
set EDGE         0.315  ;# implant 0.125 + half its 0.38 spacing
set X_PULL_DOWN  [expr {$EDGE + 0.365}]       ;# device centres on the BL side
set X_PASS       [expr {$X_PULL_DOWN + 1.00}] ;# diffusion spacing 0.27; drain column near the BL track
set X_PULL_UP    3.445                        ;# its own well just inside the stripe (2.90 + 0.545)
set TAP_SIZE     {0.29 0.41}                  ;# height, width: licon 0.17 + 0.06 / 0.12 enclosure
set Y_DIFFUSION  [expr {$EDGE + 0.29 + 0.27}] ;# every device's diffusion bottom, above the taps
set Y_STORAGE_1  [expr {$Y_DIFFUSION + 0.62}] ;# li1 row of the storage node's drains
set Y_STORAGE_2  [expr {$Y_STORAGE_1 + 0.17}]
set Y_GATE_BAR   [expr {$Y_DIFFUSION + 1.05}] ;# inverter gate bars and their poly contacts
set HEIGHT       [expr {$Y_GATE_BAR + 0.32}]  ;# contact 0.085 + npc 0.10 + half the npc spacing
set NWELL        {2.90 5.10}
set TRACKS       {VSS 0.00 0.40 BL 1.50 1.80 VDD 3.80 4.20 BLB 6.20 6.50 VSS 7.60 8.00}
set X_VIA_BL     1.52   ;# left edge of the via1 area on the BL track
set X_VIA_VSS    0.07   ;# half the met1 spacing from the edge

units internal
drc off
snap internal
cellname rename (UNNAMED) sram_cell

# ================================================================ devices
device_at xmpdl sky130_fd_pr__nfet_01v8     ndiff $X_PULL_DOWN          [expr {$Y_DIFFUSION + $W_PULL_DOWN / 2}] w $W_PULL_DOWN l $LENGTH topc 0 botc 0
device_at xmpdr sky130_fd_pr__nfet_01v8     ndiff [mirror $X_PULL_DOWN] [expr {$Y_DIFFUSION + $W_PULL_DOWN / 2}] w $W_PULL_DOWN l $LENGTH topc 0 botc 0
device_at xmpgl sky130_fd_pr__nfet_01v8     ndiff $X_PASS               [expr {$Y_DIFFUSION + $W_PASS / 2}]      w $W_PASS      l $LENGTH topc 0 botc 1
device_at xmpgr sky130_fd_pr__nfet_01v8     ndiff [mirror $X_PASS]      [expr {$Y_DIFFUSION + $W_PASS / 2}]      w $W_PASS      l $LENGTH topc 0 botc 1
device_at xmpul sky130_fd_pr__pfet_01v8_hvt pdiff $X_PULL_UP            [expr {$Y_DIFFUSION + $W_PULL_UP / 2}]   w $W_PULL_UP   l $LENGTH topc 0 botc 0
device_at xmpur sky130_fd_pr__pfet_01v8_hvt pdiff [mirror $X_PULL_UP]   [expr {$Y_DIFFUSION + $W_PULL_UP / 2}]   w $W_PULL_UP   l $LENGTH topc 0 botc 0

# n-well stripe and met2 tracks, full height: they join the array's by abutment
rect nwell [lindex $NWELL 0] 0 [lindex $NWELL 1] $HEIGHT
foreach {net x1 x2} $TRACKS { rect metal2 $x1 0 $x2 $HEIGHT }

# ================================================================ inverter gates
# pull-down and pull-up gates joined by a poly bar above the row, contact over the pull-up gate
set half_length [expr {$LENGTH / 2}]
mirrored_rect poly [expr {$X_PULL_DOWN - $half_length}] [expr {$Y_DIFFUSION + $W_PULL_DOWN}] [expr {$X_PULL_DOWN + $half_length}] $Y_GATE_BAR
mirrored_rect poly [expr {$X_PULL_UP - $half_length}] [expr {$Y_DIFFUSION + $W_PULL_UP}] [expr {$X_PULL_UP + $half_length}] $Y_GATE_BAR
mirrored_rect poly [expr {$X_PULL_DOWN - $half_length}] [expr {$Y_GATE_BAR - $half_length}] [expr {$X_PULL_UP + $half_length}] [expr {$Y_GATE_BAR + $half_length}]
poly_contact $X_PULL_UP $Y_GATE_BAR
poly_contact [mirror $X_PULL_UP] $Y_GATE_BAR

# ================================================================ storage nodes
# pull-down drain, pass-gate source and pull-up drain on one li1 row, over the pass gate's bitline column
lassign [contacts_right $X_PULL_DOWN] left right; mirrored_rect li $left $Y_DIFFUSION $right $Y_STORAGE_2
lassign [contacts_left $X_PASS] left right;       mirrored_rect li $left [expr {$Y_DIFFUSION + 0.2}] $right $Y_STORAGE_2
lassign [contacts_left $X_PULL_UP] left right;    mirrored_rect li $left [expr {$Y_DIFFUSION + 0.2}] $right $Y_STORAGE_2
mirrored_rect li [lindex [contacts_right $X_PULL_DOWN] 0] $Y_STORAGE_1 [lindex [contacts_left $X_PULL_UP] 1] $Y_STORAGE_2

# Q to the BLB side's gates: li1 across the centre, up to the right bar's contact
set x_q [expr {$X_CENTRE + 0.13}]
rect li [lindex [contacts_left $X_PULL_UP] 1] $Y_STORAGE_1 [expr {$x_q + 0.17}] $Y_STORAGE_2
rect li $x_q $Y_STORAGE_1 [expr {$x_q + 0.17}] [expr {$Y_GATE_BAR + 0.085}]
rect li $x_q [expr {$Y_GATE_BAR - 0.085}] [mirror $X_PULL_UP] [expr {$Y_GATE_BAR + 0.085}]
# QB to the BL side's gates: met1 back over the centre to the left contact
set x_qb [expr {[mirror [lindex [contacts_left $X_PULL_UP] 0]] - 0.17}]
mcon $x_qb $Y_STORAGE_1
mcon [expr {$X_PULL_UP - 0.085}] [expr {$Y_GATE_BAR - 0.085}]
rect metal1 [expr {$x_qb - 0.06}] $Y_STORAGE_1 [expr {$x_qb + 0.23}] [expr {$Y_GATE_BAR + 0.115}]
rect metal1 [expr {$X_PULL_UP - 0.145}] [expr {$Y_GATE_BAR - 0.115}] [expr {$x_qb + 0.23}] [expr {$Y_GATE_BAR + 0.115}]

# ================================================================ wordline and bitlines
# wordline: met1 band over the pass gates' contacts, below the row
set y_wordline [expr {$Y_DIFFUSION - 0.36}]
rect metal1 0 [expr {$y_wordline - 0.03}] $WIDTH [expr {$y_wordline + 0.20}]
mcon [expr {$X_PASS - 0.085}] $y_wordline
mcon [expr {[mirror $X_PASS] - 0.085}] $y_wordline

# bitlines: pass-gate drain column, mcon, met1 pad, via1 on the track
lassign [contacts_right $X_PASS] left right
mcon $left [expr {$Y_DIFFUSION + 0.125}]
rect metal1 $X_VIA_BL [expr {$Y_DIFFUSION + 0.05}] [expr {$right + 0.06}] [expr {$Y_DIFFUSION + 0.37}]
via1 $X_VIA_BL [expr {$Y_DIFFUSION + 0.08}]
lassign [contacts_left [mirror $X_PASS]] left right
mcon $left [expr {$Y_DIFFUSION + 0.125}]
rect metal1 [expr {$left - 0.06}] [expr {$Y_DIFFUSION + 0.05}] [mirror $X_VIA_BL] [expr {$Y_DIFFUSION + 0.37}]
via1 [expr {[mirror $X_VIA_BL] - 0.26}] [expr {$Y_DIFFUSION + 0.08}]

# ================================================================ supplies
# VSS: pull-down source column to the edge track; ptap under it, tied by li1
lassign [contacts_left $X_PULL_DOWN] left right
mcon $left [expr {$Y_DIFFUSION + 0.335}]
rect metal1 $X_VIA_VSS [expr {$Y_DIFFUSION + 0.26}] [expr {$right + 0.06}] [expr {$Y_DIFFUSION + 0.58}]
via1 $X_VIA_VSS [expr {$Y_DIFFUSION + 0.29}]
lassign [contacts_right [mirror $X_PULL_DOWN]] left right
mcon $left [expr {$Y_DIFFUSION + 0.335}]
rect metal1 [expr {$left - 0.06}] [expr {$Y_DIFFUSION + 0.26}] [mirror $X_VIA_VSS] [expr {$Y_DIFFUSION + 0.58}]
via1 [expr {[mirror $X_VIA_VSS] - 0.26}] [expr {$Y_DIFFUSION + 0.29}]
lassign $TAP_SIZE tap_height tap_width
set y_tap_contact [expr {$EDGE + 0.06}]
lassign [contacts_left $X_PULL_DOWN] left right
mirrored_rect psubdiff     $EDGE $EDGE [expr {$EDGE + $tap_width}] [expr {$EDGE + $tap_height}]
mirrored_rect psubdiffcont [expr {$EDGE + 0.12}] $y_tap_contact [expr {$EDGE + 0.29}] [expr {$y_tap_contact + 0.17}]
mirrored_rect li           [expr {$EDGE + 0.04}] $y_tap_contact [expr {$EDGE + 0.37}] [expr {$y_tap_contact + 0.17}]
mirrored_rect li           $left $y_tap_contact $right $Y_DIFFUSION

# VDD: both pull-up sources on one met1 pad, via1 on the centre track; ntap between them (li1)
lassign [contacts_right $X_PULL_UP] left right
mcon $left [expr {$Y_DIFFUSION + 0.125}]
mcon [mirror $right] [expr {$Y_DIFFUSION + 0.125}]
rect metal1 [expr {$left - 0.06}] [expr {$Y_DIFFUSION + 0.05}] [expr {[mirror $left] + 0.06}] [expr {$Y_DIFFUSION + 0.37}]
via1 [expr {$X_CENTRE - 0.13}] [expr {$Y_DIFFUSION + 0.08}]
rect nsubdiff     [expr {$X_CENTRE - $tap_width / 2}] $EDGE [expr {$X_CENTRE + $tap_width / 2}] [expr {$EDGE + $tap_height}]
rect nsubdiffcont [expr {$X_CENTRE - 0.085}] $y_tap_contact [expr {$X_CENTRE + 0.085}] [expr {$y_tap_contact + 0.17}]
mirrored_rect li $left $y_tap_contact $X_CENTRE [expr {$y_tap_contact + 0.17}]
mirrored_rect li $left $y_tap_contact $right $Y_DIFFUSION

# hvtp over the stripe, full height, as a GDS mask hint
property MASKHINTS_HVTP "[internal [lindex $NWELL 0]] 0 [internal [lindex $NWELL 1]] [internal $HEIGHT]"

# ================================================================ labels
port_label WL metal1 0.10 [expr {$y_wordline + 0.085}]
foreach {net x1 x2} $TRACKS { port_label $net metal2 [expr {($x1 + $x2) / 2}] [expr {$HEIGHT - 0.10}] }
# Q and QB for the benches' probes: on li1 between pass gate and pull-up, where no metal lies above
set x_label [expr {floor(($X_PASS + $X_PULL_UP) * 100) / 200.0}]
set y_label [expr {($Y_STORAGE_1 + $Y_STORAGE_2) / 2}]
net_label Q  li $x_label          $y_label
net_label QB li [mirror $x_label] $y_label

# ================================================================ check and write
puts "sram_cell: [format %.3f $WIDTH] x [format %.3f $HEIGHT] um"
magic_drc
write_layout sram_cell

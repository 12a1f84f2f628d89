# sram_cell: 6T bit cell of sram16x16, drawn in Magic on SKY130 (schematic: netlist/sram_cell.spice).
# Run from the working folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $PWD/sram_cell.tcl </dev/null
# Writes build/layout/sram_cell.mag and build/layout/sram_cell.gds, origin at the lower-left corner.
#
# Plan (x is across the column, y along the bitlines; all numbers in um):
#  - the cell is mirrored about x = XM: pull-down, pass gate and pull-up of the BL side on the left,
#    the same three of the BLB side on the right, so BL and BLB see the same devices and neighbours;
#  - all six devices sit in one row with vertical gates; the two inverter gates are horizontal poly
#    bars above the row; WL is a met1 band below the row over the pass-gate gate contacts;
#  - supplies and bitlines are the floorplan's vertical met2 tracks; each reaches its device through
#    li1 -> mcon -> met1 pad -> via1;
#  - a ptap (VSS) under each pull-down and an ntap (VDD) under the pull-ups, in every cell;
#  - the cross-coupling must cross the centre line twice; a mirrored drawing can't do that on one
#    layer, so Q crosses on li1 and QB on met1 (the one place where the cell is not mirrored).

set W      8.00   ;# column width (floorplan)
set XM     4.00   ;# mirror axis
set L      0.15   ;# all devices
set WPD    0.84   ;# pull-down width (cell ratio 2)
set WPG    0.42   ;# pass-gate width
set WPU    0.42   ;# pull-up width
set EDGE   0.315  ;# diffusion and taps keep this from the cell edges: implant 0.125 + half its 0.38 spacing
set XPD    [expr {$EDGE + 0.365}]  ;# device centres, BL side; the BLB side is mirrored about XM
set XPG    [expr {$XPD + 1.00}]    ;# pass gate next to it (diffusion spacing 0.27), drain column near the BL track
set XPU    3.445  ;# pull-up as far out as the n-well stripe lets its own well sit (2.90 + 0.545)
set TAP    {0.29 0.41}           ;# tap height and width (licon 0.17 + 0.06 / 0.12 enclosure)
set YB     [expr {$EDGE + 0.29 + 0.27}]  ;# bottom of all device diffusions: above the taps
set YQ1    [expr {$YB + 0.62}]   ;# li1 row joining the storage node's drains (over the short devices)
set YQ2    [expr {$YQ1 + 0.17}]
set YC     [expr {$YB + 1.05}]   ;# centre of the inverter gate bars and their poly contacts
set H      [expr {$YC + 0.32}]   ;# cell height: contact 0.085 + npc 0.10 + half the npc spacing 0.135
set NW     {2.90 5.10}           ;# n-well / hvtp stripe (floorplan)
set TRACKS {VSS 0.00 0.40 BL 1.50 1.80 VDD 3.80 4.20 BLB 6.20 6.50 VSS 7.60 8.00}
set VBL    1.52   ;# left edge of the 0.26 via1 area on the BL track (BLB: mirrored)
set VVSS   0.07   ;# the same on the left VSS track, 0.07 (half the met1 spacing) from the edge

# ---- helpers: layout/draw.tcl ---------------------------------------------------------------------
source layout/draw.tcl

# ---- drawing -----------------------------------------------------------------------------------
units internal
drc off
snap internal
cellname rename (UNNAMED) sram_cell

# devices: mirrored pairs (BL side left, BLB side right)
dev xmpdl sky130_fd_pr__nfet_01v8      ndiff $XPD      [expr {$YB + $WPD / 2}] w $WPD l $L topc 0 botc 0
dev xmpdr sky130_fd_pr__nfet_01v8      ndiff [mx $XPD] [expr {$YB + $WPD / 2}] w $WPD l $L topc 0 botc 0
dev xmpgl sky130_fd_pr__nfet_01v8      ndiff $XPG      [expr {$YB + $WPG / 2}] w $WPG l $L topc 0 botc 1
dev xmpgr sky130_fd_pr__nfet_01v8      ndiff [mx $XPG] [expr {$YB + $WPG / 2}] w $WPG l $L topc 0 botc 1
dev xmpul sky130_fd_pr__pfet_01v8_hvt  pdiff $XPU      [expr {$YB + $WPU / 2}] w $WPU l $L topc 0 botc 0
dev xmpur sky130_fd_pr__pfet_01v8_hvt  pdiff [mx $XPU] [expr {$YB + $WPU / 2}] w $WPU l $L topc 0 botc 0
# (the pull-up's own well lies inside the stripe; the stripe is painted full height below)

# n-well stripe, full height, joins the array's stripe by abutment
rect nwell [lindex $NW 0] 0 [lindex $NW 1] $H

# met2 tracks, full height
foreach {net x1 x2} $TRACKS { rect metal2 $x1 0 $x2 $H }

# inverter gates: pull-down and pull-up gates joined by a poly bar above the row, a poly contact
# on the bar over the pull-up gate (mirrored)
set gh [expr {$L / 2}]
mrect poly [expr {$XPD - $gh}] [expr {$YB + $WPD}] [expr {$XPD + $gh}] $YC
mrect poly [expr {$XPU - $gh}] [expr {$YB + $WPU}] [expr {$XPU + $gh}] $YC
mrect poly [expr {$XPD - $gh}] [expr {$YC - $gh}] [expr {$XPU + $gh}] [expr {$YC + $gh}]
pcon $XPU $YC
pcon [mx $XPU] $YC

# storage nodes: pull-down drain, pass-gate source and pull-up drain joined by a li1 row that passes
# over the bitline column of the pass gate (mirrored)
lassign [colR $XPD] a b; mrect li $a $YB $b $YQ2
lassign [colL $XPG] a b; mrect li $a [expr {$YB + 0.2}] $b $YQ2
lassign [colL $XPU] a b; mrect li $a [expr {$YB + 0.2}] $b $YQ2
mrect li [lindex [colR $XPD] 0] $YQ1 [lindex [colL $XPU] 1] $YQ2

# cross-coupling. Q -> gates of the BLB-side inverter: li1 row on across the centre, then up to
# the right bar's contact
set xq [expr {$XM + 0.13}]
rect li [lindex [colL $XPU] 1] $YQ1 [expr {$xq + 0.17}] $YQ2
rect li $xq $YQ1 [expr {$xq + 0.17}] [expr {$YC + 0.085}]
rect li $xq [expr {$YC - 0.085}] [mx $XPU] [expr {$YC + 0.085}]
# QB -> gates of the BL-side inverter: met1 from the QB row back over the centre to the left contact
set xb [lindex [colL $XPU] 0]
set xbr [expr {[mx $xb] - 0.17}]
mcon $xbr $YQ1
mcon [expr {$XPU - 0.085}] [expr {$YC - 0.085}]
rect metal1 [expr {$xbr - 0.06}] $YQ1 [expr {$xbr + 0.23}] [expr {$YC + 0.115}]
rect metal1 [expr {$XPU - 0.145}] [expr {$YC - 0.115}] [expr {$xbr + 0.23}] [expr {$YC + 0.115}]

# word line: met1 band, full width, over the pass gates' gate contacts (below the row)
set ywl [expr {$YB - 0.36}]
rect metal1 0 [expr {$ywl - 0.03}] $W [expr {$ywl + 0.20}]
mcon [expr {$XPG - 0.085}] $ywl
mcon [expr {[mx $XPG] - 0.085}] $ywl

# bitlines: pass-gate drain column -> mcon -> met1 pad -> via1 on the track
lassign [colR $XPG] a b
mcon $a [expr {$YB + 0.125}]
rect metal1 $VBL [expr {$YB + 0.05}] [expr {$b + 0.06}] [expr {$YB + 0.37}]
via1 $VBL [expr {$YB + 0.08}]
lassign [colL [mx $XPG]] a b
mcon $a [expr {$YB + 0.125}]
rect metal1 [expr {$a - 0.06}] [expr {$YB + 0.05}] [mx $VBL] [expr {$YB + 0.37}]
via1 [expr {[mx $VBL] - 0.26}] [expr {$YB + 0.08}]

# VSS: pull-down source column -> via1 on the edge track; ptap under it, tied by li1
lassign [colL $XPD] a b
mcon $a [expr {$YB + 0.335}]
rect metal1 $VVSS [expr {$YB + 0.26}] [expr {$b + 0.06}] [expr {$YB + 0.58}]
via1 $VVSS [expr {$YB + 0.29}]
lassign [colR [mx $XPD]] a b
mcon $a [expr {$YB + 0.335}]
rect metal1 [expr {$a - 0.06}] [expr {$YB + 0.26}] [mx $VVSS] [expr {$YB + 0.58}]
via1 [expr {[mx $VVSS] - 0.26}] [expr {$YB + 0.29}]
lassign $TAP th tw
set yt [expr {$EDGE + 0.06}]     ;# tap contact: 0.06 inside the tap in y, 0.12 in x
lassign [colL $XPD] a b
mrect psubdiff $EDGE $EDGE [expr {$EDGE + $tw}] [expr {$EDGE + $th}]
mrect psubdiffcont [expr {$EDGE + 0.12}] $yt [expr {$EDGE + 0.29}] [expr {$yt + 0.17}]
mrect li [expr {$EDGE + 0.04}] $yt [expr {$EDGE + 0.37}] [expr {$yt + 0.17}]
mrect li $a $yt $b $YB

# VDD: both pull-up sources -> one met1 pad -> via1 on the centre track; ntap between them (li1)
lassign [colR $XPU] a b
mcon $a [expr {$YB + 0.125}]
mcon [expr {[mx $b]}] [expr {$YB + 0.125}]
rect metal1 [expr {$a - 0.06}] [expr {$YB + 0.05}] [expr {[mx $a] + 0.06}] [expr {$YB + 0.37}]
via1 [expr {$XM - 0.13}] [expr {$YB + 0.08}]
rect nsubdiff [expr {$XM - $tw / 2}] $EDGE [expr {$XM + $tw / 2}] [expr {$EDGE + $th}]
rect nsubdiffcont [expr {$XM - 0.085}] $yt [expr {$XM + 0.085}] [expr {$yt + 0.17}]
mrect li $a $yt $XM [expr {$yt + 0.17}]
mrect li $a $yt $b $YB

# hvtp over the stripe, full height (joins the array's), as a GDS mask hint
property MASKHINTS_HVTP "[u [lindex $NW 0]] 0 [u [lindex $NW 1]] [u $H]"

# ports: WL at the left edge on met1; supplies and bitlines on their met2 tracks
port_label WL metal1 0.10 [expr {$ywl + 0.085}]
foreach {net x1 x2} $TRACKS { port_label $net metal2 [expr {($x1 + $x2) / 2}] [expr {$H - 0.10}] }

# internal nets: plain labels (no port) on li1 of the storage rows, so that the names survive extraction
# and benches can probe q and qb; mirrored, each on its li1 row between pass gate and pull-up (no metal above)
set xql [expr {floor(($XPG + $XPU) * 100) / 200.0}]   ;# midway, on the 5 nm grid
set yql [expr {($YQ1 + $YQ2) / 2}]
net_label Q  li $xql      $yql
net_label QB li [mx $xql] $yql

# ---- write -------------------------------------------------------------------------------------
file mkdir build/layout
select top cell
puts "sram_cell: [format %.3f $W] x [format %.3f $H] um"
drc on
drc style drc(full)
drc check
drc catchup
puts "magic drc count: [drc listall count total]"
units microns
foreach {why boxes} [drc listall why] { puts "DRC: $why :: [lrange $boxes 0 3]" }
units internal
cd build/layout
writeall force
gds write sram_cell.gds
quit -noprompt

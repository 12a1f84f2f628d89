# sram_precharge: precharge and equaliser of one bitline pair, sram16x16, drawn in Magic on SKY130
# (schematic: netlist/sram_precharge.spice). Run from the working folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $PWD/sram_precharge.tcl </dev/null
# Writes build/layout/sram_precharge.mag and .gds, origin at the lower-left corner.
#
# Plan (x across the column, y along it; um):
#  - all three PMOS sit in the column's n-well stripe (x 2.90 - 5.10), which runs the full height and
#    joins the array's stripe, so no other n-well is needed and nothing has to keep 1.30 from the edges;
#  - mirrored about x = XM: the BL precharge device on the left, the BLB one on the right (row A),
#    the equaliser centred under them (row B), so BL and BLB see the same devices and wiring;
#  - the three gates meet PRE_B in one met1 band between the rows (pull-up gate contacts below row A,
#    equaliser gate contact above row B);
#  - VDD: the two inner source columns of row A -> one met1 pad -> via1 on the centre track; an ntap
#    above row A joins them in li1. VSS: a ptap under each edge track ties the substrate;
#  - only the met2 tracks and the n-well/hvtp stripe come within EDGE of the top and bottom edges.

set W      8.00
set XM     4.00
set L      0.15
set WPRE   1.00   ;# precharge devices
set WEQ    0.84   ;# equaliser
set EDGE   0.70   ;# floorplan: only met2 tracks and the stripe within this of the top and bottom
set XP     3.445  ;# precharge device centre, BL side (its own well just inside the stripe: 2.90 + 0.545)
set PAD    {0.235 0.405}   ;# a pfet gate contact's li1 pad spans this far from its diffusion edge
set NW     {2.90 5.10}
set TRACKS {VSS 0.00 0.40 BL 1.50 1.80 VDD 3.80 4.20 BLB 6.20 6.50 VSS 7.60 8.00}
set VBL    1.52   ;# left edge of the 0.26 via1 area on the BL track (BLB: mirrored)
set VVSS   0.07   ;# the same on the left VSS track, 0.07 (half the met1 spacing) from the edge
set TAP    {0.29 0.41}     ;# tap height and width (licon 0.17 + 0.06 / 0.12 enclosure)

set YB  [expr {$EDGE + 0.13}]   ;# equaliser diffusion bottom: its poly end cap (0.13) clears the edge zone
# row A's gate pads (below it) level with the equaliser's (above it): one PRE_B band
set YA  [expr {$YB + $WEQ + [lindex $PAD 0] + [lindex $PAD 1]}]
set YG  [expr {$YB + $WEQ + ([lindex $PAD 0] + [lindex $PAD 1]) / 2}]   ;# centre of the gate band
set YT  [expr {$YA + $WPRE + 0.27}]             ;# ntap bottom (diffusion spacing 0.27)
set H   [expr {$YT + [lindex $TAP 0] + $EDGE}]  ;# block height

# ---- helpers: layout/draw.tcl ---------------------------------------------------------------------
source layout/draw.tcl

# ---- drawing -----------------------------------------------------------------------------------
units internal
drc off
snap internal
cellname rename (UNNAMED) sram_precharge

# row A: precharge devices, gate contact below; row B: equaliser, gate contact above
dev xmpl  sky130_fd_pr__pfet_01v8_hvt pdiff $XP      [expr {$YA + $WPRE / 2}] w $WPRE l $L topc 0 botc 1
dev xmpr  sky130_fd_pr__pfet_01v8_hvt pdiff [mx $XP] [expr {$YA + $WPRE / 2}] w $WPRE l $L topc 0 botc 1
dev xmpeq sky130_fd_pr__pfet_01v8_hvt pdiff $XM      [expr {$YB + $WEQ / 2}]  w $WEQ  l $L topc 1 botc 0

rect nwell [lindex $NW 0] 0 [lindex $NW 1] $H
foreach {net x1 x2} $TRACKS { rect metal2 $x1 0 $x2 $H }

# PRE_B: met1 band, full width, over the three gate contacts
set yc [expr {$YG - 0.085}]
rect metal1 0 [expr {$yc - 0.03}] $W [expr {$yc + 0.20}]
mcon [expr {$XP - 0.085}] $yc
mcon [expr {[mx $XP] - 0.085}] $yc
mcon [expr {$XM - 0.085}] $yc

# BL / BLB: outer drain column of each precharge device -> met1 -> via1 on its track (mirrored)
lassign [colL $XP] a b
set y [expr {$YA + 0.20}]
mcon $a $y
mcon [mx $b] $y
mrect metal1 $VBL [expr {$y - 0.03}] [expr {$b + 0.06}] [expr {$y + 0.20}]
via1 $VBL [expr {$y - 0.045}]
via1 [expr {[mx $VBL] - 0.26}] [expr {$y - 0.045}]
# equaliser terminals -> met1 -> the same tracks
lassign [colL $XM] a b
set y [expr {$YB + 0.335}]
mcon $a $y
mcon [mx $b] $y
mrect metal1 $VBL [expr {$y - 0.03}] [expr {$b + 0.06}] [expr {$y + 0.20}]
via1 $VBL [expr {$y - 0.045}]
via1 [expr {[mx $VBL] - 0.26}] [expr {$y - 0.045}]

# VDD: inner source columns -> one met1 pad -> via1 on the centre track; ntap above, tied in li1
lassign [colR $XP] a b
set y [expr {$YA + 0.70}]
mcon $a $y
mcon [mx $b] $y
rect metal1 [expr {$a - 0.06}] [expr {$y - 0.075}] [expr {[mx $a] + 0.06}] [expr {$y + 0.245}]
via1 [expr {$XM - 0.13}] [expr {$y - 0.045}]
lassign $TAP th tw
set yt [expr {$YT + 0.06}]
rect nsubdiff [expr {$XM - $tw / 2}] $YT [expr {$XM + $tw / 2}] [expr {$YT + $th}]
rect nsubdiffcont [expr {$XM - 0.085}] $yt [expr {$XM + 0.085}] [expr {$yt + 0.17}]
mrect li $a $yt $XM [expr {$yt + 0.17}]
mrect li $a [expr {$YA + $WPRE}] $b [expr {$yt + 0.17}]

# VSS: a ptap under each edge track (substrate tie), up to the track through li1, mcon and via1
set xt 0.315   ;# keeps the tap's implant clear of a mirrored neighbouring column
set y [expr {$YB + 0.2}]
mrect psubdiff $xt $y [expr {$xt + $tw}] [expr {$y + $th}]
mrect psubdiffcont [expr {$xt + 0.12}] [expr {$y + 0.06}] [expr {$xt + 0.29}] [expr {$y + 0.23}]
mrect li [expr {$xt + 0.04}] [expr {$y + 0.06}] [expr {$xt + 0.37}] [expr {$y + 0.23}]
mcon [expr {$xt + 0.12}] [expr {$y + 0.06}]
mcon [mx [expr {$xt + 0.29}]] [expr {$y + 0.06}]
mrect metal1 $VVSS [expr {$y + 0.0}] [expr {$xt + 0.35}] [expr {$y + 0.29}]
via1 $VVSS [expr {$y + 0.015}]
via1 [expr {[mx $VVSS] - 0.26}] [expr {$y + 0.015}]

# hvtp over the stripe, full height (joins the array's), as a GDS mask hint
property MASKHINTS_HVTP "[u [lindex $NW 0]] 0 [u [lindex $NW 1]] [u $H]"

# ports: PRE_B at the left edge on met1; VDD and the bitlines on their met2 tracks. The VSS tracks
# pass through unlabelled: the schematic has no VSS port (the ptaps tie them to the substrate)
port_label PRE_B metal1 0.10 $YG
foreach {net x1 x2} $TRACKS {
    if {$net ne "VSS"} { port_label $net metal2 [expr {($x1 + $x2) / 2}] [expr {$H - 0.30}] }
}

# ---- write -------------------------------------------------------------------------------------
select top cell
puts "sram_precharge: [format %.3f $W] x [format %.3f $H] um"
drc on
drc style drc(full)
drc check
drc catchup
puts "magic drc count: [drc listall count total]"
units microns
foreach {why boxes} [drc listall why] { puts "DRC: $why :: [lrange $boxes 0 3]" }
units internal
file mkdir build/layout
cd build/layout
writeall force
gds write sram_precharge.gds
quit -noprompt

# ------------------------------------------------------------------------------------------------------------
# sram_column.tcl: one column tiled from the four drawn blocks
# ------------------------------------------------------------------------------------------------------------
# Blocks abut bottom to top: xsa, xwd, xc0 ... xc15 (odd rows flipped in y, so each pair shares a rail),
# xpre. Instance names are the schematic's, so extracted nets keep names such as xc0/Q.

source layout/draw.tcl

addpath build/layout
units internal
snap internal
drc off
cellname rename (UNNAMED) sram_column
load sram_column

# height of a block: its FIXED_BBOX where the script set one, else its bounding box
proc height {cell} {
    load $cell
    set fixed_bbox [property FIXED_BBOX]
    if {$fixed_bbox ne ""} {
        set height [expr {[lindex $fixed_bbox 3] - [lindex $fixed_bbox 1]}]
    } else {
        select top cell
        lassign [box values] x1 y1 x2 y2
        if {$x1 != 0 || $y1 != 0 || $x2 != [internal 8.0]} { error "$cell: bounding box $x1 $y1 $x2 $y2 is not the floorplan's" }
        set height [expr {$y2 - $y1}]
    }
    load sram_column
    return $height
}

# where a block's label NAME sits (internal units, relative to the block's origin)
proc label_at {cell name} {
    load $cell
    select top cell
    if {[catch {findlabel $name}]} { error "$cell: no label $name" }
    lassign [box values] x1 y1 x2 y2
    load sram_column
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# CELL with its lower-left corner at (0, Y) as instance NAME, flipped in y if FLIP
proc place_block {cell name y flip} {
    box 0 $y 0 $y
    getcell $cell
    identify $name
    if {$flip} { upsidedown }
    select clear
}

# port (or plain) label on a small patch of LAYER in the top cell, internal units
proc label_patch {name layer x y port} {
    box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    paint $layer
    label $name c $layer
    if {$port} { port make }
}

# ================================================================ blocks
set height_sa        [height sram_sa]
set height_wdrv      [height sram_wdrv]
set height_cell      [height sram_cell]
set height_precharge [height sram_precharge]
set y_cells          [expr {$height_sa + $height_wdrv}]
set y_precharge      [expr {$y_cells + 16 * $height_cell}]
set height_column    [expr {$y_precharge + $height_precharge}]

place_block sram_sa   xsa 0           0
place_block sram_wdrv xwd $height_sa 0
for {set row 0} {$row < 16} {incr row} {
    place_block sram_cell xc$row [expr {$y_cells + $row * $height_cell}] [expr {$row % 2}]
}
place_block sram_precharge xpre $y_precharge 0

# ================================================================ labels
# ports in the schematic's order: WL0 to WL15 on each row's met1 band at the left edge
lassign [label_at sram_cell WL] x_wordline y_wordline
for {set row 0} {$row < 16} {incr row} {
    set y_row [expr {$y_cells + $row * $height_cell}]
    set y [expr {$row % 2 ? $y_row + $height_cell - $y_wordline : $y_row + $y_wordline}]
    label_patch WL$row metal1 $x_wordline $y 1
}
lassign [label_at sram_precharge PRE_B] x y
label_patch PRE_B metal1 $x [expr {$y_precharge + $y}] 1
foreach net {WDE KICK DIN} {
    lassign [label_at sram_wdrv $net] x y
    label_patch $net metal1 $x [expr {$height_sa + $y}] 1
}
foreach net {SAE Q} {
    lassign [label_at sram_sa $net] x y
    label_patch $net metal1 $x $y 1
}
# supplies on their tracks near the top; the bitlines as plain labels
set y_label [expr {$height_column - [internal 0.3]}]
label_patch VDD metal2 [internal 4.00] $y_label 1
label_patch VSS metal2 [internal 0.20] $y_label 1
label_patch BL  metal2 [internal 1.65] $y_label 0
label_patch BLB metal2 [internal 6.35] $y_label 0

# ================================================================ write
property FIXED_BBOX "0 0 [internal 8.0] $height_column"
puts "sram_column: 8.000 x [format %.3f [expr {$height_column / 200.0}]] um"
file mkdir build/layout
cd build/layout
writeall force sram_column
gds write sram_column.gds
quit -noprompt

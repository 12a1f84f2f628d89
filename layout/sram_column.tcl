# sram_column: one column of sram16x16, tiled in Magic from its four drawn blocks (schematic:
# netlist/sram_column.spice). Run from the project's root after the block scripts (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/sram_column.tcl </dev/null
# Reads build/layout/{sram_sa,sram_wdrv,sram_cell,sram_precharge}.mag; writes build/layout/sram_column.mag
# and build/layout/sram_column.gds.
#
# Floorplan (the same in every block script): every block is 8.00 um wide and carries the same five
# vertical met2 tracks (VSS, BL, VDD, BLB, VSS), so the blocks join by abutment, bottom to top:
#   sense amplifier (xsa), write driver (xwd), 16 cells (xc0 next to the driver ... xc15), precharge (xpre).
# Odd rows are the cell flipped in y, so each pair shares the rail at its common edge (architecture,
# matching). Instance names are the schematic's, so the extracted nets keep names such as xc0/Q.
# The top cell adds only labels (on small patches of the labelled layer): the column's ports and the
# bitlines BL and BLB.

addpath build/layout
units internal
snap internal
drc off
cellname rename (UNNAMED) sram_column
load sram_column

proc u {x} { return [expr {round($x * 200)}] }   ;# um -> internal units (5 nm)

# height of a block: its FIXED_BBOX where the script set one, else its bounding box
proc height {cell} {
    load $cell
    set fb [property FIXED_BBOX]
    if {$fb ne ""} {
        set h [expr {[lindex $fb 3] - [lindex $fb 1]}]
    } else {
        select top cell
        lassign [box values] x1 y1 x2 y2
        if {$x1 != 0 || $y1 != 0 || $x2 != [u 8.0]} { error "$cell: bounding box $x1 $y1 $x2 $y2 is not the floorplan's" }
        set h [expr {$y2 - $y1}]
    }
    load sram_column
    return $h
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

# place CELL with its lower-left corner at (0, Y) as instance NAME, flipped in y if FLIP
proc place {cell name y flip} {
    box 0 $y 0 $y
    getcell $cell
    identify $name
    if {$flip} { upsidedown }
    select clear
}

# a port (or plain) label on a small patch of LAYER in the top cell at (x, y)
proc tag {name layer x y port} {
    box [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    paint $layer
    label $name c $layer
    if {$port} { port make }
}

set hsa  [height sram_sa]
set hwd  [height sram_wdrv]
set hc   [height sram_cell]
set hpre [height sram_precharge]
set ycell [expr {$hsa + $hwd}]
set ypre [expr {$ycell + 16 * $hc}]
set htop [expr {$ypre + $hpre}]

place sram_sa xsa 0 0
place sram_wdrv xwd $hsa 0
for {set r 0} {$r < 16} {incr r} {
    place sram_cell xc$r [expr {$ycell + $r * $hc}] [expr {$r % 2}]
}
place sram_precharge xpre $ypre 0

# ports, in the schematic's order: WL0..WL15 on each row's met1 band at the left edge
lassign [label_at sram_cell WL] xw yw
for {set r 0} {$r < 16} {incr r} {
    set y0 [expr {$ycell + $r * $hc}]
    set y [expr {$r % 2 ? $y0 + $hc - $yw : $y0 + $yw}]
    tag WL$r metal1 $xw $y 1
}
lassign [label_at sram_precharge PRE_B] x y
tag PRE_B metal1 $x [expr {$ypre + $y}] 1
foreach net {WDE KICK DIN} {
    lassign [label_at sram_wdrv $net] x y
    tag $net metal1 $x [expr {$hsa + $y}] 1
}
foreach net {SAE Q} {
    lassign [label_at sram_sa $net] x y
    tag $net metal1 $x $y 1
}
# supplies on their tracks near the top; the bitlines (plain labels) on theirs
set ylab [expr {$htop - [u 0.3]}]
tag VDD metal2 [u 4.00] $ylab 1
tag VSS metal2 [u 0.20] $ylab 1
tag BL metal2 [u 1.65] $ylab 0
tag BLB metal2 [u 6.35] $ylab 0

property FIXED_BBOX "0 0 [u 8.0] $htop"
puts "sram_column: 8.000 x [format %.3f [expr {$htop / 200.0}]] um"
file mkdir build/layout
cd build/layout
writeall force sram_column
gds write sram_column.gds
quit -noprompt

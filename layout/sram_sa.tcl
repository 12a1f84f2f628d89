# ----------------------------------------------------------------------------------------------------
# sram_sa.tcl: StrongARM sense amplifier and NAND2 SR latch
# ----------------------------------------------------------------------------------------------------
# Run from the project's root (make layout); writes build/layout/sram_sa.mag and sram_sa.gds.
# Schematic: netlist/sram_sa.spice; device names below are the schematic's (fingers are drawn from raw
# layers so that the pairs share their rows).
#
# Rows, bottom to top (x is across the column, every number in um):
#   VSS rail | tail | band 0: SAE, T, BL, BLB | input row, pads down | X bus, Y line
#   latch NMOS row, pads up | cross band: OUTR, OUTL | VDD rail | latch and reset PMOS, pads up
#   band A: SAE, mpl and mpr gates | VDD rail | SR PMOS | band B: SR gates, Q, R | SR NMOS | VSS rail
# Input and latch pairs are split A B B A about x = 4.00 with a dummy at each row end (D6).
# X, Y, OUTL, OUTR and SAE climb on met2 risers between the floorplan's tracks.

source layout/draw.tcl

# ================================================================ floorplan
set CW     8.00
set XM     4.00
set TRACKS {VSS 0.00 0.40 BL 1.50 1.80 VDD 3.80 4.20 BLB 6.20 6.50 VSS 7.60 8.00}
set EDGE   0.75    ;# rails keep this from the block's top and bottom edges
set RAIL   0.41    ;# rail and tap height
set TAPGAP 0.30    ;# tap to diffusion (0.27)
set PADOFF 0.36    ;# gate pad centre beyond its diffusion: licon 0.275 away, li1 0.17 from strip li1
set LEVEL  0.46    ;# pitch of met1 levels in a band

# ================================================================ riser x (met2)
set X_SAE   0.95   ;# SAE, and mirrored
set X_X     2.09   ;# X (Y mirrored)
set X_OUTL  3.20   ;# OUTL (OUTR mirrored)
set X_VSS   0.20   ;# via1 onto the left VSS track (right mirrored)

# ================================================================ device sizes
set W_TAIL  0.75 ;  set L_TAIL 0.15
set W_IN    1.50 ;  set L_IN   0.30
set W_NL    1.50 ;  set L_NL   0.15
set W_PL    0.65 ;  set L_PL   0.15
set W_RST   0.42 ;  set L_RST  0.15
set W_SP1   1.00 ;  set L_SP1  0.18   ;# mps1, mpr1 (regular Vt)
set W_SP2   0.42 ;  set L_SP2  0.15   ;# mps2, mpr2 (hvt)
set W_SN    1.00 ;  set L_SN   0.15   ;# mns1, mns2, mnr1
set W_SNR2  0.42                      ;# mnr2

# ================================================================ rows (y)
set y_rail0  $EDGE
set y_tail   [expr {$y_rail0 + $RAIL + $TAPGAP}]
set y_sae    [expr {$y_tail + $W_TAIL + $PADOFF}]
set y_t      [expr {$y_sae + $LEVEL}]
set y_bl     [expr {$y_t + $LEVEL}]
set y_blb    [expr {$y_bl + $LEVEL}]
set y_inpad  [expr {$y_blb + $LEVEL}]
set y_in     [expr {$y_inpad + $PADOFF}]
set y_xbus   [expr {$y_in + $W_IN + 0.30}]
set y_yline  [expr {$y_xbus + $LEVEL}]
set y_nl     [expr {$y_yline + 0.37}]
set y_nlpad  [expr {$y_nl + $W_NL + $PADOFF}]
set y_outr   [expr {$y_nlpad + $LEVEL}]
set y_outl   [expr {$y_outr + $LEVEL}]
set y_rail1  [expr {$y_outl + 0.32}]
set y_pl     [expr {$y_rail1 + $RAIL + $TAPGAP}]
set y_plpad  [expr {$y_pl + $W_PL + $PADOFF}]
set y_sae2   $y_plpad
set y_gr     [expr {$y_sae2 + $LEVEL}]   ;# mpl gate (OUTR)
set y_gl     [expr {$y_gr + $LEVEL}]     ;# mpr gate (OUTL)
set y_rail2  [expr {$y_gl + 0.31}]
set y_sp     [expr {$y_rail2 + $RAIL + $TAPGAP}]
set y_go     [expr {$y_sp + $W_SP1 + $PADOFF}]   ;# OUTL, OUTR gate landings
set y_q      [expr {$y_go + $LEVEL}]
set y_r      [expr {$y_q + $LEVEL}]
set y_sn     [expr {$y_r + $PADOFF}]
set y_rail3  [expr {$y_sn + $W_SN + $TAPGAP}]
set H        [expr {$y_rail3 + $RAIL + $EDGE}]

units internal
snap internal
drc off
cellname rename (UNNAMED) sram_sa
load sram_sa

# ================================================================ tracks and rails
foreach {net x1 x2} $TRACKS { rect metal2 $x1 0 $x2 $H }

# VSS rails: ptap under met1, full width, via1 onto both VSS tracks
foreach y [list $y_rail0 $y_rail3] {
    tap_rail p 0.50 $y [expr {$CW - 0.50}] [expr {$y + $RAIL}]
    rect metal1 0.04 $y [expr {$CW - 0.04}] [expr {$y + $RAIL}]
    via1_at $X_VSS [expr {$y + $RAIL / 2}]
    via1_at [mx $X_VSS] [expr {$y + $RAIL / 2}]
}
# VDD rails: ntap under met1, via1 onto the VDD track
foreach y [list $y_rail1 $y_rail2] {
    tap_rail n 1.00 $y [expr {$CW - 1.00}] [expr {$y + $RAIL}]
    via1_at $XM [expr {$y + $RAIL / 2}]
}
# one n-well over both VDD rails and every PMOS row, clear of the column's side edges
rect nwell 0.70 [expr {$y_rail1 - 0.30}] [expr {$CW - 0.70}] [expr {$y_sp + $W_SP1 + 0.30}]

# ================================================================ tail: xmtaila, xmtailb
# strips T VSS T, the T strips straight below the input row's
set yt [expr {$y_tail + $W_TAIL}]
island ndiff nmos $y_tail $W_TAIL {2.85 4.00 5.15} [list [list 3.425 $L_TAIL] [list 4.575 $L_TAIL]]
rect li 3.915 [expr {$y_rail0 + 0.30}] 4.085 $y_tail
foreach x {3.425 4.575} {
    gate_line $x $L_TAIL $yt $y_sae
    gpad $x $y_sae
    mcon_at $x $y_sae
}

# ================================================================ band 0
# SAE: full width (abuts the next column), tail pads, risers to the reset PMOS
rect metal1 0 [expr {$y_sae - 0.115}] $CW [expr {$y_sae + 0.115}]
via1_at $X_SAE $y_sae
via1_at [mx $X_SAE] $y_sae

# T: li1 columns from the tail up to the input row, bridged on met1
foreach x {2.85 5.15} {
    rect li [expr {$x - 0.085}] $yt [expr {$x + 0.085}] $y_in
    mcon_at $x $y_t
}
rect metal1 2.705 [expr {$y_t - 0.115}] 5.295 [expr {$y_t + 0.115}]

# BL: track -> met1 -> pads of xmin1a, xmin1b; BLB: track -> met1 -> pads of xmin2a, xmin2b
via1_at 1.65 $y_bl
rect metal1 1.52 [expr {$y_bl - 0.115}] 5.87 [expr {$y_bl + 0.115}]
via1_at [mx 1.65] $y_blb
rect metal1 3.28 [expr {$y_blb - 0.115}] [mx 1.52] [expr {$y_blb + 0.115}]
foreach {x y} [list 2.275 $y_bl 5.725 $y_bl 3.425 $y_blb 4.575 $y_blb] {
    gpad $x $y_inpad
    gate_line $x $L_IN $y_inpad $y_in
    rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] $y_inpad
    mcon_at $x $y
}

# ================================================================ input row
# xmdin1 | xmin1a xmin2a xmin2b xmin1b (strips X T Y T X, pitch 1.15) | xmdin2
set yit [expr {$y_in + $W_IN}]
island ndiff nmos $y_in $W_IN {1.70 2.85 4.00 5.15 6.30} \
    [list [list 2.275 $L_IN] [list 3.425 $L_IN] [list 4.575 $L_IN] [list 5.725 $L_IN]]
# dummies: every terminal on VSS through one li1 patch, met1 out to the VSS track
foreach {s1 g s2} [list 0.56 0.85 1.14 [mx 1.14] [mx 0.85] [mx 0.56]] {
    island ndiff nmos $y_in $W_IN [list $s1 $s2] [list [list $g $L_IN]]
    gpad $g $y_inpad
    gate_line $g $L_IN $y_inpad $y_in
    rect li [expr {$s1 - 0.085}] [expr {$y_inpad - 0.165}] [expr {$s2 + 0.085}] [expr {$y_in + 0.02}]
    mcon_at $g $y_inpad
}
via1_at $X_VSS $y_inpad
via1_at [mx $X_VSS] $y_inpad
rect metal1 0.07 [expr {$y_inpad - 0.115}] 0.995 [expr {$y_inpad + 0.115}]
rect metal1 [mx 0.995] [expr {$y_inpad - 0.115}] [mx 0.07] [expr {$y_inpad + 0.115}]

# ================================================================ X bus, Y line
# X: input strips and latch strips on one met1 bus, riser at X_X
rect metal1 1.555 [expr {$y_xbus - 0.115}] 6.445 [expr {$y_xbus + 0.115}]
foreach x {1.70 6.30} {
    rect li [expr {$x - 0.085}] $yit [expr {$x + 0.085}] [expr {$y_xbus + 0.085}]
    mcon_at $x $y_xbus
}
foreach x {2.285 5.715} {
    rect li [expr {$x - 0.085}] [expr {$y_xbus - 0.085}] [expr {$x + 0.085}] $y_nl
    mcon_at $x $y_xbus
}
via1_at $X_X $y_xbus
# Y: li1 from the input's centre strip to the latch's two Y strips, passing under the X bus; met1 line
# out to the riser at the mirror of X_X
rect li 3.915 $yit 4.085 $y_yline
rect li 3.63 [expr {$y_yline - 0.085}] 4.37 [expr {$y_yline + 0.085}]
foreach x {3.715 4.285} { rect li [expr {$x - 0.085}] $y_yline [expr {$x + 0.085}] $y_nl }
mcon_at 4.00 $y_yline
rect metal1 3.855 [expr {$y_yline - 0.115}] [expr {[mx $X_X] + 0.13}] [expr {$y_yline + 0.115}]
via1_at [mx $X_X] $y_yline

# ================================================================ latch NMOS row
# xmdnl1 | xmnla xmnra xmnrb xmnlb (one island each, gates at pitch 1.00) | xmdnl2
set ynt [expr {$y_nl + $W_NL}]
foreach {s1 g s2} {2.285 2.50 2.715  3.285 3.50 3.715  4.285 4.50 4.715  5.285 5.50 5.715} {
    island ndiff nmos $y_nl $W_NL [list $s1 $s2] [list [list $g $L_NL]]
    gpad $g $y_nlpad
    gate_line $g $L_NL $ynt $y_nlpad
}
foreach {s1 g s2} {1.285 1.50 1.715  6.285 6.50 6.715} {
    island ndiff nmos $y_nl $W_NL [list $s1 $s2] [list [list $g $L_NL]]
    gpad $g $y_nlpad
    gate_line $g $L_NL $ynt $y_nlpad
    rect li [expr {$s1 - 0.085}] [expr {$ynt - 0.02}] [expr {$s2 + 0.085}] [expr {$y_nlpad + 0.165}]
    mcon_at $g $y_nlpad
}
via1_at $X_VSS $y_nlpad
via1_at [mx $X_VSS] $y_nlpad
rect metal1 0.07 [expr {$y_nlpad - 0.115}] 1.645 [expr {$y_nlpad + 0.115}]
rect metal1 [mx 1.645] [expr {$y_nlpad - 0.115}] [mx 0.07] [expr {$y_nlpad + 0.115}]

# ================================================================ cross band
# OUTR (lower line): drains 3.285, 4.715 on met1 stubs; gates of xmnla, xmnlb by li1 stubs
set ystrip [expr {$ynt - 0.145}]
rect metal1 2.355 [expr {$y_outr - 0.115}] 5.645 [expr {$y_outr + 0.115}]
foreach x {3.285 4.715} {
    mcon_at $x $ystrip
    rect metal1 [expr {$x - 0.145}] $ystrip [expr {$x + 0.145}] $y_outr
}
# OUTL (upper line): drains 2.715, 5.285 on met2 jumpers over the OUTR line; gates of xmnra, xmnrb
rect metal1 2.585 [expr {$y_outl - 0.115}] 5.415 [expr {$y_outl + 0.115}]
foreach x {2.715 5.285} {
    mcon_at $x $ystrip
    via1_at $x $ystrip
    via1_at $x $y_outl
    rect metal2 [expr {$x - 0.07}] $ystrip [expr {$x + 0.07}] $y_outl
}
foreach {x y} [list 2.50 $y_outr 5.50 $y_outr 3.50 $y_outl 4.50 $y_outl] {
    rect li [expr {$x - 0.085}] $y_nlpad [expr {$x + 0.085}] $y
    mcon_at $x $y
}
via1_at [mx $X_OUTL] $y_outr
via1_at $X_OUTL $y_outl

# ================================================================ latch and reset PMOS (hvt)
# xmrx xmrl | xmpl xmpr | xmrr xmry; strips X VDD OUTL | OUTL VDD OUTR | OUTR VDD Y
set ypm [expr {$y_pl + 0.21}]
island pdiff pmoshvt $y_pl $W_RST {2.09 2.53 2.97} [list [list 2.31 $L_RST] [list 2.75 $L_RST]]
island pdiff pmoshvt $y_pl $W_RST [list [mx 2.97] [mx 2.53] [mx 2.09]] [list [list [mx 2.75] $L_RST] [list [mx 2.31] $L_RST]]
island pdiff pmoshvt $y_pl $W_PL {3.53 4.00 4.47} [list [list 3.75 $L_PL] [list 4.25 $L_PL]]
# VDD strips down to the rail in li1
foreach x {2.53 4.00 5.47} { rect li [expr {$x - 0.085}] [expr {$y_rail1 + 0.30}] [expr {$x + 0.085}] $y_pl }
# OUTL and OUTR strips bridged on met1 at their risers; X and Y strips on theirs
foreach {x1 x2 xr} [list 2.97 3.53 $X_OUTL [mx 3.53] [mx 2.97] [mx $X_OUTL]] {
    mcon_at $x1 $ypm
    mcon_at $x2 $ypm
    rect metal1 $x1 [expr {$ypm - 0.115}] $x2 [expr {$ypm + 0.115}]
    via1_at $xr $ypm
}
foreach x [list $X_X [mx $X_X]] {
    mcon_at $x $ypm
    via1_at $x $ypm
}
# reset gates of each side joined by a poly bar at one pad on the SAE line
foreach {g1 g2} [list 2.31 2.75 [mx 2.75] [mx 2.31]] {
    gate_line $g1 $L_RST [expr {$y_pl + $W_RST}] $y_sae2
    gate_line $g2 $L_RST [expr {$y_pl + $W_RST}] $y_sae2
    rect poly [expr {$g1 - 0.075}] [expr {$y_sae2 - 0.165}] [expr {$g2 + 0.075}] [expr {$y_sae2 + 0.165}]
    gpad [expr {($g1 + $g2) / 2}] $y_sae2
    mcon_at [expr {($g1 + $g2) / 2}] $y_sae2
}
# ================================================================ band A
rect metal1 [expr {$X_SAE - 0.13}] [expr {$y_sae2 - 0.115}] [mx [expr {$X_SAE - 0.13}]] [expr {$y_sae2 + 0.115}]
foreach x [list $X_SAE [mx $X_SAE]] {
    via1_at $x $y_sae2
    rect metal2 [expr {$x - 0.07}] $y_sae [expr {$x + 0.07}] $y_sae2
}
# xmpl gate (OUTR) and xmpr gate (OUTL): li1 stubs up to met1 lines to the risers
foreach {g y xr} [list 3.75 $y_gr [mx $X_OUTL] 4.25 $y_gl $X_OUTL] {
    gate_line $g $L_PL [expr {$y_pl + $W_PL}] $y_plpad
    gpad $g $y_plpad
    rect li [expr {$g - 0.085}] $y_plpad [expr {$g + 0.085}] $y
    mcon_at $g $y
    rect metal1 [expr {min($g - 0.145, $xr - 0.13)}] [expr {$y - 0.115}] [expr {max($g + 0.145, $xr + 0.13)}] [expr {$y + 0.115}]
    via1_at $xr $y
}

# ================================================================ SR latch
# left NAND (Q): xmps2 | xmps1 over xmns2 xmns1; right NAND (R) mirrored: xmpr1 | xmpr2 over xmnr1 | xmnr2
# gates: R 2.10, OUTL 3.20, OUTR 4.80, Q 5.90, each one poly line from PMOS to NMOS
set ysp2 [expr {$y_sp + 0.21}]
set ysnt [expr {$y_sn + $W_SN}]
island pdiff pmoshvt $y_sp $W_SP2 {1.88 2.32} [list [list 2.10 $L_SP2]]
island pdiff pmos    $y_sp $W_SP1 {2.965 3.435} [list [list 3.20 $L_SP1]]
island pdiff pmos    $y_sp $W_SP1 {4.565 5.035} [list [list 4.80 $L_SP1]]
island pdiff pmoshvt $y_sp $W_SP2 {5.68 6.12} [list [list 5.90 $L_SP2]]
island ndiff nmos    $y_sn $W_SN {1.88 2.65 3.435} [list [list 2.10 $L_SN] [list 3.20 $L_SN]]
island ndiff nmos    $y_sn $W_SN {4.565 5.035} [list [list 4.80 $L_SN]]
island ndiff nmos    $y_sn $W_SNR2 {5.68 6.12} [list [list 5.90 $L_SN]]
gate_line 2.10 $L_SP2 [expr {$y_sp + $W_SP2}] $y_sn
gate_line 5.90 $L_SP2 [expr {$y_sp + $W_SP2}] $y_sn
foreach x {3.20 4.80} {
    gate_line $x $L_SP1 [expr {$y_sp + $W_SP1}] $y_go
    gate_line $x $L_SN $y_go $y_sn
}
# VDD strips down to the rail, VSS strips up to the top rail (li1)
foreach x {1.88 2.965 5.035 6.12} { rect li [expr {$x - 0.085}] [expr {$y_rail2 + 0.30}] [expr {$x + 0.085}] $y_sp }
rect li 1.795 $ysnt 1.965 [expr {$y_rail3 + 0.10}]
rect li 6.035 [expr {$y_sn + $W_SNR2}] 6.205 [expr {$y_rail3 + 0.10}]
# Q strips of xmps2 and xmps1 bridged; R strips of xmpr1 and xmpr2; NR of xmnr1 and xmnr2
foreach {x1 x2 y} [list 2.32 3.435 $ysp2 4.565 5.68 $ysp2 5.035 5.68 [expr {$y_sn + 0.21}]] {
    mcon_at $x1 $y
    mcon_at $x2 $y
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}
# drains Q (3.435) and R (4.565): one li1 column each from PMOS to NMOS across band B
foreach x {3.435 4.565} { rect li [expr {$x - 0.085}] [expr {$y_sp + $W_SP1}] [expr {$x + 0.085}] $y_sn }

# ================================================================ band B
# OUTL and OUTR risers land on their gates' pads (pads set outwards, clear of the drain columns)
foreach {xp xr} [list 3.09 $X_OUTL [mx 3.09] [mx $X_OUTL]] {
    gpad $xp $y_go
    mcon_at $xp $y_go
    via1_at $xr $y_go
    rect metal2 [expr {$xr - 0.07}] $y_outl [expr {$xr + 0.07}] $y_go
}
rect metal2 [expr {[mx $X_OUTL] - 0.07}] $y_outr [expr {[mx $X_OUTL] + 0.07}] $y_outl
# Q: drain column -> met1 -> gate of xmpr2 and xmnr2; R: drain column -> met1 -> gate of xmps2 and xmns2
foreach {xd xg y} [list 3.435 5.90 $y_q 4.565 2.10 $y_r] {
    gpad $xg $y
    mcon_at $xg $y
    mcon_at $xd $y
    rect metal1 [expr {min($xd, $xg) - 0.145}] [expr {$y - 0.115}] [expr {max($xd, $xg) + 0.145}] [expr {$y + 0.115}]
}

# ================================================================ risers X, Y, OUTL
rect metal2 [expr {$X_X - 0.07}] $y_xbus [expr {$X_X + 0.07}] $ypm
rect metal2 [expr {[mx $X_X] - 0.07}] $y_yline [expr {[mx $X_X] + 0.07}] $ypm

# ================================================================ labels
net_label X    metal2 $X_X       [expr {$y_rail1 + $RAIL / 2}]
net_label Y    metal2 [mx $X_X]  [expr {$y_rail1 + $RAIL / 2}]
net_label OUTL metal2 $X_OUTL    [expr {$y_rail1 + $RAIL / 2}]
net_label OUTR metal2 [mx $X_OUTL] [expr {$y_rail1 + $RAIL / 2}]
net_label T    metal1 4.00 $y_t
net_label R    metal1 3.00 $y_r
set ym [expr {$H / 2}]
foreach {net x} {BL 1.65 BLB 6.35 VDD 4.00 VSS 0.20} { port_label $net metal2 $x $ym }
port_label SAE metal1 0.20 $y_sae
port_label Q   metal1 4.20 $y_q

# ================================================================ check and write
box 0 0 [u $CW] [u $H]
property FIXED_BBOX "0 0 [u $CW] [u $H]"
select top cell
puts "sram_sa: [format %.3f $CW] x [format %.3f $H] um"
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
gds write sram_sa.gds
quit -noprompt

# ------------------------------------------------------------------------------------------------------------
# sram_sa.tcl: StrongARM sense amplifier and NAND2 SR latch, drawn in Magic
# ------------------------------------------------------------------------------------------------------------
# Fingers from raw layers so that the split pairs share their rows, A B B A about X_CENTRE with a dummy at
# each row end; X, Y, OUTL, OUTR and SAE climb on met2 risers between the tracks. Rows, bottom to top:
#   VSS rail | tail | band 0: SAE, T, BL, BLB | input row, pads down | X bus, Y line
#   latch NMOS row, pads up | cross band: OUTR, OUTL | VDD rail | latch and reset PMOS, pads up
#   band A: SAE, mpl and mpr gates | VDD rail | SR PMOS | band B: SR gates, Q, R | SR NMOS | VSS rail

source layout/draw.tcl

# ================================================================ floorplan (um)
set WIDTH      8.00
set X_CENTRE   4.00
set TRACKS     {VSS 0.00 0.40 BL 1.50 1.80 VDD 3.80 4.20 BLB 6.20 6.50 VSS 7.60 8.00}
set EDGE       0.75   ;# rails this far from the top and bottom edges
set RAIL       0.41   ;# rail and tap height
set TAP_GAP    0.30   ;# tap to diffusion (0.27)
set PAD_OFFSET 0.36   ;# gate pad beyond its diffusion: licon 0.275 away, li1 0.17 from strip li1
set LEVEL      0.46   ;# pitch of met1 levels in a band

# ================================================================ risers (met2 x)
set X_SAE      0.95   ;# SAE, and mirrored
set X_X        2.09   ;# X (Y mirrored)
set X_OUTL     3.20   ;# OUTL (OUTR mirrored)
set X_VSS      0.20   ;# via1 onto the left VSS track (right mirrored)

# ================================================================ device sizes
set W_TAIL             0.75 ;  set L_TAIL             0.15
set W_INPUT            1.50 ;  set L_INPUT            0.30
set W_LATCH_NMOS       1.50 ;  set L_LATCH_NMOS       0.15
set W_LATCH_PMOS       0.65 ;  set L_LATCH_PMOS       0.15
set W_RESET            0.42 ;  set L_RESET            0.15
set W_SR_PMOS_OUT      1.00 ;  set L_SR_PMOS_OUT      0.18   ;# mps1, mpr1 (regular Vt)
set W_SR_PMOS_FEEDBACK 0.42 ;  set L_SR_PMOS_FEEDBACK 0.15   ;# mps2, mpr2 (hvt)
set W_SR_NMOS          1.00 ;  set L_SR_NMOS          0.15   ;# mns1, mns2, mnr1
set W_SR_NMOS_FEEDBACK 0.42                                  ;# mnr2

# ================================================================ rows (y)
set y_rail0                $EDGE
set y_tail                 [expr {$y_rail0 + $RAIL + $TAP_GAP}]
set y_sae                  [expr {$y_tail + $W_TAIL + $PAD_OFFSET}]
set y_t                    [expr {$y_sae + $LEVEL}]
set y_bl                   [expr {$y_t + $LEVEL}]
set y_blb                  [expr {$y_bl + $LEVEL}]
set y_input_pad            [expr {$y_blb + $LEVEL}]
set y_input                [expr {$y_input_pad + $PAD_OFFSET}]
set y_x_bus                [expr {$y_input + $W_INPUT + 0.30}]
set y_y_line               [expr {$y_x_bus + $LEVEL}]
set y_latch_nmos           [expr {$y_y_line + 0.37}]
set y_latch_nmos_pad       [expr {$y_latch_nmos + $W_LATCH_NMOS + $PAD_OFFSET}]
set y_outr                 [expr {$y_latch_nmos_pad + $LEVEL}]
set y_outl                 [expr {$y_outr + $LEVEL}]
set y_rail1                [expr {$y_outl + 0.32}]
set y_latch_pmos           [expr {$y_rail1 + $RAIL + $TAP_GAP}]
set y_latch_pmos_pad       [expr {$y_latch_pmos + $W_LATCH_PMOS + $PAD_OFFSET}]
set y_sae_upper            $y_latch_pmos_pad
set y_gate_outr            [expr {$y_sae_upper + $LEVEL}]   ;# mpl gate
set y_gate_outl            [expr {$y_gate_outr + $LEVEL}]   ;# mpr gate
set y_rail2                [expr {$y_gate_outl + 0.31}]
set y_sr_pmos              [expr {$y_rail2 + $RAIL + $TAP_GAP}]
set y_sr_gate_out          [expr {$y_sr_pmos + $W_SR_PMOS_OUT + $PAD_OFFSET}]   ;# OUTL, OUTR gate pads
set y_q                    [expr {$y_sr_gate_out + $LEVEL}]
set y_r                    [expr {$y_q + $LEVEL}]
set y_sr_nmos              [expr {$y_r + $PAD_OFFSET}]
set y_rail3                [expr {$y_sr_nmos + $W_SR_NMOS + $TAP_GAP}]
set HEIGHT                 [expr {$y_rail3 + $RAIL + $EDGE}]

units internal
snap internal
drc off
cellname rename (UNNAMED) sram_sa
load sram_sa

# ================================================================ tracks and rails
foreach {net x1 x2} $TRACKS { rect metal2 $x1 0 $x2 $HEIGHT }

# VSS rails: ptap under met1, full width, via1 onto both VSS tracks
foreach y [list $y_rail0 $y_rail3] {
    tap_rail p 0.50 $y [expr {$WIDTH - 0.50}] [expr {$y + $RAIL}]
    rect metal1 0.04 $y [expr {$WIDTH - 0.04}] [expr {$y + $RAIL}]
    via1_at $X_VSS [expr {$y + $RAIL / 2}]
    via1_at [mirror $X_VSS] [expr {$y + $RAIL / 2}]
}
# VDD rails: ntap under met1, via1 onto the VDD track
foreach y [list $y_rail1 $y_rail2] {
    tap_rail n 1.00 $y [expr {$WIDTH - 1.00}] [expr {$y + $RAIL}]
    via1_at $X_CENTRE [expr {$y + $RAIL / 2}]
}
# one n-well over both VDD rails and every PMOS row, clear of the column's side edges
rect nwell 0.70 [expr {$y_rail1 - 0.30}] [expr {$WIDTH - 0.70}] [expr {$y_sr_pmos + $W_SR_PMOS_OUT + 0.30}]

# ================================================================ tail: xmtaila, xmtailb
# strips T VSS T, the T strips straight below the input row's
set y_tail_top [expr {$y_tail + $W_TAIL}]
island ndiff nmos $y_tail $W_TAIL {2.85 4.00 5.15} [list [list 3.425 $L_TAIL] [list 4.575 $L_TAIL]]
rect li 3.915 [expr {$y_rail0 + 0.30}] 4.085 $y_tail
foreach x {3.425 4.575} {
    gate_line $x $L_TAIL $y_tail_top $y_sae
    gate_pad $x $y_sae
    mcon_at $x $y_sae
}

# ================================================================ band 0
# SAE: full width (abuts the next column), tail pads, risers to the reset PMOS
rect metal1 0 [expr {$y_sae - 0.115}] $WIDTH [expr {$y_sae + 0.115}]
via1_at $X_SAE $y_sae
via1_at [mirror $X_SAE] $y_sae

# T: li1 columns from the tail up to the input row, bridged on met1
foreach x {2.85 5.15} {
    rect li [expr {$x - 0.085}] $y_tail_top [expr {$x + 0.085}] $y_input
    mcon_at $x $y_t
}
rect metal1 2.705 [expr {$y_t - 0.115}] 5.295 [expr {$y_t + 0.115}]

# BL: track -> met1 -> pads of xmin1a, xmin1b; BLB: track -> met1 -> pads of xmin2a, xmin2b
via1_at 1.65 $y_bl
rect metal1 1.52 [expr {$y_bl - 0.115}] 5.87 [expr {$y_bl + 0.115}]
via1_at [mirror 1.65] $y_blb
rect metal1 3.28 [expr {$y_blb - 0.115}] [mirror 1.52] [expr {$y_blb + 0.115}]
foreach {x y} [list 2.275 $y_bl 5.725 $y_bl 3.425 $y_blb 4.575 $y_blb] {
    gate_pad $x $y_input_pad
    gate_line $x $L_INPUT $y_input_pad $y_input
    rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] $y_input_pad
    mcon_at $x $y
}

# ================================================================ input row
# xmdin1 | xmin1a xmin2a xmin2b xmin1b (strips X T Y T X, pitch 1.15) | xmdin2
set y_input_top [expr {$y_input + $W_INPUT}]
island ndiff nmos $y_input $W_INPUT {1.70 2.85 4.00 5.15 6.30} \
    [list [list 2.275 $L_INPUT] [list 3.425 $L_INPUT] [list 4.575 $L_INPUT] [list 5.725 $L_INPUT]]
dummy_pair $y_input $W_INPUT $L_INPUT 0.56 0.85 1.14 $y_input_pad $X_VSS

# ================================================================ X bus, Y line
# X: input strips and latch strips on one met1 bus, riser at X_X
rect metal1 1.555 [expr {$y_x_bus - 0.115}] 6.445 [expr {$y_x_bus + 0.115}]
foreach x {1.70 6.30} {
    rect li [expr {$x - 0.085}] $y_input_top [expr {$x + 0.085}] [expr {$y_x_bus + 0.085}]
    mcon_at $x $y_x_bus
}
foreach x {2.285 5.715} {
    rect li [expr {$x - 0.085}] [expr {$y_x_bus - 0.085}] [expr {$x + 0.085}] $y_latch_nmos
    mcon_at $x $y_x_bus
}
via1_at $X_X $y_x_bus
# Y: li1 from the input's centre strip to the latch's two Y strips, passing under the X bus; met1 line
# out to the riser at the mirror of X_X
rect li 3.915 $y_input_top 4.085 $y_y_line
rect li 3.63 [expr {$y_y_line - 0.085}] 4.37 [expr {$y_y_line + 0.085}]
foreach x {3.715 4.285} { rect li [expr {$x - 0.085}] $y_y_line [expr {$x + 0.085}] $y_latch_nmos }
mcon_at 4.00 $y_y_line
rect metal1 3.855 [expr {$y_y_line - 0.115}] [expr {[mirror $X_X] + 0.13}] [expr {$y_y_line + 0.115}]
via1_at [mirror $X_X] $y_y_line

# ================================================================ latch NMOS row
# xmdnl1 | xmnla xmnra xmnrb xmnlb (one island each, gates at pitch 1.00) | xmdnl2
set y_latch_nmos_top [expr {$y_latch_nmos + $W_LATCH_NMOS}]
foreach {s1 g s2} {2.285 2.50 2.715  3.285 3.50 3.715  4.285 4.50 4.715  5.285 5.50 5.715} {
    island ndiff nmos $y_latch_nmos $W_LATCH_NMOS [list $s1 $s2] [list [list $g $L_LATCH_NMOS]]
    gate_pad $g $y_latch_nmos_pad
    gate_line $g $L_LATCH_NMOS $y_latch_nmos_top $y_latch_nmos_pad
}
dummy_pair $y_latch_nmos $W_LATCH_NMOS $L_LATCH_NMOS 1.285 1.50 1.715 $y_latch_nmos_pad $X_VSS

# ================================================================ cross band
# OUTR (lower line): drains 3.285, 4.715 on met1 stubs; gates of xmnla, xmnlb by li1 stubs
set y_drain [expr {$y_latch_nmos_top - 0.145}]
rect metal1 2.355 [expr {$y_outr - 0.115}] 5.645 [expr {$y_outr + 0.115}]
foreach x {3.285 4.715} {
    mcon_at $x $y_drain
    rect metal1 [expr {$x - 0.145}] $y_drain [expr {$x + 0.145}] $y_outr
}
# OUTL (upper line): drains 2.715, 5.285 on met2 jumpers over the OUTR line; gates of xmnra, xmnrb
rect metal1 2.585 [expr {$y_outl - 0.115}] 5.415 [expr {$y_outl + 0.115}]
foreach x {2.715 5.285} {
    mcon_at $x $y_drain
    via1_at $x $y_drain
    via1_at $x $y_outl
    rect metal2 [expr {$x - 0.07}] $y_drain [expr {$x + 0.07}] $y_outl
}
foreach {x y} [list 2.50 $y_outr 5.50 $y_outr 3.50 $y_outl 4.50 $y_outl] {
    rect li [expr {$x - 0.085}] $y_latch_nmos_pad [expr {$x + 0.085}] $y
    mcon_at $x $y
}
via1_at [mirror $X_OUTL] $y_outr
via1_at $X_OUTL $y_outl

# ================================================================ latch and reset PMOS (hvt)
# xmrx xmrl | xmpl xmpr | xmrr xmry; strips X VDD OUTL | OUTL VDD OUTR | OUTR VDD Y
set y_latch_pmos_contact [expr {$y_latch_pmos + 0.21}]
island pdiff pmoshvt $y_latch_pmos $W_RESET {2.09 2.53 2.97} [list [list 2.31 $L_RESET] [list 2.75 $L_RESET]]
island pdiff pmoshvt $y_latch_pmos $W_RESET [list [mirror 2.97] [mirror 2.53] [mirror 2.09]] [list [list [mirror 2.75] $L_RESET] [list [mirror 2.31] $L_RESET]]
island pdiff pmoshvt $y_latch_pmos $W_LATCH_PMOS {3.53 4.00 4.47} [list [list 3.75 $L_LATCH_PMOS] [list 4.25 $L_LATCH_PMOS]]
# VDD strips down to the rail in li1
foreach x {2.53 4.00 5.47} { rect li [expr {$x - 0.085}] [expr {$y_rail1 + 0.30}] [expr {$x + 0.085}] $y_latch_pmos }
# OUTL and OUTR strips bridged on met1 at their risers; X and Y strips on theirs
foreach {x1 x2 xr} [list 2.97 3.53 $X_OUTL [mirror 3.53] [mirror 2.97] [mirror $X_OUTL]] {
    mcon_at $x1 $y_latch_pmos_contact
    mcon_at $x2 $y_latch_pmos_contact
    rect metal1 $x1 [expr {$y_latch_pmos_contact - 0.115}] $x2 [expr {$y_latch_pmos_contact + 0.115}]
    via1_at $xr $y_latch_pmos_contact
}
foreach x [list $X_X [mirror $X_X]] {
    mcon_at $x $y_latch_pmos_contact
    via1_at $x $y_latch_pmos_contact
}
# reset gates of each side joined by a poly bar at one pad on the SAE line
foreach {g1 g2} [list 2.31 2.75 [mirror 2.75] [mirror 2.31]] {
    gate_line $g1 $L_RESET [expr {$y_latch_pmos + $W_RESET}] $y_sae_upper
    gate_line $g2 $L_RESET [expr {$y_latch_pmos + $W_RESET}] $y_sae_upper
    rect poly [expr {$g1 - 0.075}] [expr {$y_sae_upper - 0.165}] [expr {$g2 + 0.075}] [expr {$y_sae_upper + 0.165}]
    gate_pad [expr {($g1 + $g2) / 2}] $y_sae_upper
    mcon_at [expr {($g1 + $g2) / 2}] $y_sae_upper
}
# ================================================================ band A
rect metal1 [expr {$X_SAE - 0.13}] [expr {$y_sae_upper - 0.115}] [mirror [expr {$X_SAE - 0.13}]] [expr {$y_sae_upper + 0.115}]
foreach x [list $X_SAE [mirror $X_SAE]] {
    via1_at $x $y_sae_upper
    rect metal2 [expr {$x - 0.07}] $y_sae [expr {$x + 0.07}] $y_sae_upper
}
# xmpl gate (OUTR) and xmpr gate (OUTL): li1 stubs up to met1 lines to the risers
foreach {g y xr} [list 3.75 $y_gate_outr [mirror $X_OUTL] 4.25 $y_gate_outl $X_OUTL] {
    gate_line $g $L_LATCH_PMOS [expr {$y_latch_pmos + $W_LATCH_PMOS}] $y_latch_pmos_pad
    gate_pad $g $y_latch_pmos_pad
    rect li [expr {$g - 0.085}] $y_latch_pmos_pad [expr {$g + 0.085}] $y
    mcon_at $g $y
    rect metal1 [expr {min($g - 0.145, $xr - 0.13)}] [expr {$y - 0.115}] [expr {max($g + 0.145, $xr + 0.13)}] [expr {$y + 0.115}]
    via1_at $xr $y
}

# ================================================================ SR latch
# left NAND (Q): xmps2 | xmps1 over xmns2 xmns1; right NAND (R) mirrored: xmpr1 | xmpr2 over xmnr1 | xmnr2
# gates: R 2.10, OUTL 3.20, OUTR 4.80, Q 5.90, each one poly line from PMOS to NMOS
set y_sr_contact [expr {$y_sr_pmos + 0.21}]
set y_sr_nmos_top [expr {$y_sr_nmos + $W_SR_NMOS}]
island pdiff pmoshvt $y_sr_pmos $W_SR_PMOS_FEEDBACK {1.88 2.32}        [list [list 2.10 $L_SR_PMOS_FEEDBACK]]
island pdiff pmos    $y_sr_pmos $W_SR_PMOS_OUT      {2.965 3.435}     [list [list 3.20 $L_SR_PMOS_OUT]]
island pdiff pmos    $y_sr_pmos $W_SR_PMOS_OUT      {4.565 5.035}     [list [list 4.80 $L_SR_PMOS_OUT]]
island pdiff pmoshvt $y_sr_pmos $W_SR_PMOS_FEEDBACK {5.68 6.12}       [list [list 5.90 $L_SR_PMOS_FEEDBACK]]
island ndiff nmos    $y_sr_nmos $W_SR_NMOS          {1.88 2.65 3.435} [list [list 2.10 $L_SR_NMOS] [list 3.20 $L_SR_NMOS]]
island ndiff nmos    $y_sr_nmos $W_SR_NMOS          {4.565 5.035}     [list [list 4.80 $L_SR_NMOS]]
island ndiff nmos    $y_sr_nmos $W_SR_NMOS_FEEDBACK {5.68 6.12}       [list [list 5.90 $L_SR_NMOS]]
gate_line 2.10 $L_SR_PMOS_FEEDBACK [expr {$y_sr_pmos + $W_SR_PMOS_FEEDBACK}] $y_sr_nmos
gate_line 5.90 $L_SR_PMOS_FEEDBACK [expr {$y_sr_pmos + $W_SR_PMOS_FEEDBACK}] $y_sr_nmos
foreach x {3.20 4.80} {
    gate_line $x $L_SR_PMOS_OUT [expr {$y_sr_pmos + $W_SR_PMOS_OUT}] $y_sr_gate_out
    gate_line $x $L_SR_NMOS $y_sr_gate_out $y_sr_nmos
}
# VDD strips down to the rail, VSS strips up to the top rail (li1)
foreach x {1.88 2.965 5.035 6.12} { rect li [expr {$x - 0.085}] [expr {$y_rail2 + 0.30}] [expr {$x + 0.085}] $y_sr_pmos }
rect li 1.795 $y_sr_nmos_top 1.965 [expr {$y_rail3 + 0.10}]
rect li 6.035 [expr {$y_sr_nmos + $W_SR_NMOS_FEEDBACK}] 6.205 [expr {$y_rail3 + 0.10}]
# Q strips of xmps2 and xmps1 bridged; R strips of xmpr1 and xmpr2; NR of xmnr1 and xmnr2
foreach {x1 x2 y} [list 2.32 3.435 $y_sr_contact 4.565 5.68 $y_sr_contact 5.035 5.68 [expr {$y_sr_nmos + 0.21}]] {
    mcon_at $x1 $y
    mcon_at $x2 $y
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}
# drains Q (3.435) and R (4.565): one li1 column each from PMOS to NMOS across band B
foreach x {3.435 4.565} { rect li [expr {$x - 0.085}] [expr {$y_sr_pmos + $W_SR_PMOS_OUT}] [expr {$x + 0.085}] $y_sr_nmos }

# ================================================================ band B
# OUTL and OUTR risers land on their gates' pads (pads set outwards, clear of the drain columns)
foreach {xp xr} [list 3.09 $X_OUTL [mirror 3.09] [mirror $X_OUTL]] {
    gate_pad $xp $y_sr_gate_out
    mcon_at $xp $y_sr_gate_out
    via1_at $xr $y_sr_gate_out
    rect metal2 [expr {$xr - 0.07}] $y_outl [expr {$xr + 0.07}] $y_sr_gate_out
}
rect metal2 [expr {[mirror $X_OUTL] - 0.07}] $y_outr [expr {[mirror $X_OUTL] + 0.07}] $y_outl
# Q: drain column -> met1 -> gate of xmpr2 and xmnr2; R: drain column -> met1 -> gate of xmps2 and xmns2
foreach {xd xg y} [list 3.435 5.90 $y_q 4.565 2.10 $y_r] {
    gate_pad $xg $y
    mcon_at $xg $y
    mcon_at $xd $y
    rect metal1 [expr {min($xd, $xg) - 0.145}] [expr {$y - 0.115}] [expr {max($xd, $xg) + 0.145}] [expr {$y + 0.115}]
}

# ================================================================ risers X, Y, OUTL
rect metal2 [expr {$X_X - 0.07}] $y_x_bus [expr {$X_X + 0.07}] $y_latch_pmos_contact
rect metal2 [expr {[mirror $X_X] - 0.07}] $y_y_line [expr {[mirror $X_X] + 0.07}] $y_latch_pmos_contact

# ================================================================ labels
net_label X    metal2 $X_X               [expr {$y_rail1 + $RAIL / 2}]
net_label Y    metal2 [mirror $X_X]      [expr {$y_rail1 + $RAIL / 2}]
net_label OUTL metal2 $X_OUTL            [expr {$y_rail1 + $RAIL / 2}]
net_label OUTR metal2 [mirror $X_OUTL]   [expr {$y_rail1 + $RAIL / 2}]
net_label T    metal1 4.00               $y_t
net_label R    metal1 3.00               $y_r
set y_middle [expr {$HEIGHT / 2}]
foreach {net x} {BL 1.65 BLB 6.35 VDD 4.00 VSS 0.20} { port_label $net metal2 $x $y_middle }
port_label SAE metal1 0.20 $y_sae
port_label Q   metal1 4.20 $y_q

# ================================================================ check and write
property FIXED_BBOX "0 0 [internal $WIDTH] [internal $HEIGHT]"
puts "sram_sa: [format %.3f $WIDTH] x [format %.3f $HEIGHT] um"
magic_drc
write_layout sram_sa

# sram_wdrv.tcl -- layout of the write driver with negative-bitline boost (sram16x16, SKY130)
# Run from the working folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $PWD/sram_wdrv.tcl </dev/null
# Writes build/layout/sram_wdrv.mag (+ device subcells) and build/layout/sram_wdrv.gds.
#
# Plan (floorplan.md): width 8.00, met2 tracks VSS|BL|VDD|BLB|VSS run the full height; nothing but the
# tracks within 0.70 of the top and bottom edges.
#  * bottom: VSS rail, the footer lying on its side (W along x) so that its drain strip is the VNEG bar;
#    the two pull-downs stand on that bar, mirrored about x = 4, drains under their bitline tracks;
#    the NOR pull-down NMOS (sources on VNEG) sit on the same bar, mirrored.
#  * centre column (n-well, under the VDD track): all PMOS, sources jogged onto the VDD track;
#    side columns: NMOS, sources jogged onto the VSS edge tracks.
#  * WDE and KICK full-width met1 lines, then the input inverters and the kick chain stacked above
#    (s1..s3 right, s4..s5 left); gates are joined in li1, outputs in met1, vertical hops in met2.
#  * five equal MIMs stacked in x 2.30..4.86 (>= 0.5 from BL/BLB), top plates tied by a met4 spine
#    (x 5.16..5.70) that drops onto the VNEG bar; kick MIM on top (next to the kick inverter),
#    the four reservoir MIMs below with their bottom plates joined in met3 and tied to the VSS rail.

# ------------------------------------------------------------------ sizes (um) ----------
# data gating
set W_in_n 0.42 ; set W_in_p 0.84 ; set L_in 0.15      ;# DIN and WDE input inverters
set W_nor_p 1.5 ; set W_nor_n 0.42 ; set L_nor 0.15    ;# NOR2 (GL, GR)
set W_pd 4.0 ; set L_pd 0.15                           ;# pull-downs on BL / BLB
set W_ft 4.0 ; set L_ft 0.15                           ;# footer VNEG -> VSS
# kick chain
set W_d1p 1.0  ; set L_d1p 0.15 ; set W_d1n 0.42 ; set L_d1n 1.25   ;# s1 delay
set W_d2p 2.0  ; set L_d2p 0.15 ; set W_d2n 1.0  ; set L_d2n 0.15   ;# s2
set W_fgp 2.0  ; set L_fgp 0.15 ; set W_fgn 3.0  ; set L_fgn 0.15   ;# s3 footer gate
set W_d4p 3.5  ; set L_d4p 0.15 ; set W_d4n 1.5  ; set L_d4n 0.15   ;# s4
set W_kp 1.0   ; set L_kp 0.15  ; set W_kn 4.0   ; set L_kn 0.15    ;# s5 kick inverter
# MIMs
set W_cap 2.15 ; set L_cap 2.15

# ------------------------------------------------------------------ floorplan (um) ------
set WID 8.0
set EDGE 0.70                  ;# keep-out at top and bottom edges
set X_VSSL {0.00 0.40} ; set X_BL {1.50 1.80} ; set X_VDD {3.80 4.20}
set X_BLB {6.20 6.50} ; set X_VSSR {7.60 8.00}
# MIM stack
set CAP_X 3.58                 ;# centre of the MIM column (met3 2.305..4.855)
set CAP_Y0 0.75                ;# bottom of the lowest met3 plate
set CAP_P 4.31                 ;# pitch: 4.01 plate + 0.30 met3 space
set CAP_GK 0.90                ;# extra gap under the kick MIM: its plate >= 1.34 from the reservoir capm
set SPINE {5.16 5.70}          ;# met4 VNEG spine (<= 5.70: 0.5 from BLB)
set H [expr {$CAP_Y0 + 4*$CAP_P + $CAP_GK + 4.01 + $EDGE}]
# device columns
set XL 0.85 ; set XR [expr {$WID - 0.85}]   ;# side NMOS columns (source strip next to VSS track)
set XA 3.45 ; set XB [expr {$WID - 3.45}]   ;# centre PMOS columns (source strip next to VDD track)
set XA0 3.43 ; set XB0 [expr {$WID - 3.43}] ;# NOR PMOS: a little wider apart for the WDEB li1 spine
set XPD 1.95 ; set XPR [expr {$WID - 1.95}] ;# pull-downs: drain strip under BL / BLB
set XNOR 3.0 ; set XNORR [expr {$WID - 3.0}];# NOR NMOS
set VM2L 0.23 ; set VM2R [expr {$WID - 0.23}] ;# x of the via1 onto the VSS tracks

# ------------------------------------------------------------------ helpers ---------------
proc u {v} { return [expr {int(round($v*200.0))}] }           ;# um -> internal units (5 nm)
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}
proc sq {layer x y s} { set h [expr {$s/2.0}]; rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc via1 {x y} { sq via1 $x $y 0.32 }                 ;# 0.32: 0.085 enclosure on all sides (via.5a)
proc via2 {x y} { sq via2 $x $y 0.37 }
proc via3 {x y} { sq via3 $x $y 0.40 }
proc mcon {x y} { sq mcon $x $y 0.17 ; sq metal1 $x $y 0.29 }   ;# 0.06 met1 enclosure on all sides

# place a generated MOSFET (one finger, gate contact on top only, li1-only gate pad) with its
# diffusion centred at (xc, yc); records the diffusion and the li1 gate pad in DIFF() and PAD()
proc mos {name model w l xc yc {orient 0}} {
    global TOP DIFF PAD
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf 1 m 1 guard 0 viagate 0 topc 1 botc 0
    set def [instance list celldef $name]
    select cell $name
    delete
    load $def
    box values -20000 -20000 20000 20000
    if {[string match *pfet* $model]} { select area pdiff } else { select area ndiff }
    set d [select bbox] ; select clear
    select area polycont
    set p [select bbox] ; select clear
    load $TOP
    set cx [expr {([lindex $d 0]+[lindex $d 2])/2}]
    set cy [expr {([lindex $d 1]+[lindex $d 3])/2}]
    if {$orient == 0} { getcell $def child $cx $cy parent [u $xc] [u $yc] } else { getcell $def $orient child $cx $cy parent [u $xc] [u $yc] }
    identify $name
    set ox [expr {[u $xc] - $cx}] ; set oy [expr {[u $yc] - $cy}]
    if {$orient == 0} {
        set DIFF($name) [list [expr {([lindex $d 0]+$ox)/200.0}] [expr {([lindex $d 1]+$oy)/200.0}] \
                              [expr {([lindex $d 2]+$ox)/200.0}] [expr {([lindex $d 3]+$oy)/200.0}]]
        # li1 pad = polycont widened by 0.08 on each side in x
        set PAD($name) [list [expr {([lindex $p 0]+$ox)/200.0 - 0.08}] [expr {([lindex $p 1]+$oy)/200.0}] \
                             [expr {([lindex $p 2]+$ox)/200.0 + 0.08}] [expr {([lindex $p 3]+$oy)/200.0}]]
    }
}
# place by diffusion bottom (yb) instead of centre
proc mosb {name model w l xc yb} { mos $name $model $w $l $xc [expr {$yb + $w/2.0}] }
proc dx1 {n} { global DIFF; lindex $DIFF($n) 0 }
proc dy1 {n} { global DIFF; lindex $DIFF($n) 1 }
proc dx2 {n} { global DIFF; lindex $DIFF($n) 2 }
proc dy2 {n} { global DIFF; lindex $DIFF($n) 3 }
proc padx1 {n} { global PAD; lindex $PAD($n) 0 }
proc pady1 {n} { global PAD; lindex $PAD($n) 1 }
proc padx2 {n} { global PAD; lindex $PAD($n) 2 }
proc pady2 {n} { global PAD; lindex $PAD($n) 3 }
# met1 source/drain strips of a one-finger device (left / right of the gate), and their centres
proc sl1 {n} { list [expr {[dx1 $n]+0.03}] [expr {[dx1 $n]+0.26}] }
proc sr1 {n} { list [expr {[dx2 $n]-0.26}] [expr {[dx2 $n]-0.03}] }
proc slc {n} { expr {[dx1 $n]+0.145} }
proc src {n} { expr {[dx2 $n]-0.145} }
# extend a device's left/right met1 strip vertically to y
proc stripL {n y} { lassign [sl1 $n] a b; rect metal1 $a [dy1 $n] $b $y }
proc stripR {n y} { lassign [sr1 $n] a b; rect metal1 $a [dy1 $n] $b $y }
# source jogs onto the supply tracks (met1 + a column of via1 cuts), over the strip's length
proc to_vssL {n} { global VM2L; lassign [sl1 $n] a b
    rect metal1 0.07 [dy1 $n] $b [dy2 $n]; rect via1 0.07 [expr {[dy1 $n]+0.05}] 0.39 [expr {[dy2 $n]-0.05}] }
proc to_vssR {n} { global WID; lassign [sr1 $n] a b
    rect metal1 $a [dy1 $n] [expr {$WID-0.07}] [dy2 $n]; rect via1 [expr {$WID-0.39}] [expr {[dy1 $n]+0.05}] [expr {$WID-0.07}] [expr {[dy2 $n]-0.05}] }
proc to_vddR {n} { lassign [sr1 $n] a b            ;# col A PMOS: right strip -> VDD track
    rect metal1 $a [dy1 $n] 4.16 [dy2 $n]; rect via1 3.84 [expr {[dy1 $n]+0.05}] 4.16 [expr {[dy2 $n]-0.05}] }
proc to_vddL {n} { lassign [sl1 $n] a b            ;# col B PMOS: left strip -> VDD track
    rect metal1 3.84 [dy1 $n] $b [dy2 $n]; rect via1 3.84 [expr {[dy1 $n]+0.05}] 4.16 [expr {[dy2 $n]-0.05}] }
# li1 line joining gate pads (covers the union of the pads' heights)
proc gateline {x1 x2 args} {
    set y1 1e9 ; set y2 -1e9
    foreach n $args { set y1 [expr {min($y1,[pady1 $n])}] ; set y2 [expr {max($y2,[pady2 $n])}] }
    rect locali $x1 $y1 $x2 $y2
    return [list $y1 $y2]
}
# substrate / well taps (diffusion 0.40 x 0.50, one licon, li1, mcon, met1)
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psubdiff ; set c psubdiffcont } else { set d nsubdiff ; set c nsubdiffcont }
    rect $d $x1 $y1 $x2 $y2
    set xc [expr {($x1+$x2)/2.0}] ; set yc [expr {($y1+$y2)/2.0}]
    sq $c $xc $yc 0.17
    rect locali $x1 $y1 $x2 $y2
    sq mcon $xc $yc 0.17
}

# ------------------------------------------------------------------ start ---------------
drc off
snap internal
set TOP sram_wdrv
cellname rename (UNNAMED) $TOP
load $TOP

set NF sky130_fd_pr__nfet_01v8
set PF sky130_fd_pr__pfet_01v8_hvt

# ================= bottom: footer, pull-downs, NOR pull-down NMOS (the VNEG node) =================
set Y_RAIL {0.75 1.10}
set FT_Y 1.55                                 ;# footer diffusion centre (W along x, x 2.0..6.0)
# footer on its side: rotated so its gate pad is at the right end; bottom strip VSS, top strip VNEG
mos xmft $NF $W_ft $L_ft 4.0 $FT_Y 90
set FT_X1 [expr {4.0 - $W_ft/2.0}] ; set FT_X2 [expr {4.0 + $W_ft/2.0}]
set FT_VSS [list [expr {$FT_Y-0.335}] [expr {$FT_Y-0.105}]]
set FT_VNEG [list [expr {$FT_Y+0.105}] [expr {$FT_Y+0.335}]]
set FT_PAD [list [expr {$FT_X2+0.19}] [expr {$FT_Y-0.165}] [expr {$FT_X2+0.36}] [expr {$FT_Y+0.165}]]
# pull-downs and NOR NMOS stand on the VNEG strip
set Y_PD [expr {$FT_Y + 0.80}]                 ;# diffusion bottom: clear of the footer's gate pad
mosb xmpl $NF $W_pd $L_pd $XPD  $Y_PD
mosb xmpr $NF $W_pd $L_pd $XPR  $Y_PD
mosb xmgl4 $NF $W_nor_n $L_nor $XNOR  $Y_PD              ;# gate WDEB
mosb xmgr4 $NF $W_nor_n $L_nor $XNORR $Y_PD
set Y_NOR2 [expr {$Y_PD + $W_nor_n + 0.78}]
mosb xmgl3 $NF $W_nor_n $L_nor $XNOR  $Y_NOR2            ;# gate DIN
mosb xmgr3 $NF $W_nor_n $L_nor $XNORR $Y_NOR2            ;# gate DINB
# NOR PMOS in the centre column: series pair, WDEB-gated one (output side) below
set NW_Y1 [expr {[dy2 xmgl3] + 0.38}]
set Y_NP1 [expr {$NW_Y1 + 1.00}]             ;# room for the n-well taps under them
mosb xmgl2 $PF $W_nor_p $L_nor $XA0 $Y_NP1               ;# GLM -> GL, gate WDEB
mosb xmgr2 $PF $W_nor_p $L_nor $XB0 $Y_NP1
set Y_NP2 [expr {[dy2 xmgl2] + 0.485 + 0.34}]
mosb xmgl1 $PF $W_nor_p $L_nor $XA0 $Y_NP2               ;# VDD -> GLM, gate DIN
mosb xmgr1 $PF $W_nor_p $L_nor $XB0 $Y_NP2               ;# VDD -> GRM, gate DINB

# ================= WDE / KICK lines and the two crossings =================
set Y_WDE  [list [expr {[dy2 xmgl1] + 0.15}] [expr {[dy2 xmgl1] + 0.45}]]   ;# met1 may pass over the li1 pads
set Y_KICK [list [expr {[lindex $Y_WDE 1] + 0.20}] [expr {[lindex $Y_WDE 1] + 0.50}]]
set Y_XDINB [list [expr {[lindex $Y_KICK 1] + 0.20}] [expr {[lindex $Y_KICK 1] + 0.49}]]
set Y_XWDEB [list [expr {[lindex $Y_XDINB 1] + 0.20}] [expr {[lindex $Y_XDINB 1] + 0.49}]]
set Y_LO [expr {[lindex $Y_XWDEB 1] + 0.25}]   ;# bottom of the input inverters' PMOS

# ================= upper region: input inverters and kick chain =================
# stacking rules: next device bottom >= top + poly/pad overhang (0.485 pfet, 0.44 nfet) + 0.21 + 0.13
proc mx {args} { tcl::mathfunc::max {*}$args }
# R0: WDE inverter (right); L0: DIN inverter (left)
set T_R0 [expr {$Y_LO + [mx $W_in_p $W_in_n]}]
set T_L0 $T_R0
mosb xmipw $PF $W_in_p $L_in $XB [expr {$T_R0 - $W_in_p}]
mosb xmiw  $NF $W_in_n $L_in $XR [expr {$T_R0 - $W_in_n}]
mosb xmipd $PF $W_in_p $L_in $XA [expr {$T_L0 - $W_in_p}]
mosb xmid  $NF $W_in_n $L_in $XL [expr {$T_L0 - $W_in_n}]
# R1: s1, the delay (long NMOS spans the right side, x 5.69..7.52)
set T_R1 [expr {$T_R0 + 0.825 + [mx $W_d1p $W_d1n]}]
set X_D1N [expr {$WID - 0.485 - ($L_d1n/2.0 + 0.29)}]
mosb xmd1p $PF $W_d1p $L_d1p $XB [expr {$T_R1 - $W_d1p}]
mosb xmd1n $NF $W_d1n $L_d1n $X_D1N [expr {$T_R1 - $W_d1n}]
# R2: s2
set T_R2 [expr {$T_R1 + 0.825 + [mx $W_d2p $W_d2n]}]
mosb xmd2p $PF $W_d2p $L_d2p $XB [expr {$T_R2 - $W_d2p}]
mosb xmd2n $NF $W_d2n $L_d2n $XR [expr {$T_R2 - $W_d2n}]
# L1: s4 (left); its gate line crosses the centre above s2's gate line
set T_L1 [mx [expr {$T_L0 + 0.825 + [mx $W_d4p $W_d4n]}] [expr {$T_R2 + 0.40}]]
mosb xmd4p $PF $W_d4p $L_d4p $XA [expr {$T_L1 - $W_d4p}]
mosb xmd4n $NF $W_d4n $L_d4n $XL [expr {$T_L1 - $W_d4n}]
# R3: s3, footer gate driver (right); its PMOS clears s4's gate line
set T_R3 [mx [expr {$T_L1 + 0.60 + $W_fgp}] [expr {$T_R2 + 0.825 + $W_fgp}] [expr {$T_R2 + 0.78 + $W_fgn}]]
mosb xmfgp $PF $W_fgp $L_fgp $XB [expr {$T_R3 - $W_fgp}]
mosb xmfgn $NF $W_fgn $L_fgn $XR [expr {$T_R3 - $W_fgn}]
# L2: s5, the kick inverter (left), under the kick MIM
set T_L2 [mx [expr {$T_L1 + 0.78 + $W_kn}] [expr {$T_L1 + 0.825 + $W_kp}]]
mosb xmkp $PF $W_kp $L_kp $XA [expr {$T_L2 - $W_kp}]
mosb xmkn $NF $W_kn $L_kn $XL [expr {$T_L2 - $W_kn}]
if {[pady2 xmkp] > $H - $EDGE - 0.10} { error "kick chain does not fit under the top keep-out" }

# ================= MIM stack =================
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcap w $W_cap l $L_cap
set CAPDEF [instance list celldef xcap]
select cell xcap ; delete
# In the generated cell the capm sits at x -1.805..0.345 of a +-2.005 met3 plate, the bottom-plate
# contact strip at the other end. Turned by 90 the capm is in the upper part of the slot ("T"),
# by 270 in the lower part ("B"). Other met3 must keep 1.34 from a capm, and capm 0.84 from capm:
#  xcg1 B / xcg2 T face each other with their contact ends -> a capm-free window for the VNEG via;
#  xcg2..xcg4 T; the kick MIM (T) sits CAP_GK higher so its plate clears xcg4's capm by 1.34.
set CAPS {xcg1 xcg2 xcg3 xcg4 xcap}
array set CAPOR {xcg1 270 xcg2 90 xcg3 90 xcg4 90 xcap 90}
set k 0
foreach c $CAPS {
    set py($c) [expr {$CAP_Y0 + 2.005 + $k*$CAP_P + ($c eq "xcap" ? $CAP_GK : 0)}]
    getcell $CAPDEF $CAPOR($c) child 0 0 parent [u $CAP_X] [u $py($c)]
    identify $c
    incr k
}
# capm top / bottom of each MIM, for the via windows below
proc capm_y {c} { global py CAPOR
    if {$CAPOR($c) == 90} { list [expr {$py($c)-0.345}] [expr {$py($c)+1.805}] } else { list [expr {$py($c)-1.805}] [expr {$py($c)+0.345}] } }

# ------------------------------------------------------------------ wiring ---------------
# supply tracks (met2, full height) and the VSS rail
foreach t [list $X_VSSL $X_BL $X_VDD $X_BLB $X_VSSR] { rect metal2 [lindex $t 0] 0 [lindex $t 1] $H }
rect metal1 0 [lindex $Y_RAIL 0] $WID [lindex $Y_RAIL 1]
via1 $VM2L [expr {[lindex $Y_RAIL 0]+0.16}] ; via1 $VM2R [expr {[lindex $Y_RAIL 0]+0.16}]
# substrate taps on both edges (bottom, low, middle); n-well tap under the VDD track
tap p 0.14 0.75 0.56 1.17 ; tap p [expr {$WID-0.56}] 0.75 [expr {$WID-0.14}] 1.17
tap p 0.14 2.00 0.56 2.50 ; tap p [expr {$WID-0.56}] 2.00 [expr {$WID-0.14}] 2.50
set Y_TAPM [expr {[dy2 xmd1n] + 0.32}]
tap p 0.14 $Y_TAPM 0.56 [expr {$Y_TAPM+0.50}] ; tap p [expr {$WID-0.56}] $Y_TAPM [expr {$WID-0.14}] [expr {$Y_TAPM+0.50}]
foreach y [list 2.00 $Y_TAPM] {
    rect metal1 0.07 $y 0.56 [expr {$y+0.50}] ; via1 $VM2L [expr {$y+0.25}]
    rect metal1 [expr {$WID-0.56}] $y [expr {$WID-0.07}] [expr {$y+0.50}] ; via1 $VM2R [expr {$y+0.25}]
}
# n-well taps: a pair under the NOR PMOS (either side of the WDEB spine), one in column A above s4
set Y_NTAP [expr {$NW_Y1 + 0.20}]
tap n 3.18 $Y_NTAP 3.60 [expr {$Y_NTAP+0.42}] ; tap n 4.40 $Y_NTAP 4.82 [expr {$Y_NTAP+0.42}]
rect metal1 3.245 [expr {$Y_NTAP+0.06}] 4.755 [expr {$Y_NTAP+0.36}] ; via1 4.0 [expr {$Y_NTAP+0.21}]
set Y_NTAP2 [expr {$T_L1 + 0.905}]
tap n 3.10 $Y_NTAP2 3.52 [expr {$Y_NTAP2+0.42}]
rect metal1 3.165 [expr {$Y_NTAP2+0.06}] 4.16 [expr {$Y_NTAP2+0.36}] ; via1 4.0 [expr {$Y_NTAP2+0.21}]
# the tap's met1 runs up the VDD track into s3's PMOS source jog (a wider s3 NMOS lifts that PMOS clear of the tap)
rect metal1 3.84 [expr {$Y_NTAP2+0.06}] 4.16 [mx [expr {$Y_NTAP2+0.36}] [expr {[dy1 xmfgp]+0.10}]]
# n-well of the centre column (>= 1.3 from the top and bottom edges)
rect nwell 2.85 $NW_Y1 5.15 [expr {$H - 1.30}]
rect nwell 2.90 [expr {$H - 1.30}] 5.10 $H   ;# stripe to the top edge: merges with the array's

# footer: VSS strip onto the rail; VNEG strip is the bar the pull-downs stand on
rect metal1 $FT_X1 [lindex $Y_RAIL 1] $FT_X2 [lindex $FT_VSS 1]
# pull-downs: drains onto the bitline tracks along their whole length, sources down to VNEG
lassign [sl1 xmpl] a b ; rect metal1 1.50 [dy1 xmpl] $b [dy2 xmpl]
rect via1 1.50 [expr {[dy1 xmpl]+0.10}] 1.80 [expr {[dy2 xmpl]-0.10}]
lassign [sr1 xmpr] a b ; rect metal1 $a [dy1 xmpr] 6.50 [dy2 xmpr]
rect via1 6.20 [expr {[dy1 xmpr]+0.10}] 6.50 [expr {[dy2 xmpr]-0.10}]
lassign [sr1 xmpl] a b ; rect metal1 $a [lindex $FT_VNEG 0] $b [dy1 xmpl]
lassign [sl1 xmpr] a b ; rect metal1 $a [lindex $FT_VNEG 0] $b [dy1 xmpr]
# NOR NMOS: inner strips VNEG (down to the bar), outer strips GL/GR (joined, up to the pull-down gate)
lassign [sr1 xmgl4] a b ; rect metal1 $a [lindex $FT_VNEG 0] $b [dy2 xmgl3]
lassign [sl1 xmgr4] a b ; rect metal1 $a [lindex $FT_VNEG 0] $b [dy2 xmgr3]
set Y_GPD [list [expr {[pady1 xmpl]-0.03}] [expr {[pady2 xmpl]+0.06}]]   ;# GL/GR met1 at the pull-down pad
lassign [sl1 xmgl4] a b ; rect metal1 $a [dy1 xmgl4] $b [lindex $Y_GPD 1]
lassign [sr1 xmgr4] a b ; rect metal1 $a [dy1 xmgr4] $b [lindex $Y_GPD 1]
rect metal1 [expr {$XPD-0.145}] [lindex $Y_GPD 0] [lindex [sl1 xmgl4] 1] [lindex $Y_GPD 1]
rect metal1 [lindex [sr1 xmgr4] 0] [lindex $Y_GPD 0] [expr {$XPR+0.145}] [lindex $Y_GPD 1]
sq mcon $XPD [expr {([pady1 xmpl]+[pady2 xmpl])/2}] 0.17
sq mcon $XPR [expr {([pady1 xmpr]+[pady2 xmpr])/2}] 0.17
# GL / GR to the NOR PMOS output strips (outer strips of xmgl2 / xmgr2)
set Y_G2 [expr {[dy1 xmgl2] + 0.25}]
rect metal1 [lindex [sl1 xmgl4] 0] $Y_G2 [lindex [sl1 xmgl2] 1] [expr {$Y_G2+0.30}]
rect metal1 [lindex [sr1 xmgr2] 0] $Y_G2 [lindex [sr1 xmgr4] 1] [expr {$Y_G2+0.30}]
# GLM / GRM: xmgl2 inner strip -> xmgl1 outer strip (a Z between the two PMOS)
set Y_ZM [list [expr {[dy2 xmgl2]+0.42}] [expr {[dy1 xmgl1]-0.15}]]
lassign [sr1 xmgl2] a b ; rect metal1 $a [dy2 xmgl2] $b [lindex $Y_ZM 1]
rect metal1 [lindex [sl1 xmgl1] 0] [lindex $Y_ZM 0] $b [lindex $Y_ZM 1]
lassign [sl1 xmgl1] a b ; rect metal1 $a [lindex $Y_ZM 0] $b [dy1 xmgl1]
lassign [sl1 xmgr2] a b ; rect metal1 $a [dy2 xmgr2] $b [lindex $Y_ZM 1]
rect metal1 $a [lindex $Y_ZM 0] [lindex [sr1 xmgr1] 1] [lindex $Y_ZM 1]
lassign [sr1 xmgr1] a b ; rect metal1 $a [lindex $Y_ZM 0] $b [dy1 xmgr1]
# xmgl1 / xmgr1 sources: one VDD block on the track
rect metal1 [lindex [sr1 xmgl1] 0] [dy1 xmgl1] [lindex [sl1 xmgr1] 1] [dy2 xmgl1]
rect via1 3.84 [expr {[dy1 xmgl1]+0.05}] 4.16 [expr {[dy2 xmgl1]-0.05}]

# gates in li1: WDEB (lower NOR NMOS pads, NOR PMOS pads, centre spine), DIN and DINB spines
gateline [padx1 xmgl4] [padx2 xmgr4] xmgl4 xmgr4
gateline [padx1 xmgl2] [padx2 xmgr2] xmgl2 xmgr2
set Y_SPT [lindex $Y_XWDEB 1]
rect locali 3.915 [pady1 xmgl4] 4.085 $Y_SPT                      ;# WDEB spine
set X_DIN {2.62 2.85} ; set X_DINB [list [expr {$WID-2.85}] [expr {$WID-2.62}]]
set Y_DSPT [expr {$T_L0 + 0.405}]
rect locali [lindex $X_DIN 0] [pady1 xmgl3] [lindex $X_DIN 1] $Y_DSPT                  ;# DIN spine
rect locali [lindex $X_DINB 0] [pady1 xmgr3] [lindex $X_DINB 1] [lindex $Y_XDINB 1]    ;# DINB spine
rect locali [lindex $X_DIN 0] [pady1 xmgl1] [padx2 xmgl1] [pady2 xmgl1]
rect locali [padx1 xmgr1] [pady1 xmgr1] [lindex $X_DINB 1] [pady2 xmgr1]
# DIN port stub (met1, from the left edge region to the DIN spine)
set Y_DINP [expr {[dy1 xmgl1] + 0.15}]
rect metal1 0.45 $Y_DINP 2.85 [expr {$Y_DINP+0.30}]
sq mcon 2.735 [expr {$Y_DINP+0.15}] 0.17

# WDE and KICK full-width lines
rect metal1 0 [lindex $Y_WDE 0] $WID [lindex $Y_WDE 1]
rect metal1 0 [lindex $Y_KICK 0] $WID [lindex $Y_KICK 1]
# DINB crossing: DIN inverter output (col A outer strip) -> DINB spine
lassign [sl1 xmipd] a b
rect metal1 $a [lindex $Y_XDINB 0] $b [dy1 xmipd]
rect metal1 $a [lindex $Y_XDINB 0] [expr {[lindex $X_DINB 1]+0.03}] [lindex $Y_XDINB 1]
sq mcon [expr {$WID-2.735}] [expr {([lindex $Y_XDINB 0]+[lindex $Y_XDINB 1])/2}] 0.17
# WDEB crossing: WDE inverter output (col B outer strip) -> WDEB spine
lassign [sr1 xmipw] a b
rect metal1 $a [lindex $Y_XWDEB 0] $b [dy1 xmipw]
rect metal1 3.85 [lindex $Y_XWDEB 0] $b [lindex $Y_XWDEB 1]
sq mcon 4.0 [expr {([lindex $Y_XWDEB 0]+[lindex $Y_XWDEB 1])/2}] 0.17

# ---- input inverters ----
to_vssL xmid ; to_vddR xmipd ; to_vssR xmiw ; to_vddL xmipw
proc outbar {nl nr} {   ;# output bar between two devices' facing strips, inside both diffusions
    set y1 [expr {[mx [dy1 $nl] [dy1 $nr]] + 0.03}]
    set y2 [expr {$y1 + 0.34}]
    rect metal1 [lindex [sr1 $nl] 0] $y1 [lindex [sl1 $nr] 1] $y2
    return [list $y1 $y2]
}
outbar xmid xmipd                ;# DINB
outbar xmipw xmiw                ;# WDEB
gateline [padx1 xmid] [padx2 xmipd] xmid xmipd                     ;# DIN (joins the DIN spine)
set G [gateline [padx1 xmipw] [padx2 xmiw] xmipw xmiw]             ;# WDE
rect locali 5.62 [lindex $Y_WDE 0] 5.79 [lindex $G 1]              ;# WDE riser from the line
mcon 5.705 [expr {([lindex $Y_WDE 0]+[lindex $Y_WDE 1])/2}]

# ---- kick chain, right side: s1 -> s2 -> s3 (met2 hops), then s3 -> s4 across, s4 -> s5 ----
to_vddL xmd1p ; to_vssR xmd1n ; to_vddL xmd2p ; to_vssR xmd2n ; to_vddL xmfgp ; to_vssR xmfgn
to_vddR xmd4p ; to_vssL xmd4n ; to_vddR xmkp ; to_vssL xmkn
set B1 [outbar xmd1p xmd1n]      ;# KD
set B2 [outbar xmd2p xmd2n]      ;# KDB
set B3 [outbar xmfgp xmfgn]      ;# FG
set B4 [outbar xmd4n xmd4p]      ;# K4
set B5 [outbar xmkn xmkp]        ;# KICKB
set G1 [gateline [padx1 xmd1p] [padx2 xmd1n] xmd1p xmd1n]          ;# KICK
set G2 [gateline [padx1 xmd2p] [padx2 xmd2n] xmd2p xmd2n]          ;# KD
set G3 [gateline [padx1 xmfgp] [padx2 xmfgn] xmfgp xmfgn]          ;# KDB
set G4 [gateline [padx1 xmd4n] [expr {[src xmfgp]+0.10}] xmd4n xmd4p]  ;# FG (crosses the centre)
set G5 [gateline [padx1 xmkn] [padx2 xmkp] xmkn xmkp]              ;# K4
proc ymid {l} { expr {([lindex $l 0]+[lindex $l 1])/2.0} }
# met2 hop: via1 at (x, ya) on a met1 bar, met2 up to (x, yb), via1 + mcon onto a li1 gate line
proc hop {x ya yb} {
    via1 $x $ya ; rect metal2 [expr {$x-0.16}] [expr {$ya-0.16}] [expr {$x+0.16}] [expr {$yb+0.16}]
    via1 $x $yb ; sq mcon $x $yb 0.17
}
set X_H1 5.26 ; set X_H2 5.78
# KICK: from the KICK line up to s1's gate line
hop $X_H1 [ymid $Y_KICK] [ymid $G1]
# KD: s1 output bar -> s2 gate line ; KDB: s2 output bar -> s3 gate line
hop $X_H2 [ymid $B1] [ymid $G2]
hop $X_H1 [ymid $B2] [ymid $G3]
# FG: s3 PMOS outer strip down to s4's gate line (li1 runs across the centre)
lassign [sr1 xmfgp] a b
rect metal1 $a [expr {[ymid $G4]-0.145}] $b [dy1 xmfgp]
mcon [src xmfgp] [ymid $G4]
# FG down the right lane (met2) to the footer's gate pad
set X_FG [slc xmfgn]
via1 $X_FG [expr {[dy1 xmfgn] + 0.27}]
rect metal2 [expr {$X_FG-0.16}] [expr {$FT_Y-0.16}] [expr {$X_FG+0.16}] [expr {[dy1 xmfgn]+0.43}]
via1 $X_FG $FT_Y ; sq mcon $X_FG $FT_Y 0.17
rect locali [lindex $FT_PAD 0] [lindex $FT_PAD 1] [expr {$X_FG+0.16}] [lindex $FT_PAD 3]
# K4: s4 output bar -> s5 gate line (left-centre lane)
set X_H4 2.36
hop $X_H4 [ymid $B4] [ymid $G5]

# ---- MIM wiring ----
# reservoir plates joined in met3 (fill the 0.30 gaps): one VSS bottom plate for the four
foreach {c d} {xcg1 xcg2 xcg2 xcg3 xcg3 xcg4} {
    rect metal3 [expr {$CAP_X-1.275}] [expr {$py($c)+2.005}] [expr {$CAP_X+1.275}] [expr {$py($d)-2.005}]
}
# ... tied to the VSS rail: via2 in xcg1's contact end (between its capm and its via3 strip)
set X_CV 2.685
set Y_CV [expr {[lindex [capm_y xcg1] 1] + 0.45}]
via2 $X_CV $Y_CV
rect metal2 [expr {$X_CV-0.185}] [expr {[lindex $Y_RAIL 0]+0.015}] [expr {$X_CV+0.185}] [expr {$Y_CV+0.185}]
via1 $X_CV [expr {[lindex $Y_RAIL 0]+0.175}]
# kick plate: via2 between its contact strip and its capm, met2 down onto s5's output bar
set X_KB 2.885
via2 $X_KB [expr {$py(xcap)-1.19}]
rect metal2 [expr {$X_KB-0.185}] [expr {$py(xcap)-1.375}] [expr {$X_KB+0.185}] [expr {[ymid $B5]+0.16}]
via1 $X_KB [ymid $B5]
# top plates: met4 tabs onto the spine
lassign $SPINE s1 s2
foreach c $CAPS {
    lassign [capm_y $c] c1 c2
    rect metal4 [expr {$CAP_X+0.82}] [expr {($c1+$c2)/2-0.50}] $s2 [expr {($c1+$c2)/2+0.50}]
}
# VNEG via in the capm-free window between xcg1 and xcg2 (>= 1.34 from both capm), then met2
# straight down onto the footer's VNEG strip
set Y_VW [expr {([lindex [capm_y xcg1] 1] + [lindex [capm_y xcg2] 0])/2}]
set XS [expr {($s1+$s2)/2}]
rect metal4 $s1 [expr {[lindex [capm_y xcg1] 0]+0.575}] $s2 [expr {[lindex [capm_y xcap] 0]+1.40}]
rect metal3 $s1 [expr {$Y_VW-0.40}] $s2 [expr {$Y_VW+0.40}]
via3 $XS [expr {$Y_VW+0.20}]
via2 $XS [expr {$Y_VW-0.205}]
set Y_VL [lindex $FT_VNEG 0]
rect metal2 $s1 [expr {$Y_VL-0.01}] [expr {$s1+0.32}] [expr {$Y_VW-0.02}]
rect metal2 $s1 [expr {$Y_VW-0.39}] $s2 [expr {$Y_VW-0.02}]
via1 [expr {$s1+0.16}] [expr {$Y_VL+0.15}]

# ------------------------------------------------------------------ ports ----------------
proc mkport {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name center $layer
    port make
}
mkport VSS metal2 0.05 2.9 0.35 3.2
mkport BL metal2 1.50 2.9 1.80 3.2
mkport VDD metal2 3.85 2.9 4.15 3.2
mkport BLB metal2 6.20 2.9 6.50 3.2
mkport WDE metal1 0.05 [lindex $Y_WDE 0] 0.35 [lindex $Y_WDE 1]
mkport KICK metal1 0.05 [lindex $Y_KICK 0] 0.35 [lindex $Y_KICK 1]
mkport DIN metal1 0.50 $Y_DINP 0.80 [expr {$Y_DINP+0.30}]
# internal nets probed by the benches by name (v(xcol.xwd.fg) ...): plain labels on a top-cell shape
# of each net, no port, so that extraction names the node after them
proc netlabel {name layer x y} { box values [u $x] [u $y] [u $x] [u $y] ; label $name c $layer }
netlabel FG metal2 $X_FG [expr {($FT_Y + [dy1 xmfgn])/2}]                      ;# footer-gate lane
netlabel KICKB metal2 $X_KB [expr {([ymid $B5] + $py(xcap)-1.19)/2}]           ;# kick plate drop
netlabel VNEG metal2 [expr {$s1+0.16}] [expr {($Y_VL + $Y_VW)/2}]               ;# spine drop to the bar

# ------------------------------------------------------------------ write ----------------
property FIXED_BBOX "0 0 [u $WID] [u $H]"
puts [format "sram_wdrv: %.2f x %.2f um" $WID $H]
foreach v {Y_LO T_R0 T_R1 T_R2 T_L1 T_R3 T_L2 Y_NTAP Y_TAPM} { puts [format "  %-7s %.3f" $v [set $v]] }
file mkdir build/layout
set here [pwd]
cd build/layout
writeall force
gds write sram_wdrv.gds
cd $here
quit -noprompt

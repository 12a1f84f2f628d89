# sram_sa: StrongARM latch sense amplifier, NAND2 SR latch and output inverter (sky130A, Magic).
# Run from the working folder:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc $PWD/sram_sa.tcl </dev/null
# Writes build/layout/sram_sa.mag (+ device cells) and build/layout/sram_sa.gds.
#
# Plan (bottom to top). Everything of the StrongARM is drawn on the left and mirrored about x = 4.00:
#   VSS rail (ptap)  | tail, split in two mirrored halves of W/2 (joined in parallel)
#   SAE (full width, on the tail gate pads) | input pair min1/min2 (gate pads down, BL/BLB stubs)
#   cross-coupled NMOS mnl/mnr (pads up) | cross band (OUTL and OUTR cross in met1, gate lines in li1)
#   cross-coupled PMOS mpl/mpr (pads down) | VDD rail (ntap) | reset PMOS mrx mrl mrr mry (pads up)
#   SAE2 (reset gates, fed from SAE by met2 at both sides) | VDD rail (ntap)
#   SR latch PMOS + output PMOS (pads up) | gate band (S and R cross) | SR latch NMOS (pads down)
#   VSS rail (ptap)
# Vertical nets inside the block run on met2 between the floorplan's tracks (never within 0.14 um of one).

# ---------------------------------------------------------------- sizes (um)
set CW      8.00    ;# column width
set MX      4.00    ;# mirror axis
set W_TAIL  1.5  ;  set L_TAIL 0.15   ;# drawn as two halves of W_TAIL/2
set W_IN    3.0  ;  set L_IN   0.3
set W_NL    2.0  ;  set L_NL   0.15   ;# cross-coupled NMOS
set W_PL    1.0  ;  set L_PL   0.15   ;# cross-coupled PMOS (hvt)
set W_RST   0.42 ;  set L_RST  0.15   ;# reset PMOS (hvt)
set W_SRP   0.84 ;  set W_SRN  1.0  ;  set L_SR 0.15   ;# SR latch: outer PMOS (hvt) and NMOS
set W_SRP1  1.0  ;  set L_SRP1 0.18  ;# SR latch PMOS gated by OUTL/OUTR (mps1/mpr1): regular Vt, no hvtp
set W_QN    1.5  ;  set W_QP   3.0  ;  set L_Q  0.15
# floorplan tracks (met2, full height)
set TRACKS {VSS 0.00 0.40  BL 1.50 1.80  VDD 3.80 4.20  BLB 6.20 6.50  VSS 7.60 8.00}
# positions (um)
set KO    0.70   ;# edge band: only met2 tracks (and the n-well stripe) within it
set G     0.17   ;# metal gap used between horizontal wires in the bands (rule 0.14)
set DG    0.30   ;# diffusion gap between rows and to taps (rule 0.27)
set RH    0.41   ;# rail / tap strip height
set GG    0.50   ;# diffusion gap between rows whose gates face each other (poly ends 0.13 + 0.21 + 0.13)
set PADP  0.55   ;# pitch of facing gate pads (poly pad 0.33 + poly spacing 0.21)
set TX    3.345  ;# x of T: inner strip of input and tail devices, T met2
set OX    3.27   ;# x of OUTL: inner strip of mnl, mpl, mrl; gate of SR mps1/mns1; OUTL met2
set PITCH 1.00   ;# gate pitch of minimum-length neighbours (0.73 device + 0.27 diffusion gap)
set XX    [expr {$OX - $PITCH}]        ;# X met2 (inner strip of mrx)
set SAEX  0.95   ;# SAE met2 feeds (and mirrored) in the free zone between the VSS and BL tracks
set NWX1  0.70   ;# n-well x extent: away from the column's side edges
set TAPX1 0.50

# ---------------------------------------------------------------- helpers
proc i {v} { return [expr {int(round($v * 200.0))}] }   ;# um -> internal units (5 nm)
proc mir {x} { global MX; return [expr {2.0 * $MX - $x}] }
proc at {side x} { return [expr {$side ? [mir $x] : $x}] }   ;# x on the left half, or its mirror
proc wire {layer x1 y1 x2 y2} {
    box [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}
# via1 at (x, y): 0.26 um cut area, metals 0.03 longer in y (via.5a)
proc via1 {x y} {
    wire met1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    wire met2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    wire via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# mcon at (x, y) on li1, met1 0.06 longer in x
proc mcon {x y} {
    wire li   [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    wire met1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
    wire mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}
# met1 of a gate pad reached only through li1, widened to the met1 minimum area (met1.6)
proc padfill {x y} { wire met1 [expr {$x-0.185}] [expr {$y-0.115}] [expr {$x+0.185}] [expr {$y+0.115}] }
# tap strip (ptap or ntap) under a met1 rail: diffusion, contacts, li, mcons
proc tapstrip {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psubdiff; set c psubdiffcont } else { set d nsubdiff; set c nsubdiffcont }
    wire $d $x1 $y1 $x2 $y2
    wire $c [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    wire li [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
    wire met1 $x1 $y1 $x2 $y2
    wire mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
}

# Device defs from the kit generator, one per parameter set. The channel centre is the reference point;
# the geometry (channel, strip offset, gate pad) is read back from the generated cell.
array set DEF {}
proc mkdef {type w l pad} {
    global DEF
    set key "$type/$w/$l/$pad"
    if {[info exists DEF($key)]} { return $key }
    set before [cellname list children sram_sa]
    box 0 0 0 0
    magic::gencell sky130::$type tmpdev w $w l $l nf 1 m 1 guard 0 \
        topc [expr {$pad eq "top"}] botc [expr {$pad eq "bot"}]
    set def ""
    foreach c [cellname list children sram_sa] { if {[lsearch $before $c] < 0} { set def $c } }
    select cell tmpdev
    delete
    load $def
    select clear
    select top cell
    set bb [box values]
    select clear
    # channel layer of the def: nmos, pmoshvt, or pmos (regular-Vt pfet_01v8)
    select area [expr {[string match *nfet* $type] ? "nmos" : ([string match *hvt* $type] ? "pmoshvt" : "pmos")}]
    lassign [select bbox] cx1 cy1 cx2 cy2
    select clear
    select area polycont
    lassign [select bbox] px1 py1 px2 py2
    select clear
    box {*}$bb
    select area [expr {[string match *nfet* $type] ? "ndiffc" : "pdiffc"}]
    lassign [select bbox] dx1 dy1 dx2 dy2
    select clear
    load sram_sa
    set cx [expr {($cx1 + $cx2) / 2}]
    set cy [expr {($cy1 + $cy2) / 2}]
    # strip offset from the gate centre (contacts are 0.17 um), pad centre relative to the channel centre
    set sd [expr {($cx - $dx1 - 17) / 200.0}]
    set DEF($key) [list $def $cx $cy $sd [expr {(($py1 + $py2) / 2.0 - $cy) / 200.0}]]
    return $key
}
# place device NAME with its channel centre at (x, y); mirrored (sideways) when flip is 1.
# returns {xl xr yb yt padx pady padyb padyt}: left/right strip centres, channel bottom/top, pad centre
# and the pad's met1 bottom/top.
proc dev {name type w l pad x y {flip 0}} {
    global DEF
    set key [mkdef $type $w $l $pad]
    lassign $DEF($key) def cx cy sd py
    box 0 0 0 0
    if {$flip} {
        getcell $def h child $cx $cy parent [i $x] [i $y]
    } else {
        getcell $def child $cx $cy parent [i $x] [i $y]
    }
    identify $name
    set yp [expr {$y + $py}]
    return [list [expr {$x - $sd}] [expr {$x + $sd}] [expr {$y - $w/2.0}] [expr {$y + $w/2.0}] \
                $x $yp [expr {$yp - 0.115}] [expr {$yp + 0.115}]]
}
# pad centre offset (um) of a def relative to its channel centre (needs the def made)
proc padoff {type w l pad} { global DEF; return [lindex $DEF([mkdef $type $w $l $pad]) 4] }
proc stripoff {type w l pad} { global DEF; return [lindex $DEF([mkdef $type $w $l $pad]) 3] }

# ---------------------------------------------------------------- start
drc off
file mkdir build/layout
cd build/layout
cellname rename (UNNAMED) sram_sa
load sram_sa
units internal
set NF sky130_fd_pr__nfet_01v8
set PF sky130_fd_pr__pfet_01v8_hvt
set PR sky130_fd_pr__pfet_01v8          ;# regular Vt (SR latch mps1/mpr1 only)

# ---------------------------------------------------------------- vertical budget
set y_vss1 [expr {$KO + 0.05}]                               ;# bottom VSS rail
set y_tail [expr {$y_vss1 + $RH + $DG + $W_TAIL / 4.0}]      ;# tail channel centre (halves are W/2 tall)
set y_sae  [expr {$y_tail + [padoff $NF [expr {$W_TAIL/2.0}] $L_TAIL top]}]   ;# SAE on the tail pads
set y_inp  [expr {$y_sae + $PADP}]                           ;# input pad centre (BL stub)
set y_in   [expr {$y_inp - [padoff $NF $W_IN $L_IN bot]}]
set y_nl   [expr {$y_in + $W_IN / 2.0 + $GG + $W_NL / 2.0}]
set y_nlp  [expr {$y_nl + [padoff $NF $W_NL $L_NL top]}]
set y_a    [expr {$y_nlp + 0.115 + $G + 0.16}]               ;# OUTL crossing
set y_b    [expr {$y_a + 0.16 + $G + 0.16}]                  ;# OUTR crossing
set y_plp  [expr {$y_b + 0.16 + $G + 0.115}]
set y_pl   [expr {$y_plp - [padoff $PF $W_PL $L_PL bot]}]
set y_vdd1 [expr {$y_pl + $W_PL / 2.0 + $DG}]                ;# VDD rail bottom
set y_rst  [expr {$y_vdd1 + $RH + $DG + $W_RST / 2.0}]
set y_sae2 [expr {$y_rst + [padoff $PF $W_RST $L_RST top]}]
set y_vdd2 [expr {$y_sae2 + 0.16 + $G}]
set y_srpt [expr {$y_vdd2 + $RH + $DG + max($W_QP, $W_SRP, $W_SRP1)}] ;# SR PMOS channel tops (aligned)
set y_srpp [expr {$y_srpt + max([padoff $PF $W_SRP $L_SR top] - $W_SRP / 2.0, [padoff $PR $W_SRP1 $L_SRP1 top] - $W_SRP1 / 2.0)}]  ;# SR PMOS pads (top of the two)
set y_s    [expr {$y_srpp + 0.16 + $G + 0.16}]              ;# S crossing
set y_r    [expr {$y_s + 0.16 + $G + 0.16}]                  ;# R crossing
set y_srnp [expr {$y_r + 0.16 + $G + 0.115}]
set y_srnb [expr {$y_srnp - [padoff $NF $W_SRN $L_SR bot] - $W_SRN / 2.0}]  ;# SR NMOS channel bottoms
set y_vss2 [expr {$y_srnb + max($W_QN, $W_SRN) + $DG}]
set H      [expr {$y_vss2 + $RH + $KO + 0.05}]
set H      [expr {ceil($H * 100.0) / 100.0}]
puts "SA height $H"
foreach v {y_vss1 y_tail y_sae y_inp y_in y_nl y_nlp y_a y_b y_plp y_pl y_vdd1 y_rst y_sae2 y_vdd2 y_srpt y_srpp y_s y_r y_srnp y_srnb y_vss2} { puts "Y $v [set $v]" }

# ---------------------------------------------------------------- floorplan tracks, rails, taps
foreach {net x1 x2} $TRACKS { wire met2 $x1 0 $x2 $H }
# bottom VSS rail on a ptap strip, tied to both VSS tracks
tapstrip p $TAPX1 $y_vss1 [expr {$CW - $TAPX1}] [expr {$y_vss1 + $RH}]
wire met1 0.04 $y_vss1 [expr {$CW - 0.04}] [expr {$y_vss1 + $RH}]
via1 0.20 [expr {$y_vss1 + $RH / 2}] ; via1 [mir 0.20] [expr {$y_vss1 + $RH / 2}]
# top VSS rail on a ptap strip
tapstrip p $TAPX1 $y_vss2 [expr {$CW - $TAPX1}] [expr {$y_vss2 + $RH}]
wire met1 0.04 $y_vss2 [expr {$CW - 0.04}] [expr {$y_vss2 + $RH}]
via1 0.20 [expr {$y_vss2 + $RH / 2}] ; via1 [mir 0.20] [expr {$y_vss2 + $RH / 2}]

# ---------------------------------------------------------------- StrongARM, left half and its mirror
set sdt [stripoff $NF [expr {$W_TAIL/2.0}] $L_TAIL top]
set sdi [stripoff $NF $W_IN $L_IN bot]
set sdn [stripoff $NF $W_NL $L_NL top]
set sdp [stripoff $PF $W_PL $L_PL bot]
set sdr [stripoff $PF $W_RST $L_RST top]
set xc  [expr {$OX - $sdn}]              ;# latch column: inner strips of mnl and mpl on OUTL's met2
set xcp [expr {$OX - $sdp}]
foreach side {0 1} {
    set L [expr {$side ? "R" : "L"}]
    # tail half: inner strip T, outer strip VSS (down to the rail)
    lassign [dev mtail$L $NF [expr {$W_TAIL/2.0}] $L_TAIL top [at $side [expr {$TX - $sdt}]] $y_tail $side] ta tb tyb tyt tpx tpy
    set tvss [expr {$side ? $tb : $ta}]
    wire met1 [expr {$tvss-0.115}] [expr {$y_vss1 + 0.1}] [expr {$tvss+0.115}] $tyt
    # input device: outer strip X, inner strip T, gate pad down
    lassign [dev min$L $NF $W_IN $L_IN bot [at $side [expr {$TX - $sdi}]] $y_in $side] ia ib iyb iyt ipx ipy
    # T: met2 from the tail's inner strip to the input's inner strip
    set tx [at $side $TX]
    via1 $tx [expr {$tyb + 0.2}]
    via1 $tx [expr {$iyb + 0.2}]
    wire met2 [expr {$tx-0.07}] [expr {$tyb + 0.2}] [expr {$tx+0.07}] [expr {$iyb + 0.2}]
    # cross-coupled NMOS: outer strip X, inner strip OUTL/OUTR, gate pad up
    lassign [dev mn$L $NF $W_NL $L_NL top [at $side $xc] $y_nl $side] na nb nyb nyt npx npy
    set ix [expr {$side ? $ib : $ia}]
    set nx [expr {$side ? $nb : $na}]
    # X: the input's and the latch's outer strips joined straight up
    wire met1 [expr {min($ix,$nx)-0.115}] [expr {$iyt - 0.1}] [expr {max($ix,$nx)+0.115}] [expr {$nyb + 0.1}]
    # X to its met2 (reset device mrx)
    set xx [at $side $XX]
    wire met1 $xx [expr {$nyb + 0.05}] $nx [expr {$nyb + 0.37}]
    via1 $xx [expr {$nyb + 0.21}]
    # cross-coupled PMOS: outer strip VDD (up to the rail), inner strip OUTL/OUTR, gate pad down
    lassign [dev mp$L $PF $W_PL $L_PL bot [at $side $xcp] $y_pl $side] pa pb pyb pyt ppx ppy
    set pv [expr {$side ? $pb : $pa}]
    wire met1 [expr {$pv-0.115}] [expr {$pyt - 0.1}] [expr {$pv+0.115}] [expr {$y_vdd1 + 0.1}]
    padfill [at $side $xc] $npy
    padfill [at $side $xcp] $ppy
    # gate line of this side's latch pair (li1), mnl pad to mpl pad
    wire li [expr {[at $side $xc]-0.085}] $npy [expr {[at $side $xc]+0.085}] $ppy
    wire li [expr {[at $side $xcp]-0.085}] [expr {$ppy - 0.085}] [expr {[at $side $xc]+0.085}] [expr {$ppy + 0.085}]
    # OUTL/OUTR met2: latch NMOS inner strip, cross wire, latch PMOS inner strip, reset, SR gate
    set ox [at $side $OX]
    via1 $ox [expr {$nyt - 0.2}]
    via1 $ox [expr {$pyb + 0.2}]
    # reset PMOS: mrl (OUTL, inner strip on OX), mrx (X, inner strip on XX); outer strips VDD
    lassign [dev mr$L $PF $W_RST $L_RST top [at $side [expr {$OX - $sdr}]] $y_rst $side] ra rb ryb ryt rpx rpy
    lassign [dev mrx$L $PF $W_RST $L_RST top [at $side [expr {$XX - $sdr}]] $y_rst $side] xa xb xyb xyt xpx xpy
    foreach v [list [expr {$side ? $rb : $ra}] [expr {$side ? $xb : $xa}]] {
        wire met1 [expr {$v-0.115}] [expr {$y_vdd1 + $RH - 0.1}] [expr {$v+0.115}] [expr {$ryb + 0.1}]
    }
    via1 $ox [expr {($ryb + $ryt) / 2}]
    via1 $xx [expr {($xyb + $xyt) / 2}]
    wire met2 [expr {$xx-0.07}] [expr {$nyb + 0.21}] [expr {$xx+0.07}] [expr {($xyb + $xyt) / 2}]
    # SAE feed: met2 from the SAE line up to SAE2, at the free zone outside the BL/BLB track
    set sx [at $side $SAEX]
    via1 $sx $y_sae
    via1 $sx $y_sae2
    wire met2 [expr {$sx-0.07}] $y_sae [expr {$sx+0.07}] $y_sae2
    # BL / BLB: via from the track to a stub at the input's gate pad
    set bt [expr {$side ? 6.35 : 1.65}]
    via1 $bt $y_inp
    wire met1 $bt [expr {$y_inp - 0.115}] $ipx [expr {$y_inp + 0.115}]
}
# T: the two tail halves' inner strips joined across the axis (tail halves in parallel)
wire met1 $TX [expr {$y_tail - 0.2}] [mir $TX] [expr {$y_tail + 0.2}]
# SAE: full width on the tail pads
wire met1 0 [expr {$y_sae - 0.115}] $CW [expr {$y_sae + 0.115}]
# SAE2: on the reset pads, between the feeds
wire met1 [expr {$SAEX - 0.13}] [expr {$y_sae2 - 0.115}] [mir [expr {$SAEX - 0.13}]] [expr {$y_sae2 + 0.115}]
# cross band: OUTL (y_a) to the right latch gate line, OUTR (y_b) to the left one
via1 $OX $y_a
wire met1 [expr {$OX - 0.13}] [expr {$y_a - 0.16}] [expr {[mir $xc] + 0.145}] [expr {$y_a + 0.16}]
mcon [mir $xc] $y_a
via1 [mir $OX] $y_b
wire met1 [expr {$xc - 0.145}] [expr {$y_b - 0.16}] [expr {[mir $OX] + 0.13}] [expr {$y_b + 0.16}]
mcon $xc $y_b
# VDD rail 1 on an ntap strip, tied to the VDD track
tapstrip n 1.60 $y_vdd1 [mir 1.60] [expr {$y_vdd1 + $RH}]
via1 $MX [expr {$y_vdd1 + $RH / 2}]
# VDD rail 2 on an ntap strip
tapstrip n 1.00 $y_vdd2 [mir 1.00] [expr {$y_vdd2 + $RH}]
via1 $MX [expr {$y_vdd2 + $RH / 2}]

# ---------------------------------------------------------------- SR latch (NAND2 pair) and output inverter
set xg2 [expr {$OX - $PITCH}]       ;# mps2/mns2 (gate R)
# mps1/mns1 (gate OUTL) on OUTL's met2, or just right of it if the wider regular-Vt mps1 needs it to keep
# its diffusion 0.27 um from mps2's (diffusion edge = strip centre + 0.145); OUTL's via stays on OX
set xg1 [expr {max($OX, $xg2 + [stripoff $PF $W_SRP $L_SR top] + [stripoff $PR $W_SRP1 $L_SRP1 top] + 0.29 + 0.27)}]
puts "SR inner column at [format %.3f $xg1] (OUTL met2 at $OX)"
set xq  [expr {$xg2 - $PITCH}]      ;# inverter (gate R), Q on its outer strip near the left edge
set sx1 [expr {($OX + $xg2) / 2}]   ;# S met2
foreach side {0 1} {
    set L [expr {$side ? "R" : "S"}]
    set yp [expr {$y_srpt - $W_SRP / 2.0}]
    set yn [expr {$y_srnb + $W_SRN / 2.0}]
    # PMOS: outer device (gate R/S) [VDD | S], inner device (gate OUTL/OUTR) [S | VDD]
    lassign [dev mp${L}2 $PF $W_SRP $L_SR top [at $side $xg2] $yp $side] a2 b2 yb2 yt2 px2 pp2
    # inner PMOS (gate OUTL/OUTR, the read's edge) is regular Vt: its channel top is aligned with the hvt
    # neighbour's, so the gate pads stay on one line; its gate keeps 0.67 um from mps2's hvtp (hvtp.4: 0.18)
    lassign [dev mp${L}1 $PR $W_SRP1 $L_SRP1 top [at $side $xg1] [expr {$y_srpt - $W_SRP1 / 2.0}] $side] a1 b1 yb1 yt1 px1 pp1
    # NMOS: outer device [VSS | NS], inner device [NS | S]
    lassign [dev mn${L}2 $NF $W_SRN $L_SR bot [at $side $xg2] $yn $side] c2 d2 nb2 nt2 nx2 np2
    lassign [dev mn${L}1 $NF $W_SRN $L_SR bot [at $side $xg1] $yn $side] c1 d1 nb1 nt1 nx1 np1
    set o2 [expr {$side ? $b2 : $a2}] ; set i2 [expr {$side ? $a2 : $b2}]
    set o1 [expr {$side ? $b1 : $a1}] ; set i1 [expr {$side ? $a1 : $b1}]
    set no2 [expr {$side ? $d2 : $c2}] ; set ni2 [expr {$side ? $c2 : $d2}]
    set no1 [expr {$side ? $d1 : $c1}] ; set ni1 [expr {$side ? $c1 : $d1}]
    # VDD strips down to rail 2, VSS strip up to the top rail
    foreach {v yb} [list $o2 $yb2 $i1 $yb1] { wire met1 [expr {$v-0.115}] [expr {$y_vdd2 + $RH - 0.1}] [expr {$v+0.115}] [expr {$yb + 0.1}] }
    wire met1 [expr {$no2-0.115}] [expr {$nt2 - 0.1}] [expr {$no2+0.115}] [expr {$y_vss2 + 0.1}]
    # S: the two PMOS drains bridged; NS: the NMOS series node bridged
    wire met1 $i2 [expr {$yp - 0.16}] $o1 [expr {$yp + 0.16}]
    wire met1 $ni2 [expr {$yn - 0.16}] $no1 [expr {$yn + 0.16}]
    # S met2: PMOS bridge -> S cross wire -> NMOS inner strip
    set sx [at $side $sx1]
    via1 $sx $yp
    via1 $ni1 $yn
    wire met2 [expr {$sx-0.07}] $yp [expr {$sx+0.07}] [expr {$yn + 0.07}]
    wire met2 [expr {$sx-0.07}] [expr {$yn - 0.07}] $ni1 [expr {$yn + 0.07}]
    via1 $sx [expr {$side ? $y_r : $y_s}]
    # OUTL/OUTR met2 ends on the inner device's PMOS gate pad
    set ox [at $side $OX]
    via1 $ox $pp1
    puts "SR PMOS pads: outer [format %.3f $pp2] inner [format %.3f $pp1]"
    # gate lines (li1): PMOS pad to NMOS pad
    foreach {g pp} [list [at $side $xg2] $pp2 [at $side $xg1] $pp1] {
        wire li [expr {$g-0.085}] $pp [expr {$g+0.085}] $np2
        padfill $g $pp
        padfill $g $np2
    }
}
# OUTL/OUTR met2: latch NMOS inner strip -> cross wire -> latch PMOS -> reset PMOS -> SR gate pad
foreach x [list $OX [mir $OX]] { wire met2 [expr {$x-0.07}] [expr {$y_nl + $W_NL / 2.0 - 0.2}] [expr {$x+0.07}] $y_srpp }
# S cross wire: from S's met2 to the right NAND's outer gate (R = NAND(OUTR, S))
wire met1 [expr {$sx1 - 0.13}] [expr {$y_s - 0.16}] [expr {[mir $xg2] + 0.145}] [expr {$y_s + 0.16}]
mcon [mir $xg2] $y_s
# R cross wire: from R's met2 to the left NAND's outer gate and on to the inverter's gate
wire met1 [expr {$xq - 0.145}] [expr {$y_r - 0.16}] [expr {[mir $sx1] + 0.13}] [expr {$y_r + 0.16}]
mcon $xg2 $y_r
mcon $xq $y_r
# output inverter, channel tops aligned with the SR devices: [Q | VDD], [Q | VSS]
lassign [dev mqp $PF $W_QP $L_Q top $xq [expr {$y_srpt - $W_QP / 2.0}]] qa qb qyb qyt qpx qpp
lassign [dev mqn $NF $W_QN $L_Q bot $xq [expr {$y_srnb + $W_QN / 2.0}]] na nb nyb nyt nnx nnp
wire met1 [expr {$qb-0.115}] [expr {$y_vdd2 + $RH - 0.1}] [expr {$qb+0.115}] [expr {$qyb + 0.1}]
wire met1 [expr {$nb-0.115}] [expr {$nyt - 0.1}] [expr {$nb+0.115}] [expr {$y_vss2 + 0.1}]
wire li [expr {$xq-0.085}] $qpp [expr {$xq+0.085}] $nnp
padfill $xq $qpp
padfill $xq $nnp
via1 $qa [expr {$qyt - 0.2}]
via1 $na [expr {$nyb + 0.2}]
wire met2 [expr {$qa-0.07}] [expr {$qyt - 0.2}] [expr {$qa+0.07}] [expr {$nyb + 0.2}]

# ---------------------------------------------------------------- wells
# one n-well over the PMOS rows (latch, reset, SR, inverter); its edges >= 1.3 um from top and bottom
wire nwell $NWX1 [expr {$y_pl - $W_PL / 2.0 - 0.5}] [expr {$CW - $NWX1}] [expr {$y_srpt + 0.5}]

# ---------------------------------------------------------------- internal net labels
# plain labels (no port) on each net's own met2, so that the names survive extraction and benches can probe
# them; mirrored pairs on one line clear of vias: X OUTL | OUTR Y in the cross band, S | R between the SR
# PMOS bridge and the S crossing
proc netlabel {name layer x y} {
    box [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
}
set y_lab [expr {($y_a + $y_b) / 2.0}]
foreach {name x} [list X $XX OUTL $OX OUTR [mir $OX] Y [mir $XX]] { netlabel $name met2 $x $y_lab }
set y_lab [expr {($y_srpt - $W_SRP / 2.0 + $y_s) / 2.0}]
netlabel S met2 $sx1 $y_lab
netlabel R met2 [mir $sx1] $y_lab

# ---------------------------------------------------------------- ports
proc pin {name layer x1 y1 x2 y2} {
    wire $layer $x1 $y1 $x2 $y2
    box [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make
}
set ym [expr {$H / 2.0}]
pin BL  met2 1.50 [expr {$ym - 0.2}] 1.80 [expr {$ym + 0.2}]
pin BLB met2 6.20 [expr {$ym - 0.2}] 6.50 [expr {$ym + 0.2}]
pin SAE met1 0.00 [expr {$y_sae - 0.115}] 0.30 [expr {$y_sae + 0.115}]
pin Q   met1 [expr {$qa - 0.115}] [expr {$nyb + 0.05}] [expr {$qa + 0.115}] [expr {$nyt - 0.05}]
pin VDD met2 3.80 [expr {$ym - 0.2}] 4.20 [expr {$ym + 0.2}]
pin VSS met2 0.00 [expr {$ym - 0.2}] 0.40 [expr {$ym + 0.2}]

# ---------------------------------------------------------------- check and write
box 0 0 [i $CW] [i $H]
property FIXED_BBOX "0 0 [i $CW] [i $H]"
select top cell
drc style drc(full)
drc on
drc check
drc catchup
puts "DRC count: [drc listall count total]"
foreach {why boxes} [drc listall why] { foreach b $boxes { puts "DRC $why : [lmap v $b {format %.3f [expr {$v / 200.0}]}]" } }
writeall force
gds write sram_sa.gds
quit -noprompt

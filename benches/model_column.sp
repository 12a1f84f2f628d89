* ------------------------------------------------------------------------------------------------------------
* model_column.sp: the nominal write path's driven levels and the kick's capacitance
* ------------------------------------------------------------------------------------------------------------
* model/run_model.py inserts after this line: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, the kit's cells, .param vdd
* A writes 0 into xcell as benches/margins.sp does, with the assist, then without; B measures the kick's
* capacitance: a known charge drawn out of VNEG with the footer off and no kick, C_total = dQ / dV
.param kick_on=1
.csparam vddc={vdd}
* as benches/margins.sp: with the bitlines driven the first Newton solve needs more than 100 iterations
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 itl1=500 itl2=200

vdd vdd 0 {vdd}
vbench vb 0 {vdd}

* ---- A: the column of xcell (nets as in benches/margins.sp, for write_figures) ----
xcell bl_c blb_c wl_c vdd 0 sram_cell
* 15 unselected cells holding Q = 1 (BL side high): the case that leaks most charge back into a negative BL
xu1  bl_c blb_c 0 vdd 0 sram_cell
xu2  bl_c blb_c 0 vdd 0 sram_cell
xu3  bl_c blb_c 0 vdd 0 sram_cell
xu4  bl_c blb_c 0 vdd 0 sram_cell
xu5  bl_c blb_c 0 vdd 0 sram_cell
xu6  bl_c blb_c 0 vdd 0 sram_cell
xu7  bl_c blb_c 0 vdd 0 sram_cell
xu8  bl_c blb_c 0 vdd 0 sram_cell
xu9  bl_c blb_c 0 vdd 0 sram_cell
xu10 bl_c blb_c 0 vdd 0 sram_cell
xu11 bl_c blb_c 0 vdd 0 sram_cell
xu12 bl_c blb_c 0 vdd 0 sram_cell
xu13 bl_c blb_c 0 vdd 0 sram_cell
xu14 bl_c blb_c 0 vdd 0 sram_cell
xu15 bl_c blb_c 0 vdd 0 sram_cell
xpre bl_c blb_c pre_b vdd sram_precharge
xwd  bl_c blb_c din wde kick vdd 0 sram_wdrv
* the sense amplifier itself on the pair, SAE low (reset) throughout a write
xsa  bl_c blb_c 0 saq vdd 0 sram_sa
* bitline wire of the drawn column: 17.6 fF a line (its extraction)
cwbl  bl_c  0 17.6f
cwblb blb_c 0 17.6f

* controls as in benches/margins.sp: PWLs with 100 ps edges through kit cells on the bench supply
vpre pre_in 0 dc 0 pwl(0 0 0.6n 0 0.7n {vdd})
xbpre pre_in 0 0 vb vb pre_b sky130_fd_sc_hd__buf_2
vdin din_in 0 0
xbdin din_in 0 0 vb vb din sky130_fd_sc_hd__buf_2
vwde wde_in 0 dc 0 pwl(0 0 1n 0 1.1n {vdd} 6.6n {vdd} 6.7n 0)
xbwde wde_in 0 0 vb vb wde sky130_fd_sc_hd__buf_2
vkick kick_in 0 dc 0 pwl(0 0 3n 0 3.1n {vdd*kick_on} 6.1n {vdd*kick_on} 6.2n 0)
xbkick kick_in 0 0 vb vb kick sky130_fd_sc_hd__buf_2
vwl wl_in 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5.5n 0 5.6n {vdd})
xbwl wl_in 0 0 vb vb wl_b sky130_fd_sc_hd__buf_2
xdwl wl_b 0 0 vb vb wl_c sky130_fd_sc_hd__inv_4
* wordline wire and the gates of the row's 15 other cells (as benches/margins.sp)
cwwl wl_c 0 12f
cgwl wl_c 0 11.4f

* ---- B: the kick's capacitance ----
xbu1  blk blbk 0 vdd 0 sram_cell
xbu2  blk blbk 0 vdd 0 sram_cell
xbu3  blk blbk 0 vdd 0 sram_cell
xbu4  blk blbk 0 vdd 0 sram_cell
xbu5  blk blbk 0 vdd 0 sram_cell
xbu6  blk blbk 0 vdd 0 sram_cell
xbu7  blk blbk 0 vdd 0 sram_cell
xbu8  blk blbk 0 vdd 0 sram_cell
xbu9  blk blbk 0 vdd 0 sram_cell
xbu10 blk blbk 0 vdd 0 sram_cell
xbu11 blk blbk 0 vdd 0 sram_cell
xbu12 blk blbk 0 vdd 0 sram_cell
xbu13 blk blbk 0 vdd 0 sram_cell
xbu14 blk blbk 0 vdd 0 sram_cell
xbu15 blk blbk 0 vdd 0 sram_cell
xbu16 blk blbk 0 vdd 0 sram_cell
* precharge off (PRE_B at VDD), the write driver enabled for DIN = 0, KICK low, SAE low
xbpr blk blbk vdd vdd sram_precharge
xbwd blk blbk 0 vdd 0 vdd 0 sram_wdrv
xbsa blk blbk 0 sbq vdd 0 sram_sa
cbwbl  blk  0 17.6f
cbwblb blbk 0 17.6f
* the footer held off and the kick never coming: instrument, not part of the column
rbfg xbwd.fg 0 1
rbkb xbwd.kickb vdd 1
* dQ = 10 uA x 1 ns x vdd/1.4 drawn out of VNEG (from 1 ns to 2 ns, 10 ps edges): about the kick's swing
ibk xbwd.vneg 0 pwl(0 0 1n 0 1.01n {10u*vdd/1.4} 2n {10u*vdd/1.4} 2.01n 0)
.csparam dq_b={10u*vdd/1.4*1n}

* stored states: A's cells and B's cells hold Q = 1; A's bitlines precharged; B's node set starts at 0 V
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl_c)={vdd} v(blb_c)={vdd}
.ic v(xu1.q)={vdd} v(xu1.qb)=0 v(xu2.q)={vdd} v(xu2.qb)=0 v(xu3.q)={vdd} v(xu3.qb)=0
.ic v(xu4.q)={vdd} v(xu4.qb)=0 v(xu5.q)={vdd} v(xu5.qb)=0 v(xu6.q)={vdd} v(xu6.qb)=0
.ic v(xu7.q)={vdd} v(xu7.qb)=0 v(xu8.q)={vdd} v(xu8.qb)=0 v(xu9.q)={vdd} v(xu9.qb)=0
.ic v(xu10.q)={vdd} v(xu10.qb)=0 v(xu11.q)={vdd} v(xu11.qb)=0 v(xu12.q)={vdd} v(xu12.qb)=0
.ic v(xu13.q)={vdd} v(xu13.qb)=0 v(xu14.q)={vdd} v(xu14.qb)=0 v(xu15.q)={vdd} v(xu15.qb)=0
.ic v(xbu1.q)={vdd} v(xbu1.qb)=0 v(xbu2.q)={vdd} v(xbu2.qb)=0 v(xbu3.q)={vdd} v(xbu3.qb)=0
.ic v(xbu4.q)={vdd} v(xbu4.qb)=0 v(xbu5.q)={vdd} v(xbu5.qb)=0 v(xbu6.q)={vdd} v(xbu6.qb)=0
.ic v(xbu7.q)={vdd} v(xbu7.qb)=0 v(xbu8.q)={vdd} v(xbu8.qb)=0 v(xbu9.q)={vdd} v(xbu9.qb)=0
.ic v(xbu10.q)={vdd} v(xbu10.qb)=0 v(xbu11.q)={vdd} v(xbu11.qb)=0 v(xbu12.q)={vdd} v(xbu12.qb)=0
.ic v(xbu13.q)={vdd} v(xbu13.qb)=0 v(xbu14.q)={vdd} v(xbu14.qb)=0 v(xbu15.q)={vdd} v(xbu15.qb)=0
.ic v(xbu16.q)={vdd} v(xbu16.qb)=0 v(xbwd.vneg)=0 v(blk)=0

.control
set wr_singlescale
set wr_vecnames
* with the assist; column B rides along (its pulse is over by 2 ns)
tran 20p 7n
wrdata model_col_assist v(bl_c) v(blb_c) v(wl_c) v(kick) v(wde) v(xcell.q) v(xcell.qb)
wrdata model_col_cap v(xbwd.vneg) v(blk) v(xbwd.fg) v(xbwd.kickb)
* without the assist (a nominal run: reset draws nothing)
alterparam kick_on=0
reset
tran 20p 7n
wrdata model_col_noassist v(bl_c) v(blb_c) v(wl_c) v(kick) v(wde) v(xcell.q) v(xcell.qb)
echo "dq_b_c = $&dq_b"
rusage all
.endc
.end

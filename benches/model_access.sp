* ------------------------------------------------------------------------------------------------------------
* model_access.sp: two reads and an assisted write through the timing path
* ------------------------------------------------------------------------------------------------------------
* model/run_model.py inserts after this line: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, the kit's cells, .param vdd
.csparam vddc={vdd}
.option klu method=gear trtol=3

vdd vdd 0 {vdd}
vb  vb  0 {vdd}

* ---- requests ------------------------------------------------------------------------------------------------
* cycles of 20 ns (CLK high 10 ns): read row 0 (holds 1), write 0 into row 0, read row 0
* RD, WR and A stand for sram_ctrl's latches: they change at the datasheet's setup time, 2 ns before CLK
vsclk sclk 0 pwl(0 0 1.95n 0 2.05n {vdd} 11.95n {vdd} 12.05n 0 21.95n 0 22.05n {vdd} 31.95n {vdd}
+ 32.05n 0 41.95n 0 42.05n {vdd} 51.95n {vdd} 52.05n 0)
xbclk sclk 0 0 vb vb clk sky130_fd_sc_hd__buf_2
vsrd srd 0 pwl(0 {vdd} 19.95n {vdd} 20.05n 0 39.95n 0 40.05n {vdd})
xbrd  srd  0 0 vb vb rd  sky130_fd_sc_hd__buf_2
vswr swr 0 pwl(0 0 19.95n 0 20.05n {vdd} 39.95n {vdd} 40.05n 0)
xbwr  swr  0 0 vb vb wr  sky130_fd_sc_hd__buf_2
* row 0 throughout (A = 0000) and DIN = 0
vsa sa 0 0
xba   sa   0 0 vb vb a   sky130_fd_sc_hd__buf_2
xbd   sa   0 0 vb vb din sky130_fd_sc_hd__buf_2

* ---- timing block, decoder and one column (as netlist/sram_column.spice) ------------------------------------
xtim clk rd wr open wlen pre_b wde kick sae vdd 0 sram_timing
xdec a a a a wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 sram_decoder
xc0  bl blb wl0  vdd 0 sram_cell
xc1  bl blb wl1  vdd 0 sram_cell
xc2  bl blb wl2  vdd 0 sram_cell
xc3  bl blb wl3  vdd 0 sram_cell
xc4  bl blb wl4  vdd 0 sram_cell
xc5  bl blb wl5  vdd 0 sram_cell
xc6  bl blb wl6  vdd 0 sram_cell
xc7  bl blb wl7  vdd 0 sram_cell
xc8  bl blb wl8  vdd 0 sram_cell
xc9  bl blb wl9  vdd 0 sram_cell
xc10 bl blb wl10 vdd 0 sram_cell
xc11 bl blb wl11 vdd 0 sram_cell
xc12 bl blb wl12 vdd 0 sram_cell
xc13 bl blb wl13 vdd 0 sram_cell
xc14 bl blb wl14 vdd 0 sram_cell
xc15 bl blb wl15 vdd 0 sram_cell
xpre bl blb pre_b vdd sram_precharge
xwd  bl blb din wde kick vdd 0 sram_wdrv
xsa  bl blb sae q vdd 0 sram_sa
xlq  q 0 0 vb vb ql sky130_fd_sc_hd__inv_2
clq  q 0 5f

* ---- loads ---------------------------------------------------------------------------------------------------
* bitline wire of the drawn column (its extraction)
cwbl  bl  0 17.6f
cwblb blb 0 17.6f
* as benches/nbl.sp: wires outside the columns and the other 15 columns' extracted port loads
cpre_b pre_b 0 72.0f
cwde   wde   0 70.5f
ckick  kick  0 175.5f
csae   sae   0 159.0f
cwlen  wlen  0 9f
copen  open  0 6f
cdin   din   0 10.5f
ca     a     0 18f
cwl0  wl0  0 43.5f
cwl1  wl1  0 43.5f
cwl2  wl2  0 43.5f
cwl3  wl3  0 43.5f
cwl4  wl4  0 43.5f
cwl5  wl5  0 43.5f
cwl6  wl6  0 43.5f
cwl7  wl7  0 43.5f
cwl8  wl8  0 43.5f
cwl9  wl9  0 43.5f
cwl10 wl10 0 43.5f
cwl11 wl11 0 43.5f
cwl12 wl12 0 43.5f
cwl13 wl13 0 43.5f
cwl14 wl14 0 43.5f
cwl15 wl15 0 43.5f

* ---- stored states -------------------------------------------------------------------------------------------
* rows 0-7 hold 1, rows 8-15 hold 0; the output latch holds 0, against the first read's 1
.ic v(xc0.q)={vdd}  v(xc0.qb)=0  v(xc1.q)={vdd}  v(xc1.qb)=0  v(xc2.q)={vdd}  v(xc2.qb)=0
.ic v(xc3.q)={vdd}  v(xc3.qb)=0  v(xc4.q)={vdd}  v(xc4.qb)=0  v(xc5.q)={vdd}  v(xc5.qb)=0
.ic v(xc6.q)={vdd}  v(xc6.qb)=0  v(xc7.q)={vdd}  v(xc7.qb)=0  v(xc8.q)=0      v(xc8.qb)={vdd}
.ic v(xc9.q)=0      v(xc9.qb)={vdd}  v(xc10.q)=0 v(xc10.qb)={vdd} v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)=0     v(xc12.qb)={vdd} v(xc13.q)=0 v(xc13.qb)={vdd} v(xc14.q)=0 v(xc14.qb)={vdd}
.ic v(xc15.q)=0     v(xc15.qb)={vdd}
.ic v(q)=0 v(xsa.r)={vdd}

.control
set wr_singlescale
set wr_vecnames
tran 20p 62n 0 0.2n
wrdata model_access v(clk) v(rd) v(wr) v(wlen) v(pre_b) v(wde) v(kick) v(sae) v(wl0) v(bl) v(blb) v(q)
+ v(xc0.q) v(xc0.qb) v(xc1.q) v(xc2.q) v(xc3.q) v(xc4.q) v(xc5.q) v(xc6.q) v(xc7.q) v(xc8.q) v(xc9.q)
+ v(xc10.q) v(xc11.q) v(xc12.q) v(xc13.q) v(xc14.q) v(xc15.q)
rusage all
.endc
.end

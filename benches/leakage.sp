* ------------------------------------------------------------------------------------------------------------
* leakage.sp: standby current of each block alone
* ------------------------------------------------------------------------------------------------------------
* Figures in pA an instance, averaged over the last 50 ns of 200 ns.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/sram_cell.spice
.include ../netlist/sram_precharge.spice
.include ../netlist/sram_wdrv.spice
.include ../netlist/sram_sa.spice
.include ../netlist/sram_decoder.spice
.include ../netlist/sram_timing.spice
.include ../build/sram_ctrl.spice
.param vdd=1.8
vin vin 0 {vdd}
* one cell holding Q = 1 on precharged bitlines, wordline low; its bitlines on their own source, so the
* current that its pass gates draw from the bitlines (in the macro, through the precharge) is reported too
* (design review C7)
vcell vdd_cell 0 {vdd}
vcbl vdd_cbl 0 {vdd}
xcell vdd_cbl vdd_cbl 0 vdd_cell 0 sram_cell
* precharge of one column, on
vpre vdd_pre 0 {vdd}
xpre bl bl_b 0 vdd_pre sram_precharge
cbl bl 0 12f
cblb bl_b 0 12f
* write driver of one column, idle, on bitlines held at VDD by their own source (the off pull-downs' and
* footer's leakage, which the precharge supplies in the macro)
vwd vdd_wd 0 {vdd}
vwbl vdd_wbl 0 {vdd}
xwd vdd_wbl vdd_wbl 0 0 0 vdd_wd 0 sram_wdrv
* sense amplifier of one column, reset, holding Q = 1
vsa vdd_sa 0 {vdd}
xsa vin vin 0 saq vdd_sa 0 sram_sa
csaq saq 0 5f
* decoder, WLEN low
vdec vdd_dec 0 {vdd}
xdec 0 0 0 0 0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 vdd_dec 0 sram_decoder
* timing block, no access; its CLK pulses twice with the logic's (below), then stays low
vtim vdd_tim 0 {vdd}
xtim ckc 0 0 open t1 t2 t3 t4 t5 vdd_tim 0 sram_timing
* input latches (kit cells), inputs low, open while the timing block's OPEN is high; CLK pulses twice, as in
* the standby bench's two idle cycles; the window starts 110 ns after the last edge, as in the standby bench
vckc ckc 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0)
vctl vdd_ctl 0 {vdd}
xctl open 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ al0 al1 al2 al3 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dl9 dl10 dl11 dl12 dl13 dl14 dl15 rd wr vdd_ctl 0 sram_ctrl
.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(saq)={vdd} v(xsa.r)=0
.option klu
.tran 20p 200n 0 0.5n
.control
run
meas tran icell avg i(vcell) from=150n to=200n
meas tran ipre avg i(vpre) from=150n to=200n
meas tran iwd avg i(vwd) from=150n to=200n
meas tran icbl avg i(vcbl) from=150n to=200n
meas tran iwbl avg i(vwbl) from=150n to=200n
meas tran isa avg i(vsa) from=150n to=200n
meas tran idec avg i(vdec) from=150n to=200n
meas tran itim avg i(vtim) from=150n to=200n
meas tran ictl avg i(vctl) from=150n to=200n
let leak_cell_pa = -icell * 1e12
let leak_precharge_pa = -ipre * 1e12
let leak_wdrv_pa = -iwd * 1e12
let leak_cell_bitlines_pa = -icbl * 1e12
let leak_wdrv_bitlines_pa = -iwbl * 1e12
let leak_sa_pa = -isa * 1e12
let leak_decoder_pa = -idec * 1e12
let leak_timing_pa = -itim * 1e12
let leak_ctrl_pa = -ictl * 1e12
rusage all
print leak_cell_pa leak_cell_bitlines_pa leak_precharge_pa leak_wdrv_pa leak_wdrv_bitlines_pa leak_sa_pa leak_decoder_pa leak_timing_pa leak_ctrl_pa
.endc
.end

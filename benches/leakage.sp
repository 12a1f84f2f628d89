* leakage: standby supply current of each block alone, each on its own supply (architecture, design review R8)
* Standby state: CLK low (precharge on, WLEN, WDE, KICK, SAE low), ME low, bitlines at VDD, a cell holding 1.
* Every figure is the block's supply (or bitline source's) current averaged over the last 50 ns of 100 ns, in pA (per instance).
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
* timing block, CLK low, no access
vtim vdd_tim 0 {vdd}
xtim 0 0 0 t1 t2 t3 t4 t5 vdd_tim 0 sram_timing
* control logic (kit cells), CLK and inputs low
vctl vdd_ctl 0 {vdd}
xctl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 rd wr vdd_ctl 0 sram_ctrl
.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(xsa.s)={vdd} v(xsa.r)=0
.option klu
.tran 1n 100n
.control
run
meas tran icell avg i(vcell) from=50n to=100n
meas tran ipre avg i(vpre) from=50n to=100n
meas tran iwd avg i(vwd) from=50n to=100n
meas tran icbl avg i(vcbl) from=50n to=100n
meas tran iwbl avg i(vwbl) from=50n to=100n
meas tran isa avg i(vsa) from=50n to=100n
meas tran idec avg i(vdec) from=50n to=100n
meas tran itim avg i(vtim) from=50n to=100n
meas tran ictl avg i(vctl) from=50n to=100n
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

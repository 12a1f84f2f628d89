* ------------------------------------------------------------------------------------------------------------
* margins.sp: read and write margins of one cell, one mismatch sample
* ------------------------------------------------------------------------------------------------------------
* One instance, xcell, serves every analysis, so all figures see the same mismatch draw; the DC analyses cut
* it from its column (forcing resistors below). benches/margins_post.py reads the tables written here.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/sram_cell.spice
.include ../netlist/sram_precharge.spice
.include ../netlist/sram_wdrv.spice
.param vdd=1.8
* kick_on = 1: write with the assist; the .control section sets 0 for the write without it
.param kick_on=1
.csparam vddc={vdd}
* itl1: with the bitlines forced, the first Newton solve needs more than the default 100 iterations;
* with fewer, ngspice falls back to gmin stepping, which drops the nodesets and leaves the cells metastable
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 itl1=500 itl2=200

* supplies: the column's, and the bench supply of the kit cells that drive the controls
vdd vdd 0 {vdd}
vbench vb 0 {vdd}

* ---- the column of xcell (what the real column puts on the bitline pair) ----
xcell bl_c blb_c wl_c vdd 0 sram_cell
* xcell's ports reach its column through 1 Ohm in the transients (a short via, 0.1 mV at the 100 uA of a
* write) and are cut from it (1e15 Ohm) in the DC analyses, where forcing sources hold them instead
rcbl  bl_c  bl  1e15
rcblb blb_c blb 1e15
rcwl  wl_c  wl  1e15
* 15 unselected cells, wordlines at VSS; all hold Q = 1 (BL side high), the case that leaks most charge
* back into a negative BL through their pass gates
xu1  bl blb 0 vdd 0 sram_cell
xu2  bl blb 0 vdd 0 sram_cell
xu3  bl blb 0 vdd 0 sram_cell
xu4  bl blb 0 vdd 0 sram_cell
xu5  bl blb 0 vdd 0 sram_cell
xu6  bl blb 0 vdd 0 sram_cell
xu7  bl blb 0 vdd 0 sram_cell
xu8  bl blb 0 vdd 0 sram_cell
xu9  bl blb 0 vdd 0 sram_cell
xu10 bl blb 0 vdd 0 sram_cell
xu11 bl blb 0 vdd 0 sram_cell
xu12 bl blb 0 vdd 0 sram_cell
xu13 bl blb 0 vdd 0 sram_cell
xu14 bl blb 0 vdd 0 sram_cell
xu15 bl blb 0 vdd 0 sram_cell
xpre bl blb pre_b vdd sram_precharge
xwd  bl blb din wde kick vdd 0 sram_wdrv
* bitline wires: 80 um of met2 each at 0.15 fF/um
cwbl  bl  0 12f
cwblb blb 0 12f
* sense-amplifier input gate on each bitline (StrongARM input pair, estimate)
csabl  bl  0 2f
csablb blb 0 2f

* ---- controls: PWLs with 100 ps edges through kit cells on the bench supply ----
* PRE_B: precharge on until 0.6 ns (the bitlines start precharged), off for the write
vpre pre_in 0 dc 0 pwl(0 0 0.6n 0 0.7n {vdd})
xbpre pre_in 0 0 vb vb pre_b sky130_fd_sc_hd__buf_2
* DIN = 0 throughout: the driver pulls BL low, writing Q = 0 into a cell that holds Q = 1
vdin din_in 0 0
xbdin din_in 0 0 vb vb din sky130_fd_sc_hd__buf_2
* WDE rises with the wordline (1 ns) and falls after KICK has fallen (6.6 ns)
vwde wde_in 0 dc 0 pwl(0 0 1n 0 1.1n {vdd} 6.6n {vdd} 6.7n 0)
xbwde wde_in 0 0 vb vb wde sky130_fd_sc_hd__buf_2
* KICK: rises at 3 ns, 2 ns after WL and WDE start (WL past 90% and BL within 1% of VDD of VSS by
* then; the post script checks both), falls at 6.1 ns, after WL is below 10%
vkick kick_in 0 dc 0 pwl(0 0 3n 0 3.1n {vdd*kick_on} 6.1n {vdd*kick_on} 6.2n 0)
xbkick kick_in 0 0 vb vb kick sky130_fd_sc_hd__buf_2
* WL: buffer then an inverter of size 4 (the row driver); WL high from 1 ns to 5.5 ns, which leaves a
* cell that needs the kick ~1.5 ns to flip after it
vwl wl_in 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5.5n 0 5.6n {vdd})
xbwl wl_in 0 0 vb vb wl_b sky130_fd_sc_hd__buf_2
xdwl wl_b 0 0 vb vb wl sky130_fd_sc_hd__inv_4
* wordline wire: 16 cells at 5 um = 80 um of met1 at 0.15 fF/um
cwwl wl 0 12f
* gates of the 15 other cells of the row: 0.76 fF a cell (two pass gates, charge at tt, 1.4 V)
cgwl wl 0 11.4f

* ---- forcing sources for the DC analyses (instrument, not part of the column) ----
vfbl  fbl  0 {vdd}
vfblb fblb 0 {vdd}
vfwl  fwl  0 {vdd}
vfq   fq   0 0
vfqb  fqb  0 0
rfbl  bl_c  fbl  1e15
rfblb blb_c fblb 1e15
rfwl  wl_c  fwl  1e15
rfq  xcell.q  fq  1e15
rfqb xcell.qb fqb 1e15

* stored states: xcell and the unselected cells hold Q = 1; bitlines precharged
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)={vdd} v(blb)={vdd} v(bl_c)={vdd} v(blb_c)={vdd}
.ic v(xu1.q)={vdd} v(xu1.qb)=0 v(xu2.q)={vdd} v(xu2.qb)=0 v(xu3.q)={vdd} v(xu3.qb)=0
.ic v(xu4.q)={vdd} v(xu4.qb)=0 v(xu5.q)={vdd} v(xu5.qb)=0 v(xu6.q)={vdd} v(xu6.qb)=0
.ic v(xu7.q)={vdd} v(xu7.qb)=0 v(xu8.q)={vdd} v(xu8.qb)=0 v(xu9.q)={vdd} v(xu9.qb)=0
.ic v(xu10.q)={vdd} v(xu10.qb)=0 v(xu11.q)={vdd} v(xu11.qb)=0 v(xu12.q)={vdd} v(xu12.qb)=0
.ic v(xu13.q)={vdd} v(xu13.qb)=0 v(xu14.q)={vdd} v(xu14.qb)=0 v(xu15.q)={vdd} v(xu15.qb)=0

.control
set wr_singlescale
set wr_vecnames
* DC analyses: xcell cut from its column, WL, BL and BLB held at VDD (read condition)
alter rcbl 1e15
alter rcblb 1e15
alter rcwl 1e15
alter rfbl 1
alter rfblb 1
alter rfwl 1
* 1. butterfly: each VTC in 80 steps from 10% below VSS to 10% above VDD, so that the stable points lie
*    inside the sweep (the post script interpolates the curves by monotone cubics)
let vstep = 0.015*vddc
let vfrom = -0.1*vddc
let vto = 1.1*vddc + 0.001*vddc
alter rfq 1
dc vfq $&vfrom $&vto $&vstep
wrdata margins_vtc_qb v(fq) v(xcell.qb)
alter rfq 1e15
alter rfqb 1
dc vfqb $&vfrom $&vto $&vstep
wrdata margins_vtc_q v(fqb) v(xcell.q)
alter rfqb 1e15
* 2. flip point: BL ramped slowly from VDD to -0.4 VDD in 100 ns (after 1 ns at VDD), WL high, BLB at VDD,
*    the cell starting from the stored state Q = 1; the post script takes the BL level where Q and QB cross.
*    A ramp, not operating points: a cold operating point can land on the metastable point (Q = QB), or on
*    the held state after it has ceased to exist (failures 21, 31). At 20 mV/ns the ramp lags the static
*    flip by about the cell's regeneration time (~0.1 ns), 2 mV (conservative); steps of at most 0.5 ns.
let vlow = -0.4*vddc
alter vfbl pwl = [ 0 $&vddc 1n $&vddc 101n $&vlow ]
tran 0.5n 101n 0 0.5n
let bl = v(fbl)
let q = v(xcell.q)
let qb = v(xcell.qb)
wrdata margins_flip bl q qb
* 3. write with the assist: xcell on its column again; the driven low level is the lowest BL during this
*    write, with xcell attached and flipping (design review R2), not the driver's alone
alter rfbl 1e15
alter rfblb 1e15
alter rfwl 1e15
alter rcbl 1
alter rcblb 1
alter rcwl 1
tran 20p 7n
wrdata margins_tran_assist v(bl_c) v(blb_c) v(wl_c) v(kick) v(wde) v(xcell.q) v(xcell.qb)
* 4. write without the assist (reset keeps the run's mismatch draw; it restores the deck's resistor
*    values, so the column is reconnected again)
alterparam kick_on=0
reset
alter rcbl 1
alter rcblb 1
alter rcwl 1
tran 20p 7n
wrdata margins_tran_noassist v(bl_c) v(blb_c) v(wl_c) v(kick) v(wde) v(xcell.q) v(xcell.qb)
.endc
.end

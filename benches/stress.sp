* stress: the assist writes a cell that needs it (design review C2)
* A stress cell, harder to write than nominal (see stress_cell below), so that its unassisted flip voltage
* is about -40 mV at fs, 1.4 V, 85 C: written with the
* column's write path (15 unselected cells, wire, precharge, write driver with its kick chain, controls
* from kit cells) with the assist, and not written without it where the flip voltage is below 0 V.
* It stands in for a cell far out in the mismatch tail (the first cut's fixed footer-to-kick gap let such a
* cell charge the floating bitline and was not written: doc/failures.md, item 17).
*  1. flip point: WL high, BLB at VDD, the cell holding Q = 1, BL ramped slowly down from VDD to the flip;
*  2. write transient with the assist (DIN = 0 writes Q = 0, KICK fires);
*  3. the same write without the assist (KICK never fires, the footer stays on).
* Prints flip_mv, written_assist (1 when the cell holds Q = 0 after the write with the assist),
* written_plain (the same without it) and plain_below_zero: 1 when the flip voltage is below 0 V and the
* write without the assist still wrote the cell (which would mean the case does not need the assist).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/sram_cell.spice
* the stress cell: sram_cell with its BL-side pass gate's gate 0.45 V below the wordline, which weakens
* that pass gate as a threshold 0.45 V higher would (a cell far out in the mismatch tail): its unassisted
* flip voltage is -44 mV at fs, 1.4 V, 85 C (this bench). A wider pull-up gave the same flip voltage with
* 6 times the cell's pull-up current, which no mismatch draw gives.
.subckt stress_cell BL BLB WL VDD VSS
vdpg WL WLS dc 0.45
xmpgl BL  WLS Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmpgr BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmpdl Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
xmpdr QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
xmpul Q  QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmpur QB Q  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
.ends stress_cell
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
xcell bl_c blb_c wl_c vdd 0 stress_cell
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
* 1. flip point: a slow ramp of BL from VDD to -0.4 VDD in 400 ns with WL high and BLB at VDD, the cell
*    starting from Q = 1; the flip voltage is BL where Q and QB cross (a ramp, not operating points: near
*    the trip point a cold operating point can land on the flipped state while the held state still exists)
alter rfq 1e15
alter rfqb 1e15
let vlow = -0.4*vddc
alter vfbl pwl = [ 0 $&vddc 1n $&vddc 401n $&vlow ]
tran 0.2n 401n uic
meas tran t_flip when v(xcell.q)=v(xcell.qb) fall=1
let flip_mv = 1000 * (vddc - (vddc - vlow) * (t_flip - 1n) / 400n)
echo "flip_mv = $&flip_mv"
set below = 0
if flip_mv < 0
  set below = 1
end
* 3. write with the assist: xcell on its column again
alter rfbl 1e15
alter rfblb 1e15
alter rfwl 1e15
alter rcbl 1
alter rcblb 1
alter rcwl 1
tran 20p 7n
let last = length(v(xcell.q)) - 1
let written_assist = v(xcell.q)[last] lt v(xcell.qb)[last]
echo "written_assist = $&written_assist"
* 4. write without the assist (reset keeps the run's mismatch draw; it restores the deck's resistor
*    values, so the column is reconnected again)
alterparam kick_on=0
reset
alter rcbl 1
alter rcblb 1
alter rcwl 1
tran 20p 7n
let last = length(v(xcell.q)) - 1
let written_plain = v(xcell.q)[last] lt v(xcell.qb)[last]
echo "written_plain = $&written_plain"
let plain_below_zero = written_plain * $below
echo "plain_below_zero = $&plain_below_zero"
.endc
.end

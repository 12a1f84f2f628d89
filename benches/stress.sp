* ------------------------------------------------------------------------------------------------------------
* stress.sp: the assist writes a cell that needs it
* ------------------------------------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/sram_cell.spice

* ---- stress cell ---------------------------------------------------------------------------------------------
* sram_cell with its BL-side pass gate's gate 0.45 V below the wordline: a threshold 0.45 V higher, a cell
* far out in the mismatch tail (flip voltage -44 mV at fs, 1.4 V, 85 C). Weaken the pass gate, not the
* pull-up: a pull-up wide enough for the same flip voltage draws 6 times the cell's current, which no
* mismatch draw gives.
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
* kick on; the .control section sets 0 for the write without the assist
.param kick_on=1
.csparam vddc={vdd}
* itl1: with the bitlines forced, the first Newton solve needs more than the default 100 iterations;
* with fewer, ngspice falls back to gmin stepping, which drops the nodesets and leaves the cells metastable
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 itl1=500 itl2=200

* ---- supplies ------------------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vbench vb 0 {vdd}

* ---- column of xcell -----------------------------------------------------------------------------------------
xcell bl_c blb_c wl_c vdd 0 stress_cell
* 1 Ohm to the column in the writes (0.1 mV at 100 uA), 1e15 Ohm in the flip ramp
rcbl  bl_c  bl  1e15
rcblb blb_c blb 1e15
rcwl  wl_c  wl  1e15
* 15 unselected cells holding Q = 1: most charge back into a negative BL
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
* bitline wires: 80 um of met2 at 0.15 fF/um
cwbl  bl  0 12f
cwblb blb 0 12f
* sense-amplifier input gates (estimate)
csabl  bl  0 2f
csablb blb 0 2f

* ---- controls through kit cells, 100 ps edges ----------------------------------------------------------------
* precharge off from 0.6 ns
vpre pre_in 0 dc 0 pwl(0 0 0.6n 0 0.7n {vdd})
xbpre pre_in 0 0 vb vb pre_b sky130_fd_sc_hd__buf_2
* DIN = 0: writes Q = 0 into a cell holding Q = 1
vdin din_in 0 0
xbdin din_in 0 0 vb vb din sky130_fd_sc_hd__buf_2
* WDE 1 ns to 6.6 ns, falling after KICK
vwde wde_in 0 dc 0 pwl(0 0 1n 0 1.1n {vdd} 6.6n {vdd} 6.7n 0)
xbwde wde_in 0 0 vb vb wde sky130_fd_sc_hd__buf_2
* KICK 3 ns to 6.1 ns: 2 ns after WL and WDE rise, falling after WL is below 10% (nothing here checks it;
* benches/reach.sp checks WL and BL at each KICK rise)
vkick kick_in 0 dc 0 pwl(0 0 3n 0 3.1n {vdd*kick_on} 6.1n {vdd*kick_on} 6.2n 0)
xbkick kick_in 0 0 vb vb kick sky130_fd_sc_hd__buf_2
* WL 1 ns to 5.5 ns through the row driver (inverter of size 4): ~1.5 ns after the kick
vwl wl_in 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5.5n 0 5.6n {vdd})
xbwl wl_in 0 0 vb vb wl_b sky130_fd_sc_hd__buf_2
xdwl wl_b 0 0 vb vb wl sky130_fd_sc_hd__inv_4
* wordline wire: 80 um of met1 at 0.15 fF/um
cwwl wl 0 12f
* the row's 15 other cells: 0.76 fF each (two pass gates, tt, 1.4 V)
cgwl wl 0 11.4f

* ---- forcing sources of the flip ramp (instrument) -----------------------------------------------------------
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

* ---- stored states -------------------------------------------------------------------------------------------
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
* ---- flip voltage --------------------------------------------------------------------------------------------
* xcell cut from its column; WL and BLB held at VDD, BL ramped from VDD to -0.4 VDD in 400 ns. A ramp, not
* operating points: near the trip point a cold operating point can land on the flipped state while the
* held state still exists.
alter rcbl 1e15
alter rcblb 1e15
alter rcwl 1e15
alter rfbl 1
alter rfblb 1
alter rfwl 1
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

* ---- write with the assist -----------------------------------------------------------------------------------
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

* ---- write without the assist --------------------------------------------------------------------------------
* reconnect after reset: it restores the deck's resistor values (and keeps the run's mismatch draw)
alterparam kick_on=0
reset
alter rcbl 1
alter rcblb 1
alter rcwl 1
tran 20p 7n
let last = length(v(xcell.q)) - 1
let written_plain = v(xcell.q)[last] lt v(xcell.qb)[last]
echo "written_plain = $&written_plain"
* 1 where the flip voltage is below 0 V and the plain write still wrote: the case would not need the assist
let plain_below_zero = written_plain * $below
echo "plain_below_zero = $&plain_below_zero"
.endc
.end

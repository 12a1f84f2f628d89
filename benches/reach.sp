* ------------------------------------------------------------------------------------------------------------
* reach.sp: most negative flip voltage the assist writes
* ------------------------------------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/sram_cell.spice
.include ../netlist/sram_precharge.spice
.include ../netlist/sram_wdrv.spice

* ---- swept cell ----------------------------------------------------------------------------------------------
* stress_cell of benches/stress.sp with its offset swept: the BL-side pass gate's gate sits vdpg below the
* wordline (0.45 V there); the .control section alters vdpg at each step
.subckt stress_cell BL BLB WL VDD VSS
vdpg WL WLS dc 0.45
xmpgl BL  WLS Q  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmpgr BLB WL  QB VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmpdl Q   QB  VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
xmpdr QB  Q   VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
xmpul Q   QB  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmpur QB  Q   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
.ends stress_cell

.param vdd=1.8
.csparam vddc={vdd}
* itl1: with the bitlines forced, the first Newton solve needs more than the default 100 iterations;
* with fewer, ngspice falls back to gmin stepping, which drops the nodesets and leaves the cells metastable
.option reltol=1e-5 vntol=1e-8 abstol=1e-14 itl1=500 itl2=200
.save v(xcell.q) v(xcell.qb) v(bl_c) v(blb_c) v(wl_c) v(kick)

* ---- supplies ------------------------------------------------------------------------------------------------
vdd    vdd 0 {vdd}
vbench vb  0 {vdd}

* ---- column of xcell (as benches/stress.sp) ------------------------------------------------------------------
xcell bl_c blb_c wl_c vdd 0 stress_cell
* 1 Ohm to the column in the write, 1e15 Ohm in the flip ramp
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

* ---- controls through kit cells (as benches/stress.sp) -------------------------------------------------------
* precharge off from 0.6 ns
vpre pre_in 0 dc 0 pwl(0 0 0.6n 0 0.7n {vdd})
xbpre pre_in 0 0 vb vb pre_b sky130_fd_sc_hd__buf_2
* DIN = 0: writes Q = 0 into a cell holding Q = 1
vdin din_in 0 0
xbdin din_in 0 0 vb vb din sky130_fd_sc_hd__buf_2
* WDE 1 ns to 6.6 ns
vwde wde_in 0 dc 0 pwl(0 0 1n 0 1.1n {vdd} 6.6n {vdd} 6.7n 0)
xbwde wde_in 0 0 vb vb wde sky130_fd_sc_hd__buf_2
* KICK 3 ns to 6.1 ns; each step checks WL and BL at its rise
vkick kick_in 0 dc 0 pwl(0 0 3n 0 3.1n {vdd} 6.1n {vdd} 6.2n 0)
xbkick kick_in 0 0 vb vb kick sky130_fd_sc_hd__buf_2
* WL 1 ns to 5.5 ns through the row driver (inverter of size 4)
vwl wl_in 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5.5n 0 5.6n {vdd})
xbwl wl_in 0 0 vb vb wl_b sky130_fd_sc_hd__buf_2
xdwl wl_b 0 0 vb vb wl sky130_fd_sc_hd__inv_4
* wordline wire and the row's 15 other cells
cwwl wl 0 12f
cgwl wl 0 11.4f

* ---- forcing sources of the flip ramp (instrument) -----------------------------------------------------------
vfbl  fbl  0 {vdd}
vfblb fblb 0 {vdd}
vfwl  fwl  0 {vdd}
rfbl  bl_c  fbl  1e15
rfblb blb_c fblb 1e15
rfwl  wl_c  fwl  1e15

* ---- stored states -------------------------------------------------------------------------------------------
.nodeset v(xcell.q)={vdd} v(xcell.qb)=0
.ic v(xcell.q)={vdd} v(xcell.qb)=0 v(bl)={vdd} v(blb)={vdd} v(bl_c)={vdd} v(blb_c)={vdd}
.ic v(xu1.q)={vdd} v(xu1.qb)=0 v(xu2.q)={vdd} v(xu2.qb)=0 v(xu3.q)={vdd} v(xu3.qb)=0
.ic v(xu4.q)={vdd} v(xu4.qb)=0 v(xu5.q)={vdd} v(xu5.qb)=0 v(xu6.q)={vdd} v(xu6.qb)=0
.ic v(xu7.q)={vdd} v(xu7.qb)=0 v(xu8.q)={vdd} v(xu8.qb)=0 v(xu9.q)={vdd} v(xu9.qb)=0
.ic v(xu10.q)={vdd} v(xu10.qb)=0 v(xu11.q)={vdd} v(xu11.qb)=0 v(xu12.q)={vdd} v(xu12.qb)=0
.ic v(xu13.q)={vdd} v(xu13.qb)=0 v(xu14.q)={vdd} v(xu14.qb)=0 v(xu15.q)={vdd} v(xu15.qb)=0

.control
* ---- sweep ---------------------------------------------------------------------------------------------------
* Step 0 is the top of the sweep (written), step 1 the bottom (not written), then bisection on the offset
* until the flip voltages of the two ends are within the resolution. A failed step echoes an Error line,
* which voids the run: no figure is printed.
* flip voltage +100 to +400 mV at the top, -200 to -470 mV at the bottom (1.4 V, every corner)
let top_offset    = 0.25
let bottom_offset = 1.00
let resolution_mv = 5
let steps_max     = 14
let vlow          = -0.4*vddc
let level_low     = 0.1*vddc
let level_high    = 0.9*vddc

* Keep every figure in the constants plot: a vector made by let belongs to the plot of its analysis, which
* the next analysis hides.
let step_offset  = vector(steps_max)*0
let step_flip    = vector(steps_max)*0
let step_written = vector(steps_max)*0
let step_early   = vector(steps_max)*0
let step_plain   = vector(steps_max)*0
let step_blkick  = vector(steps_max)*0
let step_blbkick = vector(steps_max)*0
let step_blwl    = vector(steps_max)*0
let step_fault   = vector(steps_max)*0
let written_end   = 0
let unwritten_end = 1
let offset = top_offset
let void = 0
let done = 0
let k = 0
alter vfbl pwl = [ 0 $&vddc 1n $&vddc 401n $&vlow ]

while k < steps_max
  if k = 1
    let offset = bottom_offset
  end
  if k > 1
    let offset = 0.5*(step_offset[written_end] + step_offset[unwritten_end])
  end
  let step_offset[k] = offset
  alter v.xcell.vdpg dc = $&offset

  * flip voltage: xcell cut from its column, WL and BLB at VDD, BL ramped from VDD to -0.4 VDD in 400 ns
  * (as benches/stress.sp); a failed measure leaves its zero, which is outside the ramp
  alter rcbl 1e15
  alter rcblb 1e15
  alter rcwl 1e15
  alter rfbl 1
  alter rfblb 1
  alter rfwl 1
  tran 0.2n 401n uic
  let t_flip = 0
  meas tran t_flip when v(xcell.q)=v(xcell.qb) fall=1
  let step_flip[k] = 1000*(vddc - (vddc - vlow)*(t_flip - 1n)/400n)
  if t_flip < 1n
    let step_fault[k] = 1
  end

  * assisted write: xcell on its column
  alter rfbl 1e15
  alter rfblb 1e15
  alter rfwl 1e15
  alter rcbl 1
  alter rcblb 1
  alter rcwl 1
  tran 20p 7n
  let t_kick = 0
  let t_wlup = 0
  meas tran t_kick when v(kick)=$&level_low rise=1
  meas tran t_wlup when v(wl_c)=$&level_high rise=1
  let t_wldown = 0
  meas tran t_wldown when v(wl_c)=$&level_low fall=1
  let bl_kick  = 1
  let blb_kick = 0
  let bl_wldown = 0
  let q_kick   = 0
  let qb_kick = 0
  meas tran bl_kick   find v(bl_c)     at=t_kick
  meas tran blb_kick  find v(blb_c)    at=t_kick
  meas tran bl_wldown find v(bl_c)     at=t_wldown
  meas tran q_kick  find v(xcell.q)  at=t_kick
  meas tran qb_kick find v(xcell.qb) at=t_kick
  let last = length(v(xcell.q)) - 1
  let step_written[k] = v(xcell.q)[last] lt v(xcell.qb)[last]
  let step_early[k]   = q_kick lt qb_kick
  let step_blkick[k]  = 1000*bl_kick
  let step_blbkick[k] = 1000*blb_kick
  let step_blwl[k]    = 1000*bl_wldown
  * stimulus (T4): KICK rises after WL is at 90% and the driven BL is within 1% of VDD of VSS
  if t_kick < 1n
    let step_fault[k] = 2
  end
  if t_wlup < 1n
    let step_fault[k] = 2
  end
  if t_wldown < t_kick
    let step_fault[k] = 2
  end
  if t_kick < t_wlup
    let step_fault[k] = 3
  end
  if bl_kick > 0.01*vddc
    let step_fault[k] = 3
  end
  * the cell settled to one state after the wordline fell
  if abs(v(xcell.q)[last] - v(xcell.qb)[last]) < 0.8*vddc
    let step_fault[k] = 4
  end

  * the same write without the assist: KICK stays low, the footer on
  alter vkick pwl = [ 0 0 7n 0 ]
  tran 20p 7n
  let last = length(v(xcell.q)) - 1
  let step_plain[k] = v(xcell.q)[last] lt v(xcell.qb)[last]
  if vecmax(v(kick)) > level_low
    let step_fault[k] = 2
  end
  if abs(v(xcell.q)[last] - v(xcell.qb)[last]) < 0.8*vddc
    let step_fault[k] = 4
  end
  alter vkick pwl = [ 0 0 3n 0 3.1n $&vddc 6.1n $&vddc 6.2n 0 ]
  setplot const
  destroy all

  let show_offset  = 1000*step_offset[k]
  let show_flip    = step_flip[k]
  let show_written = step_written[k]
  let show_early   = step_early[k]
  let show_blkick  = step_blkick[k]
  let show_plain   = step_plain[k]
  let show_blbkick = step_blbkick[k]
  let show_blwl    = step_blwl[k]
  echo "step $&k: offset $&show_offset mV, flip $&show_flip mV, written $&show_written, before kick $&show_early, written without the assist $&show_plain"
  echo "step $&k: at the kick BL $&show_blkick mV and BLB $&show_blbkick mV; BL $&show_blwl mV as WL falls"
  if step_fault[k] = 1
    echo "Error: reach: step $&k: no flip in the ramp"
    let void = 1
    break
  end
  if step_fault[k] = 2
    echo "Error: reach: step $&k: no KICK or no wordline pulse around it in the assisted write, or KICK in the plain one"
    let void = 1
    break
  end
  if step_fault[k] = 3
    echo "Error: reach: step $&k: KICK rose before WL was at 90% or before BL was within 1% of VDD of VSS"
    let void = 1
    break
  end
  if step_fault[k] = 4
    echo "Error: reach: step $&k: the cell had not settled at the end of the write"
    let void = 1
    break
  end
  if k = 0
    if step_written[0] = 0
      echo "Error: reach: the top of the sweep (flip $&show_flip mV) is not written"
      let void = 1
      break
    end
  end
  if k = 1
    if step_written[1] = 1
      echo "Error: reach: the bottom of the sweep (flip $&show_flip mV) is written"
      let void = 1
      break
    end
  end
  if k > 1
    if step_written[k] = 1
      let written_end = k
    else
      let unwritten_end = k
    end
  end
  if step_flip[written_end] le step_flip[unwritten_end]
    echo "Error: reach: step $&k: the flip voltage does not fall as the offset rises"
    let void = 1
    break
  end
  let k = k + 1
  if step_flip[written_end] - step_flip[unwritten_end] le resolution_mv
    let done = 1
    break
  end
end

* ---- figures -------------------------------------------------------------------------------------------------
if void = 0
  if done = 0
    echo "Error: reach: not within $&resolution_mv mV after $&steps_max steps"
  else
    let reach_mv            = step_flip[written_end]
    let unwritten_mv        = step_flip[unwritten_end]
    let reach_offset_mv     = 1000*step_offset[written_end]
    let unwritten_offset_mv = 1000*step_offset[unwritten_end]
    let reach_before_kick   = step_early[written_end]
    let reach_plain         = step_plain[written_end]
    let unwritten_plain     = step_plain[unwritten_end]
    let top_flip_mv         = step_flip[0]
    let bottom_flip_mv      = step_flip[1]
    let steps               = k
    print reach_mv
    print unwritten_mv
    print reach_offset_mv
    print unwritten_offset_mv
    print reach_before_kick
    print reach_plain
    print unwritten_plain
    print top_flip_mv
    print bottom_flip_mv
    print steps
  end
end
.endc
.end

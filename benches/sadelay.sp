* ------------------------------------------------------------------------------------------------------------
* sadelay.sp: SAE to Q and energy a read of one sram_sa
* ------------------------------------------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/sram_sa.spice

* ================================================================ conditions
.param vdd=1.8
.param period = 20n
* SAE input edge within a cycle; the control block moves it so that the split at SAE is 300 mV
.param tsae   = 3n

* ================================================================ supplies
* the amplifier's own supply, measured; the bench's drivers and loads on vb
vsa vsa 0 {vdd}
vb  vb  0 {vdd}

* ================================================================ bitlines
* Precharge PMOS on each line, off from 0.5 ns to 11 ns of each cycle
vpre preb 0 pulse(0 {vdd} 0.5n 100p 100p 10.4n {period})
xpbl  bl  preb vb vb sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpblb blb preb vb vb sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbl  bl  0 50f
cblb blb 0 50f

* A cell's read path on each line: pass gate and pull-down of sram_cell
* cycle 1 reads 0 (BL falls), cycle 2 reads 1 (BLB falls), cycle 3 reads 0
vwll wll 0 pwl(0 0  1n 0  1.1n {vdd}  10n {vdd}  10.1n 0
+              41n 0  41.1n {vdd}  50n {vdd}  50.1n 0)
vwlr wlr 0 pwl(0 0  21n 0  21.1n {vdd}  30n {vdd}  30.1n 0)
xgl  bl  wll ml 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xdl  ml  vb  0  0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
xgr  blb wlr mr 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xdr  mr  vb  0  0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97

* ================================================================ SAE
* Kit inverter, as strong as sram_timing's driver; 140 fF stands for the other 15 amplifiers and the wire
vsaei saei 0 pulse({vdd} 0 {tsae} 100p 100p {10n-tsae} {period})
xsae saei 0 0 vb vb sae sky130_fd_sc_hd__inv_8
csae sae 0 140f

* ================================================================ amplifier and Q load
xsa bl blb sae q vsa 0 sram_sa
xlq q 0 0 vb vb ql sky130_fd_sc_hd__inv_2
clq q 0 10f

.option klu
.save v(bl) v(blb) v(sae) v(saei) v(q) v(vb) i(vsa)

* ================================================================ runs
.control
* first pass: the split's time and the SAE driver's delay in cycle 2
tran 5p 33n
let half = 0.5 * v(vb)[0]
let level = v(vb)[0] - 0.3
meas tran t_sp  when v(blb)=$&level fall=1 td=20n
meas tran t_in  when v(saei)=$&half fall=1 td=20n
meas tran t_out when v(sae)=$&half rise=1 td=20n
let tnew = t_sp - 20n - 50p - (t_out - t_in)
alterparam tsae = $&tnew
reset

* second pass: three reads, SAE at the split
tran 5p 60n
let half = 0.5 * v(vb)[0]
meas tran sae1  when v(sae)=$&half rise=1 td=20n
meas tran q1    when v(q)=$&half   rise=1 td=20n
meas tran sae0  when v(sae)=$&half rise=1 td=40n
meas tran q0    when v(q)=$&half   fall=1 td=40n
meas tran bl_s  find v(bl)  at=$&sae1
meas tran blb_s find v(blb) at=$&sae1
meas tran chg1  integ i(vsa) from=20n to=40n
meas tran chg0  integ i(vsa) from=40n to=60n
let sae_to_q1_ns   = (q1 - sae1) * 1e9
let sae_to_q0_ns   = (q0 - sae0) * 1e9
let split_sae_mv   = (bl_s - blb_s) * 1000
let energy_read_pj = -(chg1 + chg0) / 2 * v(vb)[0] * 1e12
print sae_to_q1_ns sae_to_q0_ns split_sae_mv energy_read_pj
.endc
.end

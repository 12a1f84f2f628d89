* ------------------------------------------------------------------------------------------------------------
* saoffset.sp: input offset of one sram_sa, one mismatch sample
* ------------------------------------------------------------------------------------------------------------
* BL at VDD, BLB at VDD - dv; the offset is the dv at which Q turns (ten halvings of +-150 mV, 0.3 mV).
* A positive offset means BLB must lie that much below BL for a 1 to be read.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../netlist/sram_sa.spice
.param vdd=1.8
.param dv=0
vdd vdd 0 {vdd}
vb vb 0 {vdd}
* the bitlines as the column holds them while SAE fires
vbl bl 0 {vdd}
vblb blb 0 {vdd-dv}
* SAE from a PWL through a kit buffer on the bench supply: low (reset) until 1 ns, then high
vsae sae_in 0 pwl(0 0 1n 0 1.1n {vdd})
xbsae sae_in 0 0 vb vb sae sky130_fd_sc_hd__buf_2
xsa bl blb sae q vdd 0 sram_sa
* the Q pin's load: a kit inverter input and 5 fF
xlq q 0 0 vb vb ql sky130_fd_sc_hd__inv_2
clq q 0 5f
.option klu
.control
let lo = -0.15
let hi = 0.15
repeat 10
  let mid = (lo + hi) / 2
  alterparam dv = $&mid
  reset
  tran 10p 4n
  let last = length(v(q)) - 1
  if v(q)[last] > v(vdd)[last] / 2
    let hi = mid
  else
    let lo = mid
  end
end
let sa_offset_mv = (lo + hi) / 2 * 1000
print sa_offset_mv
rusage all
.endc
.end

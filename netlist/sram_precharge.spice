* ------------------------------------------------------------------------------------------------------------
* sram_precharge.spice: bitline precharge and equaliser
* ------------------------------------------------------------------------------------------------------------
* PRE_B low pulls BL and BLB to VDD and ties them together.
.subckt sram_precharge BL BLB PRE_B VDD

* precharge: from -250 mV to within 5% of VDD, equal within 10 mV, in 4 ns at ss and fs, 1.4 V (R3)
* hvt: on in standby, so they leak nothing, and a light load on PRE_B (48 gates)
xmpl  BL  PRE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.145  as=0.145  pd=2.29 ps=2.29
xmpr  BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.145  as=0.145  pd=2.29 ps=2.29

* equaliser: both bitlines end at one level
xmpeq BL  PRE_B BLB VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
.ends sram_precharge

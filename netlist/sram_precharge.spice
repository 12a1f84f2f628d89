* sram_precharge: PMOS precharge and equaliser of one bitline pair.
* PRE_B low precharges BL and BLB to VDD and equalises them.
* Sizing: the pair must go from -250 mV (after a boosted write) or 0 V to within 5% of VDD, equal
* within 10 mV, in <= 4 ns at ss and fs, 1.4 V, both temperature ends (architecture R3), on ~40 fF.
* PMOS are pfet_01v8_hvt: in standby PRE_B is low, so these are on and do not leak; hvt keeps the
* gate load of PRE_B (48 gates) no larger than needed.
.subckt sram_precharge BL BLB PRE_B VDD
xmpl BL  PRE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.145 as=0.145 pd=2.29 ps=2.29
xmpr BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.145 as=0.145 pd=2.29 ps=2.29
* equaliser: ties the pair together so that both end at the same level
xmpeq BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
.ends sram_precharge

* sram_sa: StrongARM latch sense amplifier with a NAND2 SR latch and an output inverter.
* SAE low: the latch is reset (both outputs high) and the SR latch holds Q.
* SAE high: the input pair (gates on BL, BLB) discharges X/Y; the cross-coupled pair regenerates;
* the side with the higher bitline pulls its output low. BL > BLB (cell Q = 1) gives Q = 1.
* Offset: the input pair was sized for about 11 mV (sigma Vt ~5 mV um / sqrt(W L) a device, W 1.5, L 0.3);
* measured, the sigma is 29 to 44 mV (benches/saoffset.sp, 30 samples a corner, 1.4 V): with the inputs near
* VDD the latch pair's mismatch dominates. The split at SAE is >= 1.1 V (nbl), over 6 sigma (T3).
* The input gates take -250 mV (a boosted write) without harm: the pair is simply off then.
.subckt sram_sa BL BLB SAE Q VDD VSS
* tail: as wide as the pair, so the pair sets the discharge; off in standby; part of SAE's load (16 columns)
xmtail T SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* input pair: long channel for matching (offset), width for speed at ss 1.4 V
xmin1 X BL  T VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmin2 Y BLB T VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
* cross-coupled NMOS: OUTL over X, OUTR over Y
xmnl OUTL OUTR X VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnr OUTR OUTL Y VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled PMOS: restore the high side to VDD; hvt for standby leakage
xmpl OUTL OUTR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr OUTR OUTL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset PMOS: outputs and X/Y to VDD while SAE is low, so no memory of the last decision is left;
* minimum width: the low phase gives them nanoseconds, and SAE drives 16 columns of them
xmrl OUTL SAE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrr OUTR SAE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrx X SAE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmry Y SAE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NAND2 SR latch: OUTL low (BL higher) sets S = 1; OUTR low resets it. Both high (reset) holds.
* S = NAND(OUTL, R), R = NAND(OUTR, S); minimum devices, the latch drives only its partner and the inverter.
xmps1 S OUTL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmps2 S R    VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns1 S OUTL NS  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmns2 NS R   VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmpr1 R OUTR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpr2 R S    VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr1 R OUTR NR  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmnr2 NR S   VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* output inverter: Q = not R (R is low after a 1 was read); drives the pin: an inv_2 input and 5 fF
* plus the output wire, so about 10 fF; hvt PMOS twice the NMOS width for a balanced edge
xmqn Q R VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmqp Q R VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends sram_sa

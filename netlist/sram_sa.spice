* sram_sa: StrongARM latch sense amplifier with a NAND2 SR latch and an output inverter.
* SAE low: the latch is reset (both outputs high) and the SR latch holds Q.
* SAE high: the input pair (gates on BL, BLB) discharges X/Y; the cross-coupled pair regenerates;
* the side with the higher bitline pulls its output low. BL > BLB (cell Q = 1) gives Q = 1.
* Offset: with the inputs near VDD the latch pair's mismatch dominates; see the input pair and the latch NMOS
* below for the sizes against the measured sigma (benches/saoffset.sp, 30 samples a corner, 1.4 V).
* The input gates take -250 mV (a boosted write) without harm: the pair is simply off then.
.subckt sram_sa BL BLB SAE Q VDD VSS
* tail: half the pair's width, so the pair integrates the split for a while before the latch decides
* (offset: with a 3 um tail the sigma rose from 24.8 to 41.3 mV at sf, 1.4 V); off in standby; part of
* SAE's load (16 columns)
xmtail T SAE VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* input pair: long channel for matching (offset), width for speed at ss 1.4 V. 3 um (design review C1): at
* sf, 1.4 V the offset sigma (saoffset, 30 samples) was 43.5 mV with 1.5 um and 1.0 um latch NMOS; 32.7 mV
* with this pair alone, 33.3 mV with 2 um latch NMOS alone, 24.8 mV with both. Longer (0.3 um) latch devices
* or wider latch PMOS made it worse (46 to 54 mV): the regeneration slows and the pair's early imbalance
* counts less against the latch's own.
xmin1 X BL  T VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmin2 Y BLB T VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled NMOS: OUTL over X, OUTR over Y; 2 um (see above)
xmnl OUTL OUTR X VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnr OUTR OUTL Y VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
* S = NAND(OUTL, R), R = NAND(OUTR, S); 1 um NMOS: R drives the output inverter's 4.5 um of gates, and SAE
* to Q sets read access (minimum devices took ~0.3 ns of it at ss, 1.4 V, -20 C). The PMOS that a falling
* OUTL or OUTR turns on (the read's edge) is a pfet_01v8 at L 0.18 um: 1.3 times the drive of an hvt PMOS
* at ss, 1.4 V, -20 C for 1.4 nA of leakage per um at ff, 85 C, 1.98 V (one of the two is off across VDD in
* standby); at L 0.15 um it would leak 57 nA per um. The latch's own PMOS stay hvt.
xmps1 S OUTL VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps2 S R    VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmns1 S OUTL NS  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns2 NS R   VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr1 R OUTR VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr2 R S    VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnr1 R OUTR NR  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnr2 NR S   VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output inverter: Q = not R (R is low after a 1 was read); drives the pin: an inv_2 input and 5 fF
* plus the output wire, so about 10 fF; hvt PMOS twice the NMOS width for a balanced edge
xmqn Q R VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmqp Q R VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends sram_sa

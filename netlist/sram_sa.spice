* ------------------------------------------------------------------------------------------------------------
* sram_sa.spice: StrongARM sense amplifier with a NAND2 SR latch
* ------------------------------------------------------------------------------------------------------------
* BL > BLB (cell Q = 1) gives Q = 1; SAE low resets the StrongARM and the SR latch holds Q.
* Pairs split in halves, drawn A B B A with a dummy at each row end (the row order below).
* Inputs at -250 mV in a boosted write: the pair is off, no harm.
.subckt sram_sa BL BLB SAE Q VDD VSS

* ================================================================ StrongARM
* tail halves 0.75 um: the pair integrates the split before the latch decides (offset)
xmtaila T    SAE  VSS VSS sky130_fd_pr__nfet_01v8     w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmtailb T    SAE  VSS VSS sky130_fd_pr__nfet_01v8     w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* input pair: dummy, 1a, 2a, 2b, 1b, dummy; long channel for matching
xmdin1  VSS  VSS  VSS VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58
xmin1a  X    BL   T   VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58
xmin2a  Y    BLB  T   VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58
xmin2b  Y    BLB  T   VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58
xmin1b  X    BL   T   VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58
xmdin2  VSS  VSS  VSS VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.3  ad=0.435  as=0.435  pd=3.58 ps=3.58

* cross-coupled NMOS: dummy, la, ra, rb, lb, dummy; the larger offset source, 1.5 um halves for sigma < 40 mV
xmdnl1  VSS  VSS  VSS VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmnla   OUTL OUTR X   VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmnra   OUTR OUTL Y   VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmnrb   OUTR OUTL Y   VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmnlb   OUTL OUTR X   VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmdnl2  VSS  VSS  VSS VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58

* cross-coupled PMOS: restore the high side; hvt for leakage; 0.65 um, less charge a reset
xmpl    OUTL OUTR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmpr    OUTR OUTL VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* reset PMOS: minimum, SAE drives 16 columns of them; the offset needs X and Y reset too (mrx, mry)
xmrl    OUTL SAE  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrr    OUTR SAE  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmrx    X    SAE  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmry    Y    SAE  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ================================================================ SR latch
* Q = NAND(OUTL, R), R = NAND(OUTR, Q): Q is the latch node, one stage after OUTL falls
* mps1, mpr1: pfet_01v8 at L 0.18, 1.3 times hvt drive at ss, cold, for 1.4 nA/um at ff, 85 C
* mns1 = mnr1 and mps1 = mpr1: equal loads on OUTL and OUTR
xmps1 Q  OUTL VDD VDD sky130_fd_pr__pfet_01v8     w=1.0  l=0.18 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmps2 Q  R    VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmns1 Q  OUTL NS  VSS sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmns2 NS R    VSS VSS sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmpr1 R  OUTR VDD VDD sky130_fd_pr__pfet_01v8     w=1.0  l=0.18 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmpr2 R  Q    VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnr1 R  OUTR NR  VSS sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* mnr2 minimum: R's fall after a read of 1 is off the critical path; light load on Q
xmnr2 NR Q    VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sram_sa

* ------------------------------------------------------------------------------------------------------------
* sram_timing.spice: access timing of sram16x16 from the clock
* ------------------------------------------------------------------------------------------------------------

* ---- gates -------------------------------------------------------------------------------------------------
.subckt tim_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8     w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_inv
.subckt tim_nand2 A B Y VDD VSS wn=0.84 wp=0.84
xmna Y  A N1  VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B VSS VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn}          ps={2*(wn+0.29)}
xmpa Y  A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y  B VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_nand2
.subckt tim_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
xmna Y  A N1  VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B N2  VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn}          ps={wn}
xmnc N2 C VSS VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn}          ps={2*(wn+0.29)}
xmpa Y  A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y  B VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc Y  C VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_nand3
.subckt tim_nor3 A B C Y VDD VSS wn=0.42 wp=2.52
xmna Y  A VSS VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb Y  B VSS VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc Y  C VSS VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa Y  A P1  VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*(wp+0.29)} ps={wp}
xmpb P1 B P2  VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.15} as={wp*0.15} pd={wp}          ps={wp}
xmpc P2 C VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={wp}          ps={2*(wp+0.29)}
.ends tim_nor3
* regular-threshold PMOS: only where the output is high in standby (PMOS on, no leakage)
.subckt tim_inv_s A Y VDD VSS wn=0.42 wp=0.84
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_inv_s
.subckt tim_nand2_s A B Y VDD VSS wn=0.84 wp=0.84
xmna Y  A N1  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn}          ps={2*(wn+0.29)}
xmpa Y  A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y  B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_nand2_s
.subckt tim_nand3_s A B C Y VDD VSS wn=1.26 wp=0.84
xmna Y  A N1  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B N2  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn}          ps={wn}
xmnc N2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn}          ps={2*(wn+0.29)}
xmpa Y  A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y  B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc Y  C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_nand3_s
.subckt tim_nor3_s A B C Y VDD VSS wn=0.42 wp=2.52
xmna Y  A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb Y  B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc Y  C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa Y  A P1  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*(wp+0.29)} ps={wp}
xmpb P1 B P2  VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.15} pd={wp}          ps={wp}
xmpc P2 C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={wp}          ps={2*(wp+0.29)}
.ends tim_nor3_s
* delay stage: two long-channel inverters
.subckt tim_dly A Y VDD VSS l=0.5
xa A M VDD VSS tim_inv wn=0.42 wp=0.84 l={l}
xb M Y VDD VSS tim_inv wn=0.42 wp=0.84 l={l}
.ends tim_dly


* ================================================================ timing block
.subckt sram_timing CLK RD WR OPEN WLEN PRE_B WDE KICK SAE VDD VSS

* ---- request buffers ---------------------------------------------------------------------------------------
* buffer the latches' outputs: the WLEN stack's Miller charge would dip them
xrdb1 RD  RDN VDD VSS tim_inv
xrdb2 RDN RDI VDD VSS tim_inv wn=1.0 wp=2.0
xwrb1 WR  WRN VDD VSS tim_inv
xwrb2 WRN WRI VDD VSS tim_inv wn=1.0 wp=2.0

* ---- clock buffer ------------------------------------------------------------------------------------------
* CKN feeds PRE_B's early tap and WDE besides CK's driver
xck1  CLK   CKN   VDD VSS tim_inv wn=3.0 wp=6.0
xck2  CKN   CK    VDD VSS tim_inv wn=2.5 wp=5.0

* ---- PRE_B = CK | RWLD | WDED ------------------------------------------------------------------------------
* early tap: one gate from CKN, 30 um PMOS into 48 precharge gates (~90 fF), so PRE_B is high before WLEN (T2)
xmpp1 PRE_B CKN   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=30.0 l=0.15 ad=8.7  as=8.7  pd=60.58 ps=60.58
xmpp2 PRE_B RWLDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xmpp3 PRE_B WDEDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
* stack 8 um: precharge on within T5's 5 ns at ss, cold
xmpn1 PRE_B CKN   PN1 VSS sky130_fd_pr__nfet_01v8     w=8.0  l=0.15 ad=2.32 as=1.2  pd=16.58 ps=8.0
xmpn2 PN1   RWLDB PN2 VSS sky130_fd_pr__nfet_01v8     w=8.0  l=0.15 ad=1.2  as=1.2  pd=8.0   ps=8.0
xmpn3 PN2   WDEDB VSS VSS sky130_fd_pr__nfet_01v8     w=8.0  l=0.15 ad=1.2  as=2.32 pd=8.0   ps=16.58

* ---- OPEN = !CK & !PRE_B & !SAE: the input latches open once the access has ended (T8) ---------------------
* PRE_B low implies every wordline, WDE and KICK low; CKN keeps OPEN low through an ME-low cycle (E5)
* ENDED rises three stages after PRE_B and SAE fall (T8's margin); OPEN falls one gate after CKN (hold)
xop1  PRE_B SAE VSS ENDN VDD VSS tim_nor3 wn=0.42 wp=0.6
xop2  ENDN   ENDB  VDD VSS tim_inv
xop3  ENDB   ENDED VDD VSS tim_inv
xop4  CKN ENDED OPENB VDD VSS tim_nand2 wn=1.0 wp=3.0
xop5  OPENB  OPEN  VDD VSS tim_inv wn=0.84 wp=1.68

* ---- WLEN = CK & PBD & (WDED | RD & !TRIP) -----------------------------------------------------------------
* PBD: PRE_B past a high-threshold inverter, so a wordline rises only once the precharge is off (T2, E1)
xpb1  PRE_B PBN   VDD VSS tim_inv wn=0.42 wp=2.0
* poly RC: PRE_B's 90% before WLEN by 150 ps at ff too, where PRE_B rises fastest
xpbr  PBN PBNR VSS sky130_fd_pr__res_high_po w=0.35 l=20
xpb2  PBNR  PBD   VDD VSS tim_inv wn=1.0  wp=2.0
* rises from PBD, falls from CK (T5); a read's wordline closes at the replica bitline's trip (E3)
* TRIPN next to the output: a read's close discharges no inner node
xmwn4 WLENB TRIPN WN2 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=0.9  pd=12.58 ps=6.0
xmwn3 WN2   RDI   WN1 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=0.9  as=0.9  pd=6.0   ps=6.0
xmwn2 WLENB WDED  WN1 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=0.9  pd=12.58 ps=6.0
xmwn1 WN1   CK    WN0 VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=0.9  as=0.9  pd=6.0   ps=6.0
xmwn0 WN0   PBD   VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=0.9  as=1.74 pd=6.0   ps=12.58
* output high in standby: pfet_01v8, no leakage
xmwp0 WLENB PBD   VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xmwp1 WLENB CK    VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmwp2 WLENB WDED  WP1 VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=0.6  pd=8.58  ps=4.0
xmwp3 WP1   RDI   VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=0.6  as=1.16 pd=4.0   ps=8.58
xmwp4 WP1   TRIPN VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=0.6  as=1.16 pd=4.0   ps=8.58
* four predecoder NAND3s, the replica and ~60 um of wire
xwl2  WLENB WLEN VDD VSS tim_inv wn=4.0 wp=10.0
* pull WLEN down straight from CKN and from TRIP: the wordlines' fall starts two gates earlier (T5's 1.1 ns at
* ss, cold; a read's bitline swing)
xmwlk WLEN  CKN   VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmwlt WLEN  TRIP  VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

* ---- replica of the decoder path: RWL follows the real wordlines -------------------------------------------
xr1   WLEN VDD VDD RNL VDD VSS tim_nand3_s wp=3.0
xr2   RNL  RPL       VDD VSS tim_inv wn=3.0 wp=6.0
* RPL load: three more row NAND2 inputs and 50 um of wire
xrl1  RPL VSS RD1    VDD VSS tim_nand2_s wn=1.5 wp=2.5
xrl2  RPL VSS RD2    VDD VSS tim_nand2_s wn=1.5 wp=2.5
xrl3  RPL VSS RD3    VDD VSS tim_nand2_s wn=1.5 wp=2.5
crpl   RPL VSS 7.5f
xr3   RPL VDD RNB    VDD VSS tim_nand2_s wn=1.5 wp=2.5
xr4   RNB RWL        VDD VSS tim_inv wn=5.0 wp=8.0
* dummy wordline: 32 pass-gate gates in all (4 of them the replica cells' below) and 80 um of wire
xmrg4  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg5  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg6  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg7  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg8  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg9  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg10 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg11 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg12 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg13 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg14 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg15 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg16 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg17 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg18 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg19 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg20 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg21 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg22 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg23 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg24 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg25 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg26 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg27 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg28 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg29 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg30 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg31 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
crwl   RWL VSS 12f

* ---- replica bitline: SAE tracks the cells' discharge (D2) -------------------------------------------------
* 4 cells in parallel discharge a bitline of a real one's load, so RBL trips at ~1/4 of its swing
* pull-downs gated by RD: no discharge in writes
xmrbp    RBL  PRE_B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.145  as=0.145  pd=2.29 ps=2.29
xmrpg0   RBL  RWL   RQ0 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrpd0   RQ0  RDI   VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
xmrpg1   RBL  RWL   RQ1 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrpd1   RQ1  RDI   VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
xmrpg2   RBL  RWL   RQ2 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrpd2   RQ2  RDI   VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
xmrpg3   RBL  RWL   RQ3 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrpd3   RQ3  RDI   VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
* unselected cells' pass-gate drains
xmroff0  RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmroff1  RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmroff2  RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmroff3  RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmroff4  RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmroff5  RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmroff6  RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmroff7  RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmroff8  RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmroff9  RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmroff10 RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmroff11 RBL  VSS   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
* bitline wire and sense-amplifier input: stands in for the column's ~25 fF beside its cells
xcrbl    RBL VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* trip detector: high switching point, trips early in the swing
* pfet_01v8 at L 0.18: TRIP is low in standby, 2 nA here
xmtdp    TRIP RBL   VDD VDD sky130_fd_pr__pfet_01v8     w=1.5  l=0.18 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmtdn    TRIP RBL   VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtd0  TRIP  TRIPN VDD VSS tim_inv_s wn=1.0 wp=1.0
xtd2  TRIP  TRIPB VDD VSS tim_inv_s wn=0.84 wp=0.84
xtd3  TRIPB TRIPD VDD VSS tim_inv wn=0.84 wp=1.68

* ---- SAE = RD & CK & TRIP: holds until CK falls (RBL stays low until the precharge) ------------------------
xsa1  RDI CK TRIPD SAEB VDD VSS tim_nand3_s wn=2.5 wp=1.5
* 16 sense amplifiers and 128 um of wire (~150 fF)
* pfet_01v8 at L 0.18: 70% of L 0.15's drive for 1/40 of its leakage
xmsdn SAE SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=3.0  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xmsdp SAE SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=20.0 l=0.18 ad=5.8  as=5.8  pd=40.58 ps=40.58

* ---- RWLD: the replica wordline past 90% on the rise, below 10% on the fall --------------------------------
xrd0  RWL  RWLN  VDD VSS tim_inv_s
xrd1  RWLN RWLB  VDD VSS tim_inv
xrd2  RWLB RWLD  VDD VSS tim_dly l=0.25
xrd3  RWLD RWLDB VDD VSS tim_inv

* ---- KICK = WR & RWLD, delayed until the driven bitline is discharged (T4) ---------------------------------
* long-channel stack: slow KD fall sets the wait; nfet falls spread least over corners
xmkdp1 KD  WRI  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmkdp2 KD  RWLD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xmkdn1 KD  RWLD KN1 VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkdn2 KN1 WRI  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.62 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* high switching point turns KD's slow fall into a sharp edge
xkd2  KD    KDB   VDD VSS tim_inv wn=1.0 wp=2.0
xkd3  KDB   KICKN VDD VSS tim_inv wn=2.0 wp=4.0
* 16 footer-gate inverters and 128 um of wire (~190 fF)
* NMOS 6 um: the release starts the low phase's chain (T5)
xkd4  KICKN KICK  VDD VSS tim_inv wn=6.0 wp=6.0

* ---- FOOT: high once the write drivers' footers conduct again (T4: WDE falls after) ------------------------
* replica of the column's footer-gate stage with its loads: footer 4 um, K4's gates, the drawn FG wire
xmr3p RFG KICK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xmr3n RFG KICK VSS VSS sky130_fd_pr__nfet_01v8     w=3.0 l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xmrl1 VSS RFG  VSS VSS sky130_fd_pr__nfet_01v8     w=4.0 l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58
xmrl2 VSS RFG  VSS VSS sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrl3 VDD RFG  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
crfg  RFG VSS 8.0f
* high-threshold detector, then a poly RC: WDE falls >= 150 ps after the footer conducts at ff too
xrf2  RFG   RFGB VDD VSS tim_inv wn=0.42 wp=2.0
xrfr  RFGB RFGD VSS sky130_fd_pr__res_high_po w=0.35 l=10
xmrfc VSS RFGD VSS VSS sky130_fd_pr__nfet_01v8     w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf3  RFGD  FOOT VDD VSS tim_inv

* ---- WDE = WR & (CK & PBD | !FOOT) -------------------------------------------------------------------------
xw1   CK   PBD  WX   VDD VSS tim_nand2_s
xw2   WX   FOOT WY   VDD VSS tim_nand2
xw3   WRI   WY   WDEB VDD VSS tim_nand2_s
xw4   WDEB WDE       VDD VSS tim_inv wn=1.68 wp=6.0

* ---- WDED: WDE delayed, so WDE is below 10% before PRE_B falls (T2) ----------------------------------------
xpd1  WDE   WDEN  VDD VSS tim_inv
xpdr  WDEN WDENR VSS sky130_fd_pr__res_high_po w=0.35 l=10
xmpdc VSS WDENR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2  WDENR WDED  VDD VSS tim_inv
xpd3  WDED  WDEDB VDD VSS tim_inv
.ends sram_timing

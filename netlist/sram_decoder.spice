* ------------------------------------------------------------------------------------------------------------
* sram_decoder.spice: predecoders and row drivers of sram16x16
* ------------------------------------------------------------------------------------------------------------
* Row r = 4*j + k takes PL(k) and PH(j); the replica in sram_timing copies one row's path.

* ================================================================ gates
* junction areas from W and a 0.29 um diffusion; series stacks share their inner diffusion
.subckt dec_inv A Y VDD VSS wn=0.42 wp=0.84
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dec_inv
.subckt dec_nand2 A B Y VDD VSS wn=0.84 wp=0.84
xmna Y  A N1  VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B VSS VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn}          ps={2*(wn+0.29)}
xmpa Y  A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y  B VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dec_nand2
.subckt dec_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
xmna Y  A N1  VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B N2  VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn}          ps={wn}
xmnc N2 C VSS VSS sky130_fd_pr__nfet_01v8     w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn}          ps={2*(wn+0.29)}
xmpa Y  A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y  B VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc Y  C VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dec_nand3

* pfet_01v8 copies for the wordline's edges: only where the output is high in standby (PMOS on, no leakage)
.subckt dec_nand2_s A B Y VDD VSS wn=0.84 wp=0.84
xmna Y  A N1  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn}          ps={2*(wn+0.29)}
xmpa Y  A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y  B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dec_nand2_s
.subckt dec_nand3_s A B C Y VDD VSS wn=1.26 wp=0.84
xmna Y  A N1  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B N2  VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn}          ps={wn}
xmnc N2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn}          ps={2*(wn+0.29)}
xmpa Y  A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y  B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc Y  C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends dec_nand3_s

* ================================================================ decoder
.subckt sram_decoder A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* address complements: each true and complement line drives two predecoder gates
xia0 A0 A0B VDD VSS dec_inv wn=0.42 wp=0.84
xia1 A1 A1B VDD VSS dec_inv wn=0.42 wp=0.84
xia2 A2 A2B VDD VSS dec_inv wn=0.42 wp=0.84
xia3 A3 A3B VDD VSS dec_inv wn=0.42 wp=0.84
* low predecoder: WLEN, the last input, on the NMOS next to the output; pfet_01v8 for a fast wordline fall
xnl0 WLEN A1B A0B NL0 VDD VSS dec_nand3_s wp=3.0
xnl1 WLEN A1B A0  NL1 VDD VSS dec_nand3_s wp=3.0
xnl2 WLEN A1  A0B NL2 VDD VSS dec_nand3_s wp=3.0
xnl3 WLEN A1  A0  NL3 VDD VSS dec_nand3_s wp=3.0
* PL drivers: 4 row NAND2 inputs (7 fF) and 50 um of wire (8 fF) a line
* hvt PMOS 6 um: the wordline's rise at ss, 1.4 V, -20 C (read access); hvt, off in standby
* NMOS 3 um: the PL fall starts the wordlines' fall (T5: every WL below 10% 1.1 ns after CLK falls)
xil0 NL0 PL0 VDD VSS dec_inv wn=3.0 wp=6.0
xil1 NL1 PL1 VDD VSS dec_inv wn=3.0 wp=6.0
xil2 NL2 PL2 VDD VSS dec_inv wn=3.0 wp=6.0
xil3 NL3 PL3 VDD VSS dec_inv wn=3.0 wp=6.0
* high predecoder: static, settles during T1 before WLEN rises
xnh0 A3B A2B NH0 VDD VSS dec_nand2
xnh1 A3B A2  NH1 VDD VSS dec_nand2
xnh2 A3  A2B NH2 VDD VSS dec_nand2
xnh3 A3  A2  NH3 VDD VSS dec_nand2
xih0 NH0 PH0 VDD VSS dec_inv wn=1.0 wp=2.0
xih1 NH1 PH1 VDD VSS dec_inv wn=1.0 wp=2.0
xih2 NH2 PH2 VDD VSS dec_inv wn=1.0 wp=2.0
xih3 NH3 PH3 VDD VSS dec_inv wn=1.0 wp=2.0
* predecoded line wires: 16 rows at a 3.2 um pitch, 50 um each at 0.15 fF/um
cpl0 PL0 VSS 7.5f
cpl1 PL1 VSS 7.5f
cpl2 PL2 VSS 7.5f
cpl3 PL3 VSS 7.5f
cph0 PH0 VSS 7.5f
cph1 PH1 VSS 7.5f
cph2 PH2 VSS 7.5f
cph3 PH3 VSS 7.5f
* rows: NAND2 with PL, the later input, on the output-side NMOS, and the wordline driver
* NAND2 pull-ups 2.5 um (pfet_01v8, on in standby): NB's rise starts the wordline's fall (T5)
* driver: 45 fF of wordline (32 pass gates, 128 um of wire) in 0.4 ns 10-90% at ss, 1.4 V, -20 C
* driver PMOS 8 um, hvt: off in standby
* driver NMOS 5 um: the last of an eight-gate chain to T5's 1.1 ns; holds unselected lines low under a
* negative bitline
xnr0  PL0 PH0 NB0  VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr0  NB0  WL0  VDD VSS dec_inv wn=5.0 wp=8.0
xnr1  PL1 PH0 NB1  VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr1  NB1  WL1  VDD VSS dec_inv wn=5.0 wp=8.0
xnr2  PL2 PH0 NB2  VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr2  NB2  WL2  VDD VSS dec_inv wn=5.0 wp=8.0
xnr3  PL3 PH0 NB3  VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr3  NB3  WL3  VDD VSS dec_inv wn=5.0 wp=8.0
xnr4  PL0 PH1 NB4  VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr4  NB4  WL4  VDD VSS dec_inv wn=5.0 wp=8.0
xnr5  PL1 PH1 NB5  VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr5  NB5  WL5  VDD VSS dec_inv wn=5.0 wp=8.0
xnr6  PL2 PH1 NB6  VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr6  NB6  WL6  VDD VSS dec_inv wn=5.0 wp=8.0
xnr7  PL3 PH1 NB7  VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr7  NB7  WL7  VDD VSS dec_inv wn=5.0 wp=8.0
xnr8  PL0 PH2 NB8  VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr8  NB8  WL8  VDD VSS dec_inv wn=5.0 wp=8.0
xnr9  PL1 PH2 NB9  VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr9  NB9  WL9  VDD VSS dec_inv wn=5.0 wp=8.0
xnr10 PL2 PH2 NB10 VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr10 NB10 WL10 VDD VSS dec_inv wn=5.0 wp=8.0
xnr11 PL3 PH2 NB11 VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr11 NB11 WL11 VDD VSS dec_inv wn=5.0 wp=8.0
xnr12 PL0 PH3 NB12 VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr12 NB12 WL12 VDD VSS dec_inv wn=5.0 wp=8.0
xnr13 PL1 PH3 NB13 VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr13 NB13 WL13 VDD VSS dec_inv wn=5.0 wp=8.0
xnr14 PL2 PH3 NB14 VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr14 NB14 WL14 VDD VSS dec_inv wn=5.0 wp=8.0
xnr15 PL3 PH3 NB15 VDD VSS dec_nand2_s wn=1.5 wp=2.5
xdr15 NB15 WL15 VDD VSS dec_inv wn=5.0 wp=8.0
.ends sram_decoder

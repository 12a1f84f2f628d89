* sram_timing: the access timing of sram16x16, all from CLK.
*   CK    buffered CLK (undelayed): every falling edge of the low phase starts here (T5).
*   CKD   CK through a delay chain, later than the registers' outputs (T1); rising edges of WLEN and WDE
*         use it, so nothing that combines the clock with RD or WR rises before they settle (T6).
*   WLEN  = CK & CKD & (WDED | RD & !SAE): opens the decoder's low predecoder; a write's opens after WDE,
*         a read's closes after SAE.
*   RWL   replica wordline: the decoder path (NAND3, inverter, NAND2, driver) copied with its loads and a
*         dummy wordline carrying 32 pass-gate gates and 80 um of wire; it follows the real wordlines.
*   RWLD  RWL delayed: later than the real wordline's 90% on the rise and its 10% on the fall.
*   KICK  = WR & RWLD: kicks the write drivers' boost once the selected wordline is up (T4, R1, R2),
*         and releases it once the wordline is down.
*   WDE   = WR & ((CK & CKD) | !FOOT): rises before WLEN; falls only after KICK has fallen, so the boost is
*         released and the footers conduct before the pull-down gates fall (design review 2, case 2).
*   PRE_B = CK | RWLD | WDED: off (high) from CK rising; on again only after every wordline is down and
*         WDE is low (T2).
*   SAE   = RD & CK & (RWLB | SAE), RWLB = RWL through two inverters: the wait for the bitline split
*         tracks the wordline (T3); once set it holds until CK falls.
* The wires of these nets to the columns are loads of sram16x16.

.subckt tim_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_inv
.subckt tim_nand2 A B Y VDD VSS wn=0.84 wp=0.84
xmna Y A N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn} ps={2*(wn+0.29)}
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_nand2
.subckt tim_nand3 A B C Y VDD VSS wn=1.26 wp=0.84
xmna Y A N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B N2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn} ps={wn}
xmnc N2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn} ps={2*(wn+0.29)}
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_nand3
.subckt tim_nor3 A B C Y VDD VSS wn=0.42 wp=2.52
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa Y A P1 VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*(wp+0.29)} ps={wp}
xmpb P1 B P2 VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.15} as={wp*0.15} pd={wp} ps={wp}
xmpc P2 C VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={wp} ps={2*(wp+0.29)}
.ends tim_nor3
* The same gates with regular-threshold PMOS (pfet_01v8) where an edge sets read access or the wordline's
* fall (design review R8 lists each pfet_01v8 of the periphery). Used only where the gate's output is high in
* standby (CLK low): there the PMOS are on and leak nothing. Where the output is low, wide hvt PMOS serve
* instead: pfet_01v8 there (WLEN, RPL, SAE, WDE drivers, 17 um) leaked 0.74 uA at ff, 85 C, 1.98 V.
.subckt tim_inv_s A Y VDD VSS wn=0.42 wp=0.84
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_inv_s
.subckt tim_nand2_s A B Y VDD VSS wn=0.84 wp=0.84
xmna Y A N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn} ps={2*(wn+0.29)}
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_nand2_s
.subckt tim_nand3_s A B C Y VDD VSS wn=1.26 wp=0.84
xmna Y A N1 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*(wn+0.29)} ps={wn}
xmnb N1 B N2 VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn} ps={wn}
xmnc N2 C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn} ps={2*(wn+0.29)}
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xmpc Y C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends tim_nand3_s
.subckt tim_nor3_s A B C Y VDD VSS wn=0.42 wp=2.52
xmna Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnb Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmnc Y C VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmpa Y A P1 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.15} pd={2*(wp+0.29)} ps={wp}
xmpb P1 B P2 VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.15} pd={wp} ps={wp}
xmpc P2 C VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.15} as={wp*0.29} pd={wp} ps={2*(wp+0.29)}
.ends tim_nor3_s
* delay stage: two long-channel inverters (L 0.5 um: ~4x the delay of minimum ones for the same area);
* they track the logic's gates over corners, supply and temperature
.subckt tim_dly A Y VDD VSS l=0.5
xa A M VDD VSS tim_inv wn=0.42 wp=0.84 l={l}
xb M Y VDD VSS tim_inv wn=0.42 wp=0.84 l={l}
.ends tim_dly

.subckt sram_timing CLK RD WR WLEN PRE_B WDE KICK SAE VDD VSS
* clock buffer: a small first stage keeps the pin's load low
xck1 CLK CKN VDD VSS tim_inv wn=0.84 wp=1.68
xck2 CKN CK VDD VSS tim_inv wn=1.68 wp=3.36
* delayed clock for rising edges (T1): past the registers' clock-to-output (1.24 ns at ss, 1.4 V, -20 C;
* 0.44 ns at tt) and the predecoders' settling, with >= 150 ps to spare (nbl prints t1_slack_ns)
xdc1 CK  CD1 VDD VSS tim_dly l=0.5
xdc2 CD1 CKD VDD VSS tim_dly l=0.45
* access request: REQ = WDED | (RD & !SAE). A write's wordline opens only after WDE (delayed), so the
* driven bitline is on its way down before the cell can pull the undriven one (a floating bitline: the
* precharge is off) towards its old data; it stays open to CLK falling. A read's wordline closes once SAE
* has fired, so the bitline swings only as far as the sense amplifier needs (read energy).
xq1 RD SAEB RQB VDD VSS tim_nand2
xq2 WDED WDEDB VDD VSS tim_inv
xq3 WDEDB RQB REQ VDD VSS tim_nand2
* WLEN = CK & CKD & REQ; drives four predecoder NAND3s, the replica, and ~60 um of wire
xwl1 REQ CK CKD WLENB VDD VSS tim_nand3_s wp=2.0
xwl2 WLENB WLEN VDD VSS tim_inv wn=2.5 wp=5.0
* replica of the decoder path: same gates, sizes and PMOS types as sram_decoder, with the same loads
xr1 WLEN VDD VDD RNL VDD VSS tim_nand3_s wp=2.0
xr2 RNL RPL VDD VSS tim_inv wn=2.0 wp=4.0
* RPL load: three more row NAND2 inputs (as a PL line takes four) and 50 um of wire
xrl1 RPL VSS RD1 VDD VSS tim_nand2_s wp=1.68
xrl2 RPL VSS RD2 VDD VSS tim_nand2_s wp=1.68
xrl3 RPL VSS RD3 VDD VSS tim_nand2_s wp=1.68
crpl RPL VSS 7.5f
xr3 RPL VDD RNB VDD VSS tim_nand2_s wp=1.68
xr4 RNB RWL VDD VSS tim_inv wn=3.0 wp=4.0
* dummy wordline: 32 pass-gate gates (nfet 0.42/0.15, channel to VSS: the largest gate load, so the
* replica is never faster than a real row) and 80 um of wire at 0.15 fF/um
xmrg0  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg1  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg2  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmrg3  VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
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
* dummy wordline wire: 80 um at 0.15 fF/um
crwl RWL VSS 12f
* RWLD: a 50% detector and two delay stages; on the rise, the real wordline has passed 90% with margin
* (and the write drivers add their own kick delay); on the fall, it is below 10%
xrd0 RWL RWLN VDD VSS tim_inv_s
xrd1 RWLN RWLB VDD VSS tim_inv
xrd2 RWLB RWLD VDD VSS tim_dly l=0.25
* KICK = WR & RWLD
xk1 WR RWLD KICKB VDD VSS tim_nand2_s
* a sharp KICK edge: 16 write drivers' footer-gate inverters and 100 um of wire, about 65 fF
xk2 KICKB KICK VDD VSS tim_inv wn=3.0 wp=6.0
* WDE = WR & ((CK & CKD) | !FOOT) = NOT NAND(WR, NAND(NAND(CK, CKD), FOOT))
xw1 CK CKD CKDB VDD VSS tim_nand2_s
* FOOT: high once the write drivers' footers conduct again, so that WDE falls only then (T4; second review,
* case 2). A replica of sram_wdrv's footer-gate inverter (hvt PMOS 1 um, NMOS 2 um) on KICK, loaded like it
* (the 4 um footer and the kick path's first stage, 0.42 um hvt PMOS and 1 um NMOS), and a detector with a
* high switching threshold (2 um hvt PMOS against 0.42 um NMOS): it tracks the real footer gate over corners,
* where a fixed delay was either short at 1.98 V or long at 1.4 V, ss, -20 C.
xrf1 KICK RFG VDD VSS tim_inv wn=2.0 wp=1.0
xmrl1 VSS RFG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrl2 VSS RFG VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrl3 VDD RFG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrf2 RFG RFGB VDD VSS tim_inv wn=0.42 wp=2.0
xrf3 RFGB FOOT VDD VSS tim_inv
xw2 CKDB FOOT WY VDD VSS tim_nand2
xw3 WR WY WDEB VDD VSS tim_nand2_s
xw4 WDEB WDE VDD VSS tim_inv wn=1.68 wp=6.0
* PRE_B = CK | RWLD | WDED; drives 48 precharge gates (about 90 fF with wire): strong final inverter
* WDED: WDE delayed, so that WDE is below 10% before PRE_B starts to fall (T2 with >= 150 ps)
xpd WDE WDED VDD VSS tim_dly l=0.35
xp1 CK RWLD WDED PREN VDD VSS tim_nor3_s wn=0.84 wp=3.36
xp2 PREN PRE_B VDD VSS tim_inv wn=3.0 wp=6.0
* SAE = RD & CK & SX: the replica wordline's 50% through two inverters and the NAND3 gives the cells
* the time for a bitline split of >= 6 sigma of the sense amplifier's offset (T3; nbl prints the split);
* drives 16 sense amplifiers' tails and resets (about 100 fF with wire)
* SAE holds itself once set (SX = RWLB | SAE), so the early close of the read's wordline does not reset
* the sense amplifier; it falls with CK.
xs2 RWLN SAEB SX VDD VSS tim_nand2 wp=1.68
xs3 RD CK SX SAEB VDD VSS tim_nand3_s
xs4 SAEB SAE VDD VSS tim_inv wn=3.0 wp=12.0
.ends sram_timing

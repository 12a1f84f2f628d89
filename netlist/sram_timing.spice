* sram_timing: the access timing of sram16x16, all from CLK.
*   CK    buffered CLK (undelayed): every falling edge of the low phase starts here (T5).
*   CKD   a replica register's change (a toggle flip-flop behind its own copy of the registers' clock buffer),
*         through a copy of the static predecoder and two stages of margin: it rises once the registers'
*         outputs and the predecoders have settled, and tracks them over corner, supply and temperature
*         (T1; a chain of long-channel inverters ran 1.1 ns slack at 1.4 V for 0.10 ns at 1.98 V).
*         Rising edges of WLEN and WDE use it, so nothing that combines the clock with RD or WR rises before
*         they settle (T6).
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
*   SAE   = RD & CK & (RWL | SAE), one complex gate and a strong inverter off the replica wordline: the
*         wait for the bitline split tracks the wordline (T3); once set it holds until CK falls.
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
xck2 CKN CK VDD VSS tim_inv wn=2.5 wp=5.0
* delayed clock for rising edges (T1), from a replica of the registers (sram_ctrl: one clkbuf_4 drives 22
* dfxtp_1 clock pins). The replica's clkbuf_4 carries the other 21 clock pins as gate load (about 38 fF:
* 1.8 fF each), so its edge is the real tree's.
xrck CLK VSS VSS VDD VDD CKR sky130_fd_sc_hd__clkbuf_4
xmck1 VSS CKR VSS VSS sky130_fd_pr__nfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmck2 VDD CKR VDD VDD sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* toggle flip-flop: TQ changes one clock-to-output after every rising edge, as the registers' outputs may;
* loaded like an address register (its inverter, the latch, the XOR and the decoder's 4.5 fF of wire)
xrff CKR TD VSS VSS VDD VDD TQ sky130_fd_sc_hd__dfxtp_1
xrfi TQ VSS VSS VDD VDD TD sky130_fd_sc_hd__inv_1
* TL holds TQ's value from before the edge through the high phase (transparent while the clock is low), so
* TCH = TQ xor TL rises once TQ has changed and falls after CLK falls
xrfl TQ CKR VSS VSS VDD VDD TL sky130_fd_sc_hd__dlxtn_1
xrfx TQ TL VSS VSS VDD VDD TCH sky130_fd_sc_hd__xor2_1
* a copy of the static predecoder's path (inverter, NAND2, inverter with a PH line's load: three more row
* NAND2 inputs and 7.5 fF of wire), then an RC and an inverter of margin; WLEN's NAND3 and inverter add theirs
* (T1 >= 150 ps at ff, 1.98 V, -20 C, where one inverter alone left 0.10 ns)
xrp1 TCH RA  VDD VSS tim_inv wn=0.42 wp=0.84
xrp2 RA VDD RNH VDD VSS tim_nand2
xrp3 RNH RPH VDD VSS tim_inv wn=1.0 wp=2.0
xrpl1 RPH VSS RPD1 VDD VSS tim_nand2_s wp=2.5
xrpl2 RPH VSS RPD2 VDD VSS tim_nand2_s wp=2.5
xrpl3 RPH VSS RPD3 VDD VSS tim_nand2_s wp=2.5
crph RPH VSS 7.5f
* margin: a poly-resistor RC (res_high_po 0.35 x 10 um, ~9 kOhm, into the inverter and a 0.5 x 0.5 um gate,
* ~50 ps; with a 1 x 1 um gate T1 kept 0.21 ns at ff, 1.98 V) rather than more gates: its delay hardly moves with corner and supply, so the 150 ps that T1 asks
* at 1.98 V is not paid three times over at 1.4 V (two more inverters cost 0.2 ns of read access there)
xrpr RPH RPHD VSS sky130_fd_pr__res_high_po w=0.35 l=10
xmrpc VSS RPHD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrp4 RPHD CKD VDD VSS tim_inv wn=0.84 wp=1.68
* access request: REQ = WDED | (RD & !SAE). A write's wordline opens only after WDE (delayed), so the
* driven bitline is on its way down before the cell can pull the undriven one (a floating bitline: the
* precharge is off) towards its old data; it stays open to CLK falling. A read's wordline closes once SAE
* has fired, so the bitline swings only as far as the sense amplifier needs (read energy).
xq1 RD SAEB RQB VDD VSS tim_nand2
xq2 WDED WDEDB VDD VSS tim_inv
xq3 WDEDB RQB REQ VDD VSS tim_nand2
* WLEN = CK & CKD & REQ; drives four predecoder NAND3s, the replica, and ~60 um of wire
xwl1 REQ CK CKD WLENB VDD VSS tim_nand3_s wp=3.0
xwl2 WLENB WLEN VDD VSS tim_inv wn=4.0 wp=5.0
* replica of the decoder path: same gates, sizes and PMOS types as sram_decoder, with the same loads
xr1 WLEN VDD VDD RNL VDD VSS tim_nand3_s wp=3.0
xr2 RNL RPL VDD VSS tim_inv wn=3.0 wp=4.0
* RPL load: three more row NAND2 inputs (as a PL line takes four) and 50 um of wire
xrl1 RPL VSS RD1 VDD VSS tim_nand2_s wp=2.5
xrl2 RPL VSS RD2 VDD VSS tim_nand2_s wp=2.5
xrl3 RPL VSS RD3 VDD VSS tim_nand2_s wp=2.5
crpl RPL VSS 7.5f
xr3 RPL VDD RNB VDD VSS tim_nand2_s wp=2.5
xr4 RNB RWL VDD VSS tim_inv wn=5.0 wp=4.0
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
* case 2). A replica of sram_wdrv's kick chain up to the footer gate (KICK -> KD -> KDB -> FG, same devices),
* loaded like it (the 4 um footer and stage 4's 3.5 um hvt PMOS and 1.5 um NMOS), and a detector with a high
* switching threshold (2 um hvt PMOS against 0.42 um NMOS): it tracks the real footer gate over corners,
* where a fixed delay was either short at 1.98 V or long at 1.4 V, ss, -20 C.
xmr1p RKD  KICK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1n RKD  KICK VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmr2p RKDB RKD  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2n RKDB RKD  VSS VSS sky130_fd_pr__nfet_01v8     w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3p RFG  RKDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr3n RFG  RKDB VSS VSS sky130_fd_pr__nfet_01v8     w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrl1 VSS RFG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrl2 VSS RFG VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmrl3 VDD RFG VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* the drawn write driver's wires on these nets (its extraction: KD 2.3 fF, KDB 3.1 fF, FG 6.6 fF, the FG
* lane running down to the footer); without them WDE fell 0.10 ns after the drawn footer conducted at ff,
* 1.98 V, -20 C (T4 asks 0.15 ns)
crkd RKD VSS 2.3f
crkdb RKDB VSS 3.1f
crfg RFG VSS 6.6f
xrf2 RFG RFGB VDD VSS tim_inv wn=0.42 wp=2.0
* then a poly-resistor RC (as in the CKD path) and the inverter: WDE falls >= 150 ps after the real footer
* conducts at ff, 1.98 V, -20 C too; two more inverters did that but cost 0.25 ns of the low phase at ss,
* 1.4 V, -20 C (T5)
xrfr RFGB RFGD VSS sky130_fd_pr__res_high_po w=0.35 l=10
xmrfc VSS RFGD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrf3 RFGD FOOT VDD VSS tim_inv
xw2 CKDB FOOT WY VDD VSS tim_nand2
xw3 WR WY WDEB VDD VSS tim_nand2_s
xw4 WDEB WDE VDD VSS tim_inv wn=1.68 wp=6.0
* PRE_B = CK | RWLD | WDED; drives 48 precharge gates (about 90 fF with wire): strong final inverter
* WDED: WDE delayed, so that WDE is below 10% before PRE_B starts to fall (T2 with >= 150 ps): two minimum
* inverters around a poly-resistor RC, whose delay holds at 1.98 V where the long-channel pair it replaces
* was slowest against 1.4 V (T5)
xpd1 WDE WDEN VDD VSS tim_inv
xpdr WDEN WDENR VSS sky130_fd_pr__res_high_po w=0.35 l=10
xmpdc VSS WDENR VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpd2 WDENR WDED VDD VSS tim_inv
xp1 CK RWLD WDED PREN VDD VSS tim_nor3_s wn=0.84 wp=3.36
xp2 PREN PRE_B VDD VSS tim_inv wn=3.0 wp=6.0
* SAE = RD & CK & (RWS | SAE): the replica wordline's 50% through two inverters, a complex gate and an inverter gives
* the cells the time for a bitline split of about 6 sigma of the sense amplifier's offset, and little more
* (T3, design review C1; the first cut's four gates gave 1.2 to 1.9 V of split and 5.7 ns of access).
* SAE holds itself once set, so the early close of the read's wordline does not reset the sense amplifier;
* it falls with CK.
* RWS: RWL through an inverter, a poly resistor into the next inverter's gate (~40 ps at every corner; with
* a 1 x 1 um gate load as well it left 0.28 ns of T3 slack and cost 0.4 ns of read access at ss, 1.4 V), and
* that inverter, so SAE rises >= 150 ps after the split reaches 240 mV at 1.98 V too, where the bitline falls
* ~6 mV/ps (T3; without them 0.11 ns at fs, 1.98 V, -20 C; two plain inverters there cost 0.2 ns of read
* access at ss, 1.4 V, -20 C)
xrs1 RWL RWSN VDD VSS tim_inv wn=0.84 wp=1.68
xrsr RWSN RWSD VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrs2 RWSD RWS VDD VSS tim_inv wn=0.84 wp=1.68
* complex gate SAEB = !(RD & CK & (RWS | SAE)): NMOS RD, CK in series with RWL || SAE; PMOS RD || CK ||
* (RWL in series with SAE); the three-high NMOS stack at 1.5 um
xmsn1 SAEB RD  SN1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.225 pd=3.58 ps=1.5
xmsn2 SN1  CK  SN2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.225 pd=1.5 ps=1.5
xmsn3 SN2  RWS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.225 as=0.435 pd=1.5 ps=3.58
xmsn4 SN2  SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsp1 SAEB RD  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsp2 SAEB CK  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmsp3 SAEB RWS SP1 VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.252 pd=3.94 ps=1.68
xmsp4 SP1  SAE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.252 as=0.4872 pd=1.68 ps=3.94
* SAE driver: 16 sense amplifiers' tails and resets and 128 um of wire (about 150 fF). Its pull-up is a
* regular-threshold pfet_01v8 (design review C1: a strong last stage; an hvt PMOS of 12 um took ~0.3 ns at
* ss, 1.4 V, -20 C) at L 0.18 um: off in standby (SAE low), where pfet_01v8 at L 0.15 um leaks 57 nA per um
* at ff, 85 C, 1.98 V and at L 0.18 um 1.4 nA per um, for 70% of the drive (43 against 61 uA per um at ss,
* 1.4 V, -20 C; hvt at L 0.15 um: 33 uA, 0.09 nA); 14 um matches 8 um at L 0.15 um. About 20 nA here
* (design review R8 lists it).
xmsdn SAE SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmsdp SAE SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=14.0 l=0.18 ad=4.06 as=4.06 pd=28.58 ps=28.58
.ends sram_timing

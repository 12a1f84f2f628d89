* sram_wdrv: write driver of one bitline pair with the negative-bitline (NBL) boost.
* DIN=0 pulls BL low (writes 0 into Q), DIN=1 pulls BLB low, while WDE is high; WDE low: both off.
* KICK high (writes only, after the wordline): the footer opens at once (FG falls), then the delayed kick
* inverter takes the MIM bottom plate KICKB from VDD to 0 and pulls VNEG, and through the on pull-down the
* driven bitline, below ground. KICK low: the footer conducts again and KICKB returns to VDD.
* Depth ~ VDD x Ck / Ctot, Ctot = Ck + Cg + C_BL + C_VNEG ~ 5 x 10.5 fF + ~55 fF; plus a small pre-kick
* (FG falling couples VNEG down through the footer's gate-drain overlap, 17-30 mV, relaxing by the kick).
* The off pull-down's gate comes from a NOR whose low rail is VNEG, so its Vgs stays 0 while VNEG is
* negative and it does not bleed the undriven bitline into the boost (with its gate at VSS a 4 um
* pull-down would pass ~0.1 uA at ff, 85 C, VNEG -250 mV: ~1 fC a write, ~25 mV on the undriven line).
* NMOS bodies stay on VSS (no deep n-well); their junctions on VNEG/BL are forward biased by <= 0.25 V.
* All PMOS are pfet_01v8_hvt. Standby (WDE, KICK low, bitlines at VDD): 0.62 nA at ff, 85 C, 1.98 V
* (benches/leakage.sp, DIN low, schematic).
.subckt sram_wdrv BL BLB DIN WDE KICK VDD VSS

* ---- data gating: GL = !DIN & WDE, GR = DIN & WDE, as NOR2 gates whose NMOS sit on VNEG ----
* input inverters on VSS: each drives two minimum NMOS and one 1.5 um PMOS gate; speed is not needed
* (D_Q and WDE lead the kick by ~1 ns)
xmid  DINB DIN  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmipd DINB DIN  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmiw  WDEB WDE  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmipw WDEB WDE  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NOR2 for GL: series hvt PMOS, 1.5 um each, raise the 4 um pull-down gate in ~0.1 ns at ss, 1.4 V,
* well inside WDE's lead; parallel minimum NMOS to VNEG hold the off gate at VNEG (Vgs = 0 in the kick)
xmgl1 GLM  DIN  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgl2 GL   WDEB GLM VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgl3 GL   DIN  VNEG VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgl4 GL   WDEB VNEG VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NOR2 for GR: same sizes, inputs DINB and WDEB
xmgr1 GRM  DINB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgr2 GR   WDEB GRM VDD sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgr3 GR   DINB VNEG VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgr4 GR   WDEB VNEG VSS sky130_fd_pr__nfet_01v8    w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- pull-downs and footer ----
* pull-down 4 um: (1) with the footer, discharges ~40 fF from VDD to within 1% of VDD in 0.6 ns at ss,
* 1.4 V, -20 C; (2) in the kick its on-resistance (~0.5 kOhm) against the selected cell's path to VSS
* (PG + PD, several kOhm) sets how much of VNEG reaches the bitline: 2 um lost ~17% of it, 4 um ~7%,
* and that loss grew at the fast corners, widening the depth spread.
xmpl  BL  GL VNEG VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpr  BLB GR VNEG VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* footer shared by both pull-downs, as wide as one: the series path stays near 1 kOhm at ss, 1.4 V
xmft  VNEG FG VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- kick path: KICK -> FG (footer gate, falls at once) -> K2 -> K3 (delay) -> K4 -> KICKB falls ----
* The footer-gate inverter discharges FG into VSS, not VNEG: dumping the footer's gate charge into VNEG
* lifted VNEG by ~140 mV just before the kick (first cut). With FG at VSS the off footer sees
* Vgs = -VNEG: ~24 nA at ff, 85 C, -250 mV (~0.2 fC over a 9 ns write, after the peak).
* NMOS 2 um: a fast FG fall, so the footer is off early in the kick path's delay (T4)
xmfgp FG  KICK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfgn FG  KICK VSS VSS sky130_fd_pr__nfet_01v8     w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* T4: the kick edge starts >= 100 ps (plus the 150 ps margin of every ordering) after FG is below 10% of
* VDD; the march prints the slack. Keep it short: with the footer off and before the kick, a cell that
* resists the write charges VNEG with its pull-up current (~0.25 mV/ps).
* stage 2: a low switching threshold (minimum hvt PMOS against a 1 um NMOS), so K2 starts to rise only
* once FG is near VSS and the footer is off, whatever KICK's edge (on the macro's KICK net it is slower than
* a bench buffer's; with the first cut's 1.5 um PMOS the kick started while FG was still at 60%)
xmd2p K2  FG  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2n K2  FG  VSS VSS sky130_fd_pr__nfet_01v8     w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3, the delay: long-channel NMOS (L 1.25 um: the footer gate is below 10% >= 250 ps before the kick at
* ff, 1.98 V, -20 C, the fastest point) (falling transitions of nfet_01v8 spread least over corner and
* supply, ~2.6x against ~3.5x for hvt PMOS rises); its hvt PMOS restores K3 on release
xmd3p K3  K2  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd3n K3  K2  VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 4: wide hvt PMOS gives the kick inverter a fast rising input
xmd4p K4  K3  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd4n K4  K3  VSS VSS sky130_fd_pr__nfet_01v8     w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick inverter: the 4 um NMOS makes the kick edge, 10-90% <= ~50 ps at ss, 1.4 V, -20 C into Ck in
* series with VNEG's ~95 fF (the cell path's time constant is 0.2-0.7 ns with this Ctot);
* the hvt PMOS only restores KICKB after the write
xmkp  KICKB K4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn  KICKB K4 VSS VSS sky130_fd_pr__nfet_01v8     w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- boost capacitor Ck: top plate (first terminal) on VNEG, bottom plate (met3) on the kick inverter ----
* 2.15 x 2.15 um: 10.9 fF nominal (2 fF/um^2 on (w+0.15)(l+0.15)); cap high +21%, cap low -18% at this
* size (the edge term dw = 0.15 +- 0.095 um weighs more than the area term on a small MIM)
xcap VNEG KICKB sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
* ---- reservoir Cg: four more MIMs of the same shape, top plate on VNEG, bottom plate on VSS ----
* Why: depth = VDD x Ck / (Ck + Cg + Cx). With Ck alone (Cx ~55 fF of bitline and VNEG) the depth moved
* with Ck^0.85, so the MIM corner (x1.5 high/low on a small MIM) times the supply (x1.41) spread the depth
* x2 against the x1.84 that -125..-230 mV allows (seen: -123 mV at ff/cap low/1.4 V, -243 mV at
* ss/cap high/1.98 V). Same-shape MIMs to VSS cut the exponent to ~0.5 (Ck/(Ck+Cg) is corner-proof),
* lengthen the cell path's time constant and dilute the cell's returned charge.
xcg1 VNEG VSS sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcg2 VNEG VSS sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcg3 VNEG VSS sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcg4 VNEG VSS sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
.ends sram_wdrv

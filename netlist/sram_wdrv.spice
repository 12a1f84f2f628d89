* sram_wdrv: write driver of one bitline pair with the negative-bitline (NBL) boost.
* DIN=0 pulls BL low (writes 0 into Q), DIN=1 pulls BLB low, while WDE is high; WDE low: both off.
* KICK high (writes only, after the wordline): after the chain's delay the footer opens (FG falls) and, one
* stage later, the kick inverter takes the MIM bottom plate KICKB from VDD to 0 and pulls VNEG, and through
* the on pull-down the driven bitline, below ground. KICK low: the footer conducts again, then KICKB returns
* to VDD.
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

* ---- kick path, in series: KICK -> KD (the delay, falls) -> KDB -> FG (footer gate, falls) -> K4 -> KICKB ----
* The footer turns off from the kick chain itself, one stage before the kick inverter's input (design review C2):
* FG falls, and only its fall raises K4, which drives the kick edge. So FG is below 50% before KICKB starts to
* fall, by construction, at every corner, and the footer-off-to-kick gap is two gate delays (~0.1 ns at ss,
* 1.4 V) rather than the first cut's 0.4 to 0.7 ns, in which a cell that resisted the write charged the
* floating VNEG and driven bitline by ~0.25 mV/ps and was not written (docs/failures.md, item 17).
* The footer-gate inverter discharges FG into VSS, not VNEG: dumping the footer's gate charge into VNEG
* lifted VNEG by ~140 mV just before the kick (first cut). With FG at VSS the off footer sees
* Vgs = -VNEG: ~24 nA at ff, 85 C, -250 mV (~0.2 fC over a 9 ns write, after the peak).
* stage 1, the delay: long-channel NMOS (L 1.25 um) sets the wait from KICK (the replica wordline) to the kick,
* so the kick starts once the bitline is discharged (T4); falling transitions of nfet_01v8 spread least over
* corner and supply (~2.6x against ~3.5x for hvt PMOS rises). Its 1 um hvt PMOS restores KD at release,
* which starts the footer's turn-on and so WDE's fall (T5: a minimum PMOS here cost 0.45 ns of the low phase).
xmd1p KD  KICK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1n KD  KICK VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2: a high switching threshold (2 um hvt PMOS against a 1 um NMOS) turns KD's slow fall into a fast
* KDB rise for the footer-gate inverter; the NMOS drops KDB at release
xmd2p KDB KD  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd2n KDB KD  VSS VSS sky130_fd_pr__nfet_01v8     w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stage 3, the footer gate: NMOS 3 um pulls FG (the 4 um footer and K4's 5 um of gates, ~13 fF) down in
* ~30 ps at ss, 1.4 V (with 2 um, FG led the kick by only 4 ps at sf, 1.98 V, -20 C); the 2 um hvt PMOS turns
* the footer back on at release (WDE falls only after it, T4)
xmfgp FG  KDB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfgn FG  KDB VSS VSS sky130_fd_pr__nfet_01v8     w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* stage 4: wide hvt PMOS for a fast K4 rise into the kick inverter's 5 um of gates; against the 1.5 um NMOS
* its switching point is below VDD/2, so K4 rises only once FG is past the middle of its fall
xmd4p K4  FG  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmd4n K4  FG  VSS VSS sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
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

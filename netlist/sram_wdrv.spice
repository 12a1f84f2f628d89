* ------------------------------------------------------------------------------------------------------------
* sram_wdrv.spice: write driver with negative-bitline boost
* ------------------------------------------------------------------------------------------------------------
* KICK comes delayed from sram_timing; the footer gate's fall raises K4, so the footer is off before the kick.
* NMOS bodies stay on VSS (no deep n-well): junctions on VNEG and BL forward biased by <= 0.25 V.
.subckt sram_wdrv BL BLB DIN WDE KICK VDD VSS

* ---- data gating: GL = !DIN & WDE, GR = DIN & WDE ----------------------------------------------------------
xmid  DINB DIN  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmipd DINB DIN  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmiw  WDEB WDE  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmipw WDEB WDE  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NOR2 pull-ups 1.5 um: the 4 um pull-down's gate up in 0.1 ns at ss, 1.4 V
* NOR2 pull-downs to VNEG: the off pull-down's Vgs stays 0 in the boost, so it bleeds nothing into VNEG
xmgl1 GLM  DIN  VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmgl2 GL   WDEB GLM  VDD sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmgl3 GL   DIN  VNEG VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgl4 GL   WDEB VNEG VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgr1 GRM  DINB VDD  VDD sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmgr2 GR   WDEB GRM  VDD sky130_fd_pr__pfet_01v8_hvt w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xmgr3 GR   DINB VNEG VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmgr4 GR   WDEB VNEG VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- pull-downs and footer ---------------------------------------------------------------------------------
* pull-downs 4 um: discharge in 0.6 ns at ss, and the bitline follows VNEG against the cell's path
xmpl BL   GL VNEG VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpr BLB  GR VNEG VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* footer as wide as one pull-down: series path near 1 kOhm at ss
xmft VNEG FG VSS  VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- kick chain: KICK -> FG -> K4 -> KICKB -----------------------------------------------------------------
* footer gate: NMOS 3 um pulls FG (13 fF) down in 30 ps at ss; PMOS turns the footer on at release
* FG discharges into VSS: the footer's gate charge in VNEG would lift it
xmfgp FG    KICK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.0 l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xmfgn FG    KICK VSS VSS sky130_fd_pr__nfet_01v8     w=3.0 l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
* switching point below VDD/2: K4 rises only once FG is past the middle of its fall
xmd4p K4    FG   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmd4n K4    FG   VSS VSS sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* kick inverter: NMOS 4 um, kick edge 10-90% 61 ps at ss, 1.4 V, -20 C (drawn); PMOS 0.5 um, it only
* restores KICKB
xmkp  KICKB K4   VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkn  KICKB K4   VSS VSS sky130_fd_pr__nfet_01v8     w=4.0 l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58

* ---- boost Ck and reservoir Cg -----------------------------------------------------------------------------
* Ck 10.9 fF: top plate (first terminal) on VNEG, bottom plate on the kick inverter
xcap VNEG KICKB sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
* Cg: four MIMs of Ck's shape to VSS, so that Ck/(Ck+Cg) holds over the MIM corners
xcg1 VNEG VSS   sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcg2 VNEG VSS   sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcg3 VNEG VSS   sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
xcg4 VNEG VSS   sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
.ends sram_wdrv

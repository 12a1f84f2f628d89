* sram_cell: 6T SRAM bit cell of sram16x16.
* Q is the storage node on the BL side, QB on the BLB side (benches probe v(x....q), v(x....qb)).
* Checked on the margins bench at 1.4 V, 100 mismatch samples a corner (signoff sim, hand runs, not CI):
*   weakest read is the kit's "sf" section at 85 C: in this kit it makes nfet_01v8 fast and
*   pfet_01v8_hvt slow (Idsat at W 0.42, 1.4 V, 85 C: n 120 / p 18 uA, against tt 96 / 27 uA):
*   RSNM mean 235, sigma 17 mV, mean-3sigma 183 mV (budget >= 75 mV);
*   hardest write is the kit's "fs" section at 85 C (n slow, p fast): unassisted flip voltage mean 323,
*   sigma 50 mV, mean-3sigma 172 mV (budget >= 0, R5); write margin with the assist mean-3sigma 320 mV.
* Both budgets are met with the smallest devices, so nothing is widened past them (area, bitline load).
.subckt sram_cell BL BLB WL VDD VSS
* pass gates: minimum nfet width at minimum length, the write path; their strength against the pull-up
* sets the flip voltage. Unselected with a bitline at -250 mV, the pass gate on the '1' node sees
* Vgs = +0.25 V and passes 13 nA (ff, 85 C, 1.98 V) to 29 nA (sf): Q drops by < 0.4 mV and holds.
xmpgl BL  WL Q  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmpgr BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
* pull-downs: twice the pass gate (cell ratio 2) hold the read bump on the '0' node near 0.12 V at 1.4 V
xmpdl Q  QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
xmpdr QB Q  VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
* pull-ups: minimum high-threshold PMOS, about 0.3 of the pass gate's current, so the pass gate writes
* through them. The cell leaks 79 pA at ff, 85 C, 1.98 V (WL low, bitlines at VDD; budget 0.2 nA), where
* pfet_01v8 pull-ups alone would leak 3.7 nA.
xmpul Q  QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmpur QB Q  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
.ends sram_cell

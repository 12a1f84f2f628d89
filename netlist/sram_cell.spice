* ------------------------------------------------------------------------------------------------------------
* sram_cell.spice: 6T SRAM bit cell
* ------------------------------------------------------------------------------------------------------------
* Q is the storage node on the BL side, QB on the BLB side (benches probe them by name).
* Smallest devices: read and write margins met at every corner (datasheet), so nothing is widened.
.subckt sram_cell BL BLB WL VDD VSS

* pass gates: minimum; against the pull-up they set the flip voltage
* Unselected beside a -250 mV bitline they pass 13 to 29 nA (ff to sf, 85 C): Q drops < 0.4 mV and holds.
xmpgl BL  WL Q   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmpgr BLB WL QB  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13

* pull-downs: cell ratio 2, read bump near 0.12 V at 1.4 V
xmpdl Q   QB VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97
xmpdr QB  Q  VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.97 ps=1.97

* pull-ups: minimum hvt, 0.3 of the pass gate's current; 79 pA a cell at ff, 85 C (pfet_01v8: 3.7 nA)
xmpul Q   QB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
xmpur QB  Q  VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.0609 as=0.0609 pd=1.13 ps=1.13
.ends sram_cell

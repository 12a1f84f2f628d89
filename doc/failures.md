# Design failures

What failed on the way, its cause and its fix; one short note each, newest last.

1. **Every MOSFET line gave "can't find model".** Cause: in the kit's combined model library the devices
   are subcircuits (`.subckt sky130_fd_pr__nfet_01v8 d g s b`), so an `M` line finds no model. Fix: every
   device line is an `X` instance (`xmpg ... sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ...`, sizes in um).
2. **Register clock-to-output at ss, 1.4 V, -20 C is 1.24 ns, over the plan's 0.8 ns.** Cause: the kit's
   fastest flip-flop alone takes 0.93 ns there (dfxtp_1 in the ss_n40C_1v40 Liberty: no sky130_fd_sc_hd
   flip-flop is under 1.13 ns even unloaded), plus 0.32 ns of clock buffer. Fix: none in the logic; the
   registers' share of read access is taken as 1.3 ns (the sum stays under 5 ns), and the timing block's
   delayed clock CKD is made long enough for T1 at ss (see the march's t1_slack_ns).
3. **Yosys mapped ME & !WE to lpflow_isobufsrc_1**, a low-power isolation cell. Fix: `-dont_use lpflow_*
   probe_*` on dfflibmap and abc (rtl/synth.tcl).
4. **clkbufmap inserted no clock buffer.** Cause: `hierarchy -top` dropped the Liberty cell models and
   the blackbox selection needed `=`. Fix: read the Liberty again and mark the flip-flops' clock pins
   with clkbuf_sink (rtl/synth.tcl).
5. **The reset bench's unknown-output check fired only once.** Cause: in Icarus 13, `$isunknown` of a
   concatenation returned its first result on later calls. Fix: `(^v) === 1'bx`, with a comment.
6. **The first timing block left the low phase too long.** Cause: the delayed clock (four long-channel
   delay stages) and the replica's delayed copy were long, so at tt, 1.8 V precharge came on 1.8 ns after
   CLK fell and SAE rose 1.4 ns after the wordline. Fix: two delay stages for CKD and SAED, one short one
   for RWLD (checked at tt first; the march prints T1 to T5 at every corner).
7. **The write driver's footer-gate inverter dumped the footer's gate charge into VNEG** (its NMOS source on
   VNEG): VNEG rose by 140 mV just before the kick (tt, 1.8 V). Fix: FG discharges into VSS.
8. **With the boost MIM alone the depth spread x2 over corner and supply** (-123 mV at ff, cap low, 1.4 V;
   -243 mV at ss, cap high, 1.98 V), against the x1.84 that -125 to -230 mV allows. Cause: on a MIM this small
   the model's edge term moves the capacitance by about +21/-18% between cap high and low, not +-11%. Fix: four
   MIMs of the same shape from VNEG to VSS, so that the coupling ratio follows the corner much less.
9. **A 2 um pull-down took the driven bitline only to 83% of VNEG** (the selected cell's path to VSS held it
   back, most at fast corners). Fix: 4 um pull-downs and footer.
10. **The kick started while the footer gate was still at 60% of VDD** (macro at tt: the KICK net, 16 drivers
   and 100 um of wire, has a slower edge than a bench buffer, and the kick path's first stage switched high).
   Fix: a low switching threshold in that stage (0.42 um hvt PMOS, 1 um NMOS) and a stronger KICK driver.
11. **Writes failed at ss, 1.4 V, -20 C** (march: words 1 and 3 kept their data). Cause: in a write the
   undriven bitline floats at VDD (precharge off) and the selected cell, holding the opposite data, pulled it
   down while WDE (1.2 ns edge there) had not yet brought the driven one down: both bitlines low, no write.
   Fix: a write's wordline opens only after WDE, delayed (REQ = WDED | RD & !SAE in sram_timing).
12. **pfet_01v8 that are off in standby leaked 0.38 uA in the decoder and 0.74 uA in the timing block** at ff,
   85 C, 1.98 V (benches/leakage.sp): about 45 nA per um, five times the off-current in the kit notes, so the
   macro stood at 4.5 nA a bit. Fix: pfet_01v8 only in gates whose output is high in standby (their PMOS are
   on); wide hvt PMOS on the edges where the PMOS is off in standby. The macro is at 0.15 nA a bit.
13. **T2: precharge came on 56 ps before WDE was below 10%** (march at tt). Fix: PRE_B takes WDE through a
   delay stage (WDED).
14. **T4: WDE fell before the footer gate was back above 90%** (second review, case 2). Fix: WDE's hold comes
   from KICK through a delay stage (KICKDB).
15. **The march's timepoints were too coarse for the orderings**: at reltol 3e-3 with steps up to 1 ns, the
   run crossed a 0.3 ns KICK edge in two timepoints, so crossings of inner nodes were interpolations. A 100 ps
   forced grid around every clock edge would have cost about 26 minutes a run. Fix: the orderings T1 to T5
   are timed on the nbl bench (real registers, timing, decoder and one column; steps of at most 0.2 ns), at
   all 20 corner, supply and temperature points; the march keeps bits, access time, power and split.
16. **Sense-amplifier offset sigma is 34 mV** (fs, 1.4 V, 30 samples), not the ~11 mV estimated from the input
   pair: with its inputs near VDD the StrongARM's latch devices dominate. The read path's bitline split at
   SAE is over 1 V at every nbl point, so the rows bound the sigma at 40 mV and the split at 240 mV (6 sigma).
17. **Open: a cell that resists the write can charge VNEG between footer-off and the kick** (write driver
   bench: a stress cell at fs, 1.4 V, 85 C with a 0.84 um pull-up and a 0.5 um pass-gate length was not
   written: bitline +95 mV at the kick, depth -65 mV). The nominal and the sampled cells flip during the
   discharge, before the kick. Not fixed in the first cut; a shorter, self-timed footer-to-kick gap is the
   likely fix.
18. **A march at tt, 1.8 V, -20 C read 392 of 512 bits: a numerical jump, not the circuit.** With reltol 3e-3
   and steps of up to 1 ns (chosen to keep a march near 7 CPU-minutes), ngspice took one 0.41 ns step across a
   kick and converged to another solution in which every unselected cell of the column had flipped, both
   states at once. Fix: the whole-macro decks use gear integration, the default reltol and steps of at most
   0.2 ns; the same cycles then flip only the written cells. A march now costs about 19 CPU-minutes, over the
   plan's 10 (doc/ci-budget.md).
19. **The footer-to-kick gap of the first cut let a resisting cell undo the assist** (design review C2; item
   17). Fix: the footer's gate is taken from the kick chain itself, one stage before the kick inverter's input
   (sram_wdrv: KICK -> KD -> KDB -> FG -> K4 -> KICKB), so it is below 50% before KICKB starts to fall at
   every point (nbl: footer_lead_ns 0.02 to 0.10 ns). Its release path first took 0.45 ns more of the low
   phase (T5 missed): the release devices were widened.
20. **Even with the footer turned off at the kick, a cell whose unassisted flip voltage is below 0 V is not
   written** (benches/stress.sp, fs, 1.4 V, 85 C): the boost is a floating charge; the cell's pull-up current
   through its pass gate recharges the bitline at ~0.2 mV/ps, so the bitline stays below a -44 mV flip
   point for ~0.3 ns, too short for a cell that close to its trip point. A cell with a +22 mV flip point was
   not written within the 2.5 ns of the write either. Open: doc/attempts/write_stress.md.
21. **The stress cell's flip voltage by operating points was wrong near the trip point**: a cold operating
   point started from the held state landed on the flipped state while the held state still existed (a
   cell reported at +52 mV held at +9 mV in a transient). Fix: benches/stress.sp ramps the bitline slowly
   (400 ns) instead.
22. **SAE four gates after the replica wordline fired on 1.2 to 1.9 V of split** (C1). Shortened to one
   complex gate and a pfet_01v8 driver, the split fell to 0.62 V, but T3 (SAE 150 ps after the 240 mV split)
   then failed at 1.98 V (0.11 ns), where the bitline falls ~6 mV/ps. Two more inverters met T3 but cost
   0.2 ns of read access at ss, 1.4 V (gate delays scale about 4x between those points). Fix: a poly-resistor
   delay (res_high_po, ~40 ps at every corner) and one inverter pair; the same device gives T1's margin.
23. **Long-channel delay chain for CKD did not track the registers**: T1 slack 1.1 ns at 1.4 V and 0.10 ns at
   1.98 V once the predecoders were timed (C3). Fix: CKD from a replica register (a toggle flip-flop behind
   its own clkbuf_4 with the tree's load, a latch and an XOR), a copy of the static predecoder and an RC.
24. **A wider cross-coupled PMOS pair or 0.3 um latch devices raised the sense offset** (saoffset at sf,
   1.4 V: 46 to 54 mV against 43.5 mV). Fix: input pair 3 um and latch NMOS 2 um (24.8 mV).
25. **Half of the boost MIM is below the kit's MIM minimum**, and once the column is simulated from its layout
   a schematic-only fault no longer reaches the simulation: the planted fault boost_half was replaced by
   reservoir_on_kick (layout and schematic alike).
26. **A march at sf, 1.4 V, -20 C gave no figures: "time does not increase"** (clean-clone CI run): the decks
   wrote their tables with 7 significant digits, so two timepoints less than 1 ps apart near 1.1 us printed
   as the same time, which the post scripts refuse. Fix: the decks write 12 digits (benches/gen_macro.py).
27. **T4 missed on the extracted column (0.10 ns at ff, 1.98 V, -20 C)**: WDE fell too soon after the drawn
   footer gate conducted, because the replica of the footer gate in sram_timing had no wire on its nodes while
   the drawn FG runs a 6.6 fF lane to the footer. Fix: the replica carries the extraction's wire loads (KD
   2.3 fF, KDB 3.1 fF, FG 6.6 fF).
28. **T5 then missed (-0.10 ns at ss, 1.4 V, -20 C)**: the later WDE, two inverters of margin after the footer
   detector and the long-channel WDED pushed the precharge past 5 ns after CLK fell. Fix: the footer
   detector's margin and WDED are poly-resistor RC delays, which hold at 1.98 V without costing four times
   as much at 1.4 V (T5 0.223 ns, T4 0.162 ns, T2 0.177 ns).
29. **The sense offset rose to 41.3 mV (sf, 1.4 V) when the StrongARM's tail was widened to 3 um** for speed:
   the pair integrates the split for less time before the latch decides. Fix: the tail back to 1.5 um
   (25.9 mV at worst).
30. **The standby bench failed with ".ic syntax error" on the extracted columns**: signoff renames probes of
   a drawn cell's inner nets only where that cell is instantiated in the deck, not inside sram16x16, so
   v(xdut.xcol0.xc0.q) named no net. Fix: the macro decks name those nets as the flat extraction does
   (xc0_q; gen_macro.inner), and read_columns accepts either name.
31. **The margins bench gave no figures for one mismatch sample (ff, 1.4 V) in the clean-clone CI run**: its
   flip search by operating points found Q = QB at its first point (bitline at VDD), a cold operating point
   that converged to the metastable solution (the same fault as item 21, and at ss, 85 C in the crossings).
   Fix: the flip point comes from a 100 ns bitline ramp started from the stored state (benches/margins.sp).
32. **The stock flow built a two-level clock tree for 22 flip-flops** (a clkbuf_4 root driving two clkbuf_4
   leaves, 1.05 ns to the clock pins at ss_n40C_1v40 against the Yosys netlist's one clkbuf_4), and hung a
   clkinv_1 dummy load on it. Cause: TritonCTS's H-tree splits every net of more than 15 sinks (a fixed
   leaf limit that no option of clock_tree_synthesis sets), and balances the split with a dummy load.
   Fix: CTS builds clkbuf_8 without dummy loads, and flow/post_cts.tcl moves the leaves' sinks to the
   root buffer and deletes the leaves before the setup and hold repair (SKIP_CTS_REPAIR_TIMING).
33. **The stock flow put a buffer on every port** (buffer_ports: a buf_2/buf_6 after each flip-flop, 0.4 ns
   at ss_n40C_1v40 on T1's path, and a delay buffer on each input). Fix: DONT_BUFFER_PORTS = 1; the repair
   sizes the flip-flops (dfxtp_2, one dfxtp_4) for the decoder's and the write drivers' loads.
34. **ORFS read the SDC's clock period as "$period"** (its sed scan of create_clock for ABC). Fix:
   ABC_CLOCK_PERIOD_IN_PS = 20000 in flow/config.mk.
35. **flow_setup_slack is -0.80 ns (ss_n40C_1v40) and -0.28 ns (ss_100C_1v40)** on A_Q2/A_Q3, whose
   required times (flow/sram_ctrl.sdc) come from the nbl bench in SPICE at ss, 1.4 V, -20 C. Cause: the
   kit's ss Liberty is far slower than the kit's ss SPICE models at the same supply and temperature: on the
   Yosys netlist CLK to A_Q2 rising is 2.26 ns in OpenSTA at ss_n40C_1v40 (no wires) and 1.30 ns in the nbl
   bench at ss, 1.4 V, -40 C; the macro's own T1 with the routed netlist keeps 0.53 ns at ss, 1.4 V, -20 C
   and 0.17 ns at ff, 1.98 V, -20 C (nbl bench). Fix: open (signoff/pending).
36. **The standby split stopped adding up once the macro simulated the routed logic**: the blocks sum to
   103.1 nA (benches/leakage.sp at ff, 1.98 V, 85 C) against the standby bench's 116.5 nA (0.455 nA a bit,
   clean-clone CI run of 4898806); with the Yosys netlist the two agreed (102.0 and 101.9 nA). Found so far:
   the leakage bench never clocked the logic or the timing block's replica register, and measured only
   50 ns after the start; clocked twice, as the standby bench does, and read 110 ns after the last edge, the
   logic gives 9.5 nA and the timing block 5.7 nA (a window 10 ns after the edges still held several nA of
   decaying current). The split is then 104.2 nA; the remaining 12 nA is not found (signoff/pending,
   standby_split).
37. **The march's cheaper timepoints were accepted on one corner and missed at another**: the trapezoidal rule
   gave t_access within 9.7 ps of gear's at ss, 1.4 V, -20 C (the only comparison made) and was taken for the
   march; in the clean-clone CI run of b56c448 it gave 5.051 ns at ss, 1.4 V, 85 C against gear's 4.913 ns in
   the run of 4898806 (+138 ps), and active power 504.3 against 495.1 uW. Cause: a cheaper timestep judged at
   one point of eleven. Fix: the march is back on gear (benches/gen_macro.py); a cheaper step is to be judged
   at every corner and temperature of the rows before it is taken. CI is back near 66 minutes (pending:
   ci_budget).
38. **The stock flow stopped in its power grid once sram_ctrl became latches** (PDN-0185: 27.2 um of core is
   too narrow for the met5 straps). Cause: 22 dlxtp_1 take less area than 22 flip-flops, so 35% utilisation
   gave a smaller core. Fix: CORE_UTILIZATION = 25 in flow/config.mk.
39. **OpenSTA's worst setup slack read 0.000 ns whatever the input delay.** Cause: an input that reaches a
   transparent latch borrows time, and its check at the latch input reports zero slack; the path goes on
   through the latch to the output port. Fix: flow/sta.tcl takes the setup figure from the paths to the
   output ports, and counts a latch input only where its slack is negative (borrow beyond the limit).
40. **The gate-level logic bench counted 40 cycles with RD and WR both high** (make logic-gates, Yosys and
   routed netlists). Cause: the and2 and nor2b ahead of the RD and WR latches overlap for a unit delay when
   ME or WE change while the latches are open; the bench checked the pair at all times. Fix: the bench
   checks the pair during the access (OPEN low), when sram_timing uses it (T6 holds its enables low while
   the latches are open).
41. **Splitting the sense amplifier's pairs into halves raised the offset sigma** (saoffset, 30 samples,
   1.4 V): with the input pair as 2 x 1.5 um and the latch NMOS as 2 x 1.0 um (the old widths halved), the
   sigma went from 18.0 to 31.0 mV at ss and from 20.5 to 29.6 mV at fs; with the new SR latch it reached
   40.4 mV at ff. Cause: the kit's mismatch of two halves in parallel is not that of the whole device (not
   traced to its parameters). Fix: latch NMOS halves of 1.5 um (3 um a side); the sigma is 15.5 to 24.7 mV
   at the five corners.
42. **SAE to Q grew to 0.95 ns at ss, 1.4 V, -20 C** (sadelay, 300 mV split) once the SR latch and output
   inverter were shrunk for energy. Cause: three stages after the StrongARM on a read of 1 (S, R, inverter).
   Fix: Q is the NAND latch node itself and the inverter is gone: one stage on a read of 1, two on a read
   of 0; 0.82 ns for both values.
43. **Energy cuts that cost offset**: without the X and Y reset PMOS the sigma rose from 22 to 39 mV at sf,
   1.4 V; an input pair of 2 x 1.0 um a side gave 37.1 mV at ff and 37.3 mV at fs. Both were dropped.
44. **KLayout's DRC of a block passed with five rules off**: the kit's sky130A_mr.drc excludes nsd.1, nsd.2,
   psd.1, psd.2 and nwell.6 for any cell whose name holds "sram" (its cell exclusion list, printed at the end
   of the log), so a clean report on sram_sa did not cover the implant rules. Cause: the deck's exclusion of
   the foundry's SRAM cells matches our block names too. Fix: the block's GDS is also checked with its top
   cell renamed (sa_check); sram_sa was clean both ways.
45. **Moving the footer-gate lane off BLB's side was not enough for D5**: with FG in the centre (1.27 um
   from BLB) and the kick chain's lanes mirrored about x = 4, writes that drive BLB still went 2.4 to 4.6 mV
   deeper (column bench, 12 points). Cause: Magic's extraction couples a met2 lane to a bitline well over
   1 um away (FG to BLB 0.47 fF, K4 to BL 0.46 fF), and the two sides carried edges of opposite sign: K4
   rises beside BL after the footer is off, FG falls beside BLB. Fix: the outer lane on the BL side is KICKB
   (falls, like FG) and K4 moved inside it; the two polarities now agree within 0.6 mV at every point.
46. **The column bench read the depth 5 mV shallow and the kick edge 15 ps long** (ss, 1.4 V, -20 C:
   -144.0 against -149.8 mV, 76 against 61 ps). Cause: a 50 ps maximum step across a 30 to 60 ps kick edge.
   Fix: the bench steps at most 5 ps (a 10 ps maximum step gave depths within 0.6 mV of it).
47. **Two energy cuts in the kick chain cost more than they saved.** The K4 inverter's PMOS at 2.0 um
   instead of 3.5 um slowed K4 and the kick edge (76 to 99 ps at ss, 1.4 V, -20 C, with the 50 ps step of
   item 39) and left the depth at -123 mV at ff, 1.4 V, -20 C, below the plan's -125 mV, for 13 fJ a write.
   The footer-gate inverter's PMOS at 1.0 um instead of 2.0 um saved 3 fJ but returned FG 266 ps later at
   release (589 against 323 ps at ss, 1.4 V, -20 C), time that T4 and T5 do not have. Fix: both kept; only
   the kick inverter's PMOS, which just restores KICKB, went from 1.0 to 0.5 um (3.4 fJ, kick edge unchanged).
48. **The write drivers' energy is still over its budget**: at tt, 1.8 V, 25 C a column write takes 0.390 pJ
   from the column's supply (0.467 pJ with the five-stage chain), of which the write driver's own pull-ups
   0.262 pJ (footer gate 79 fJ, KICKB and the MIM plate 65 fJ, K4 51 fJ, NOR 39 fJ, input inverters 29 fJ)
   and the precharge 113 fJ, against 0.150 pJ a driver (2.40 pJ for 16). Cause: the boost's own nodes (the
   footer gate, the kick inverter's gates, the MIM's bottom plate) swing rail to rail once a write; no size
   the drawn driver allows removes that without losing the depth or the kick edge. Fix: open.
49. **The nbl bench read the kick's dip up to 16 mV shallow, and so showed a polarity gap that was not
   there** (ss, 1.4 V, -20 C: depths -129 to -142 mV, gap 10.9 mV, against -145.3 mV for every write with
   5 ps steps). Cause: gear at the default trtol of 7 with 0.2 ns steps integrated over the 50 ps kick edge.
   Fix: the nbl deck sets trtol = 3 (within 1.2 mV of the 5 ps run, gap 0.5 mV, 1.5 minutes a run).
50. **kick_early, as the architecture words it, no longer fails nbl_depth.** With KICK's delay started from
   WLEN instead of RWLD, the kick still came after the wordline's 90% and the bitline's discharge (a write's
   WLEN itself waits for WDED), so every row held (ff, 1.4 V, -20 C: -126 mV). Starting it from WDE locked
   the write (WDE falls only after the footer conducts). Fix: the planted slip starts the delay from the
   buffered clock CK, the early signal of revision 2: -41 to -55 mV at ss and ff, 1.4 V, -20 C.
51. **A read's address changed under way at ss, 1.4 V, -20 C** (nbl's cycle whose inputs change at the hold
   time, 0.6 ns then): RD fell 1.4 ns into the read and no wordline rose. Cause: OPEN fell 0.44 ns after CLK
   through the NOR, two inverters and the latches' own clkbuf (0.38 ns more), so the latches were still open
   when the inputs moved. Fix: OPEN falls one NAND after CKN (OPEN = CKN & ENDED); the datasheet's hold is
   1.0 ns (OpenSTA binds; the SPICE sweep gives 0.668 ns there).
52. **RD dipped 0.27 V at ff, 1.98 V, -20 C as WLEN rose** (T1 -0.056 ns: the latch output crossed 90%
   again). Cause: the WLEN complex gate's 6 um stack on the bare latch output coupled its inner nodes' swing
   back through the gate. Fix: RD and WR are buffered by two inverters inside sram_timing.
53. **T2 at -0.02 ns and a write's WDE ahead of PRE_B** once WLEN rose straight from CK. Cause: PRE_B's 90%
   comes from its 90 fF edge, WLEN's 10% from two gates. Fix: PRE_B from an early tap (30 um PMOS off CKN), and
   WLEN and WDE wait for PBD, PRE_B through a high-threshold inverter and a poly RC (T2 0.196 ns at ff).
54. **T5 missed at ss, 1.4 V, -20 C** (-0.33 ns, wordlines down 1.43 ns after CLK fell; then -0.013 and
   0.11 ns on precharge-on). Cause: WLEN's fall waited for WLENB through a 2 um PMOS, and the kick release,
   WDE and the precharge's 4 um stack were slow. Fix: CKN pulls WLEN down directly; KICK's driver NMOS 6 um;
   the PRE_B stack 8 um (0.156 ns).
55. **T8 at 0.11 ns** (OPEN rose 0.11 ns after SAE fell below 10%). Cause: the NOR's pull-up let OPEN rise as
   soon as SAE passed the PMOS threshold. Fix: a weak pull-up in ENDED's NOR and two inverters (0.167 ns).
56. **kick_early was not counted as caught in the clean-clone CI run of 2af6246**, although 18 of its 20 nbl
   runs read -40 to -60 mV: at fs, 1.4 V, both temperatures, the early kick left the cell unflipped, the
   post script raised, and those two runs gave no value, so spec:nbl_depth errored instead of failing.
   Cause: the post voided a run for any functional fault, which also hid its depths. Fix: functional faults
   (a write that does not flip, a wrong read, Q moving outside a read, a lost cell) are counted in
   function_errors, held at 0 by the project's row nbl_function; the post fails a run only when a file,
   column or edge is missing.
57. **The standby split reconciles again with revision 2**: the blocks sum to 103.0 nA (benches/leakage.sp at
   ff, 1.98 V, 85 C, commit 9858b34) against the standby bench's 103.4 nA (0.40379 nA a bit, clean-clone CI
   run of 2af6246); the replica register and its clocked flip-flops, which the leakage bench could not put in
   their standby state, are gone. The pending item standby_split is closed.
58. **T5 kept 2 ps of its 150 ps margin with the drawn column** (commit 99af3e5): the wordline's fall to 10%
   within 1.1 ns of CLK falling at ss, 1.4 V, -20 C ends an eight-gate chain, and a 3 um row-driver NMOS was
   too weak for it. Fix: row-driver NMOS 5 um.
59. **The sense amplifier's offset depends on what its output latch holds.** Without mismatch, at tt, the
   offset is +24.8 mV after a 0 and -24.5 mV after a 1 at 1.4 V (+44.7 and -41.5 mV at 1.98 V; a nominal
   run of the model's sense-amplifier deck with the latch preset, issue 12). The model's offset deck started every amplifier with its latch at the metastable
   point, which folded this into the sigma (25.6 mV, against 16.3 mV about the two means). Cause, likely: the
   NAND latch's inputs load OUTL and OUTR unequally, by the state they hold. Fix in the model: half its
   amplifiers are measured after a 0 and half after a 1, and P_sense takes each read's worse case. The
   saoffset bench (row sa_offset) still starts metastable (signoff/pending, sa_offset_history).
60. **Below 1.15 V at tt the kick comes after the wordline has fallen**, so the write is unassisted there
   (model access deck, issue 12: at 1.1 V KICK rises 12.19 ns after CLK, the wordline is below half at
   12.20 ns; the driven level is -0.5 mV, against -111 mV at 1.15 V); at 1.0 V WLEN rises only after CLK has
   fallen and the write's wordline never reaches 90%. Cause: the kick's long-channel delay stack and the
   wordline path slow apart below the specified 1.4 V. Fix: none within 1.4 to 1.98 V; the model's Vmin
   search counts the write margin with the driven level that its access deck measures at each supply, so an
   unassisted write is judged as one.
61. **The assist writes no cell whose flip voltage is below 0 V** (reach bench, issue 12: the most negative
   flip voltage still written is +11.8 to +53.2 mV over the five corners at 1.4 V, both temperature ends;
   schematic). Cause, besides the floating boost that the write_stress attempts named: the undriven bitline
   floats during a write (the precharge is off and the driver only pulls down), and a cell that does not flip
   at once discharges it through its 0 side to 0 to 4 mV by the time the kick starts. With that bitline held
   at VDD by an ideal 1 Ohm (a scratch test, not a design) the reach is -116 to -163 mV at fs, ss and sf, which
   would write the -44 mV stress cell. Fix: none yet; a keeper on the undriven bitline, or its precharge left
   on through the write, is the candidate (its cost in T2, T5, energy and the drawn column is not measured;
   signoff/pending, write_stress).
62. **The model's first Vmin, 1.05 V at tt, was refused by the march there**: the march wrote and read 512 of
   512 bits, but WLEN rose 7.5 ns after CLK and every write's wordline passed 90% only 0.30 to 0.36 ns after
   CLK fell, which the march's post refuses (`make march-vmin` on commit 8509412, whose march deck then took
   device bypass and 1 ns steps, since withdrawn: the 0.3 ns is far beyond what those moved). Cause: the
   model's access deck asked only that the wordline pass 90% and fall again within the cycle. Fix: the access
   deck holds a write's wordline above 90% before CLK falls and WLEN's rise to the high phase, as the macro
   benches do (model/measure.py, access_figures); the model's Vmin is then 1.1 V.

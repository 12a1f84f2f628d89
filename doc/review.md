# Design review: findings, fixes and status

The first review's findings R1 to R8 are in the shared design review; the second review's cases come from
issue 4; the review of the first circuit (C1 to C7) is in the shared design review too. For each: the fix
taken, the bench and figure that show it, and its status. The first two tables were written before the
column was drawn (schematic figures); the third, after (macro benches on 16 extracted columns, with the
decoder, timing block and logic as schematics). Row figures are those of the clean-clone CI run in the
README.

## First review

| finding | fix taken | shown by | status |
|---|---|---|---|
| R1 kick on a bitline not yet discharged | KICK comes from the replica wordline (sram_timing: RWL, RWLD, KICK = WR & RWLD); the write driver turns its footer off first and kicks after an internal delay; a write's wordline opens only after WDE (REQ = WDED), so the driven bitline is on its way down before the cell is connected | nbl: v_kick_mv at all 20 points (the driven bitline is at or below VSS when the kick starts), t4_slack_ns (includes "kick after the driven bitline is within 1% of VDD of VSS") | fixed; the T4 margin as a whole is short at 1.98 V (row t4_kick, pending) |
| R2 the selected cell drains the boost; kick not ordered against WL | KICK from the replica of the decoder path with a dummy wordline of 32 pass-gate loads; the kick starts after WL 90% (T4); the MIM is sized with the cell flipping (four more MIMs on VNEG keep the depth inside the window over the MIM corner and supply); the margins bench takes the driven low level from a transient with its cell attached and flipping | nbl: depth_mv and depth_flip_mv of writes that flip and that hold; margins: vlow_assist_mv | fixed in the first cut; a cell much weaker than the nominal one can still charge VNEG between footer-off and kick (failures, item 13) |
| R3 the low phase could not hold the delayed edges and the precharge | every falling edge starts at CK (CLK buffered, undelayed); WDED, RWLD only order the falling edges after CK | nbl: t5_slack_ns at 20 points | open: with case 2's ordering the step to precharge-on is 5 ns (lengthened as case 2 asks) and misses it by up to 0.25 ns at 1.4 V, ss, -20 C; the low-phase sum closes (row t5_low_phase, pending) |
| R4 precharge, write driver and data not ordered | PRE_B rises from CK; D_Q is in T1; PRE_B falls only after RWLD (wordlines down) and WDED (WDE down) | nbl: t1_slack_ns, t2_slack_ns at 20 points (met); droop_mv on holding writes | fixed: the undriven bitline does not droop in holding writes (it rises above VDD by coupling); in flipping writes the selected cell itself pulls it down before it flips, which the driver does not cause |
| R5 the hardest write is hot | the lock's sf corner is at 85 C; the crossings outside CI (ss hot, ff cold at 1.4 V, sf cold, sf and fs at 1.98 V at both ends, MIM high with fast devices and low with slow devices), `make crossings`; the margins bench rerun at all nine after it took the bitline ramp; the model prints P_bit from 1.0 to 1.98 V at every corner (doc/datasheet.md, section 9) | doc/crossings.md | met: every block held its rows at the nine crossings (their nbl, column, saoffset and stress figures predate the routed logic) |
| R6 the macro simulated other logic than the one built | flow/run_flow.sh runs the stock OpenROAD flow on sram_ctrl (one clock-buffer level, no port buffers); `make ctrl` writes build/sram_ctrl.spice from its routed netlist, which every macro bench simulates; flow/sram_ctrl.sdc loads each output with its next stage and sets output delays from T1; the pins' setup and hold come from a sweep across the edge at ff, 1.98 V, -20 C and ss, 1.4 V, 85 C (`make input-timing`) | t1_registers on the routed netlist (nbl); flow.setup_slack_ns; doc/datasheet.md, section 4 | T1 met on transistors; flow_setup_slack missed (-0.80 ns at ss_n40C_1v40: the kit's ss Liberty is about 1.7 times its ss SPICE; pending, doc/attempts/flow_setup_slack.md) |
| R7 the CI budget did not close | per-bench CPU times measured in one whole run | doc/ci-budget.md | see there |
| R8 the standby split did not add up | leakage of each block alone from one run (benches/leakage.sp, ff, 85 C, 1.98 V); the periphery's pfet_01v8 (decoder: predecoder NAND3 and row NAND2 pull-ups; timing: the NAND pull-ups on the wordline and SAE paths, the replica's copies, the RWL inverter) all sit in gates whose output is high in standby, so they are on and leak nothing; the pfet_01v8 that were off in standby leaked 0.38 and 0.74 uA (failures, item 12) and are wide hvt PMOS now | table below; standby.na_per_bit | fixed |

### Standby split (R8, C7)

From one run of benches/leakage.sp: `signoff sim signoff/sram16x16.toml leakage --corner ff` (ff, 1.98 V,
85 C), each block's schematic alone on its own supply, averaged over the last 50 ns of 100 ns. Since C7 the
cell's and the write driver's bitlines sit on sources of their own, so the current that the bitlines draw
(through the precharge, in the macro) is a line of the split.

| block | one instance (pA) | instances | in the macro (nA) |
|---|---|---|---|
| sram_cell (one, holding 1) | 62.19 | 256 | 15.92 |
| its bitlines (the pass gates' leakage) | 17.48 | 256 | 4.48 |
| sram_precharge (one column, on) | 6.0e-05 | 16 | 0.00 |
| sram_wdrv (one column, idle) | 684.1 | 16 | 10.95 |
| its bitlines (the off pull-downs and footer) | 740.4 | 16 | 11.85 |
| sram_sa (one column, reset; the SR latch's pfet_01v8 at L 0.18 um) | 2782.9 | 16 | 44.53 |
| sram_decoder | 1283.4 | 1 | 1.28 |
| sram_timing (with the SAE driver's pfet_01v8 at L 0.18 um) | 4821.5 | 1 | 4.82 |
| sram_ctrl (22 flip-flops and gates, kit cells) | 8177.3 | 1 | 8.18 |
| sum | | | 102.0 (0.398 nA a bit) |

The standby bench, on the whole macro with 16 extracted columns, gives 0.398 nA a bit (standby.na_per_bit in
the clean-clone CI run, ff, 1.98 V, 85 C): the split adds up to the whole within its rounding. The split
before C7 (39.5 nA against the macro's 55.3 nA) lacked the two bitline lines.

That table is from the Yosys netlist of the logic. With the routed logic (issue 7) the split is in
doc/datasheet.md, section 7, and no longer adds up to the whole (pending: standby_split).

## Second review (issue 4)

| case | what was done | shown by | status |
|---|---|---|---|
| 1 No binding row sees sense-amplifier offset | two rows of the project's configuration: sa_offset bounds the offset's sigma (30 fixed-seed mismatch samples at every corner, 1.4 V; benches/saoffset.sp, a bisection on one amplifier) to 40 mV, and split_at_sae holds the bitline split at SAE to 6 x 40 = 240 mV at every corner, 1.4 and 1.98 V, both temperature ends (a read added to the nbl bench); T3 (t3_sense) times SAE against the moment the split reaches 240 mV | saoffset.sa_offset_mv, nbl.split_sae_mv, nbl.t3_slack_ns | fixed; the offset at 1.98 V is not measured (the rows hold the 1.98 V split to the 1.4 V bound) |
| 2 WDE may fall while the boost still holds | WDE = WR & ((CK & CKD) \| KICKD): it falls only after KICK has fallen and a delay, so the footers conduct before the pull-down gates fall; nbl's depth window runs from WDE rising until the precharge comes on; T5's precharge-on step is lengthened to 5 ns as the case suggests | nbl: depth_mv, t4_slack_ns ("WDE falls after the footer conducts") | fixed in the circuit; the T4 margin is under 150 ps at 1.98 V (row t4_kick, pending) |

## Review of the first circuit (C1 to C7)

| finding | failing case | fix taken | shown by | status |
|---|---|---|---|---|
| C1 SAE waits for a full-swing bitline | ss, 1.4 V, -20 C: split at SAE 1.37 V, read access 5.73 ns, 316.8 uW | SAE = RD & CK & (RWS \| SAE) in one complex gate and a strong pfet_01v8 driver (L 0.18 um, 14 um) off the replica wordline, with a poly-resistor delay for T3's 150 ps at 1.98 V; CKD from a replica register (toggle flip-flop, latch, XOR, a copy of the static predecoder, an RC) in place of the long-channel chain; the StrongARM's input pair 3 um and latch NMOS 2 um; the SR latch's read-edge PMOS pfet_01v8 at L 0.18 um | rows split_at_sae, t3_sense, sa_offset, read_access, active_power (README) | split (705 mV least), T3 (0.156 ns) and sa_offset (25.9 mV) met; read_access 5.83 ns and active_power 489.8 uW missed (pending; doc/attempts/) |
| C2 the assist rescues no write that needs it | fs, 1.4 V, 85 C: a resisting cell charged VNEG for 0.4 to 0.7 ns before the kick | the footer gate is driven from the kick chain itself, one stage before the kick inverter's input (KICK -> KD -> KDB -> FG -> K4 -> KICKB), so FG is below 50% before KICKB starts to fall by construction; the fixed footer lead of T4 is replaced by the project row t4_footer_first (>= 0 ns); a project row write_stress with benches/stress.sp (a stress cell, flip voltage -44 mV at fs, 1.4 V, 85 C) and write_stress_needs_assist | rows t4_kick, t4_footer_first, write_stress, write_stress_needs_assist | footer ordering met; write_stress missed at fs (three attempts: doc/attempts/write_stress.md); not written without the assist where its flip voltage is below 0 V: met |
| C3 T1 without an address change; no bound on a wrong-row pulse | nbl accessed address 0 only | nbl toggles all four address bits (0 and 15, 5 and 10) with opposite data in the row it leaves; T1 includes the predecoder outputs (PH0-3, A0B, A1B); the peak of every unselected wordline in every cycle is printed (wl_peak_mv) | rows t1_registers, wl_unselected (project row, 50 mV); held_cells must be 16 or the nbl run fails; tests/test_orderings.py (a late predecoder, a wrong-row pulse) | met |
| C4 the disturb row can pass with no negative bitline | disturb saved only CLK and Q | the deck saves every bitline and the 240 unselected cells; the post fails the run unless every write's driven bitline goes below -100 mV (prints disturb_depth_mv); cells_held counts a cell only when its node held and its read was right; reads alternate with row 0 (the inverse) so Q toggles on each | row disturb | met: 240 cells held, every write's driven bitline at -181 mV or deeper, ff, 1.98 V, 85 C |
| C5 the post scripts have no tests | - | the orderings moved to benches/orderings.py; tests/test_orderings.py (known slacks, a kick before the footer gives a negative slack, a late predecoder, a wrong-row pulse, the worst access in either order, one flipped bit, a missing edge and a missing net fail), tests/test_march_post.py and tests/test_nbl_post.py (a known dip, a doubled and a reversed supply current, a missing column) on synthetic runs (tests/synth.py) | pytest | met |
| C6 the worst read nearly absent | 30 of 32 march reads followed a same-data write or a read | march: after the reads of rows 0, 5, 10 and 14 of its last phase the word just read is written back, so the next read follows a write of the opposite data and changes Q (bits_ok still counts 512 bits); nbl: every read follows a write of the opposite data and changes Q | rows march_corners, read_access; nbl read_ok | met: 512 bits at every corner; every nbl read right |
| C7 the standby split leaves out the bitlines | the leakage bench tied the bitlines to an unreported source | the cell's and the write driver's bitlines have their own sources, reported as leak_cell_bitlines_pa and leak_wdrv_bitlines_pa | benches/leakage.sp; the split below | met with the Yosys netlist of the logic (the split 0.398 nA a bit, as the whole macro); open since the routed logic: the split adds to 0.407 nA a bit against the macro's 0.455 (pending: standby_split; failures, item 36) |

## Review of the drawn column and of revision 2 (D1 to D12, E1 to E8)

Each finding of the shared design review's last two rounds, with its severity, the failing case, the fix
taken here and the run or test that shows it. "nbl" is `signoff sim signoff/sram16x16.toml nbl` at all 20
points (five corners, 1.4 and 1.98 V, -20 and 85 C) on commit 9858b34, 16 extracted columns' loads and the
routed logic; "march" is the march at one point on the commit named; figures are extracted unless named.

| finding | severity | failing case | fix taken | shown by | status |
|---|---|---|---|---|---|
| D1 a read waits for the registers | serious | ss, 1.4 V, -20 C: WLEN 2.6 to 2.8 ns after CLK, read access 5.81 ns | sram_ctrl is 22 latches open while OPEN is high (the low phase, once the access has ended); the address is decoded before CLK rises; WLEN rises from CK (once PRE_B is high, E1) with no delayed clock; T1 timed with the inputs at the datasheet's setup time; T8 a project row | march at ss, 1.4 V: 3.6846 ns at -20 C (da8e222), 3.3615 ns at 85 C (8edbab4); nbl: t1_registers 1.234 ns, t8_open 0.167 ns, wl_unselected 1.2 mV with inputs changing right after CLK falls, at the hold time and in an ME-low cycle | fixed |
| D2 active power 495 uW | serious | march at tt: a read 7.8 pJ, a write 11.5 pJ; split at SAE 0.71 to 1.17 V | energy bench with one ammeter a block (benches/energy.sp); SAE and the read wordline's close from a replica bitline (four cells, sram_timing); the kick delay shared in the timing block; the replica register gone | energy bench at tt (9858b34): 485.8 uW, table in doc/datasheet.md section 7; march at tt (8edbab4): 485.1 uW | open: pending after three attempts (doc/attempts/active_power.md); the split at SAE is still 1.05 to 1.88 V, since the trip's detector, WLEN and the decoder are eight gates long |
| D3 the model's Vmin | serious | vmin_model at the search's floor, extrapolated | not taken here | - | open: issue 12 |
| D4 the flow's setup check mixes SPICE and Liberty | serious | -0.80 ns against SPICE strobes | flow/sram_ctrl.sdc times pin to latch to decoder against the next CLK edge plus CLK-to-WLEN (measured on nbl) less 150 ps; OPEN a clock with the timing block's latencies; hold against OPEN's fall | `flow/run_flow.sh` (2968c65's SDC): setup slack 0.530 ns, hold slack 0.009 ns, no violation | fixed |
| D5 BL and BLB loaded unequally | moderate | BLB writes 11 to 20 mV deeper | the FG lane moved to the driver's centre line, the kick chain's lanes mirrored in pairs (layout/sram_wdrv.tcl); a project row nbl_polarity (<= 5 mV) | nbl: polarity_gap_mv at most 1.39 mV; column bench: at most 0.60 mV at its 12 points | fixed |
| D6 the sense amplifier's pairs only mirrored | moderate | single devices placed mirrored | input pair and latch NMOS each two halves a side, common-centroid (dummy, a, b, b, a, dummy) with dummies at the row ends (netlist/sram_sa.spice, layout/sram_sa.tcl) | `signoff run signoff/sram_column.toml`: SIGNOFF PASS (DRC, LVS, extraction, column_nbl_depth); saoffset: sigma 15.5 to 24.7 mV at the five corners (sa branch), 20.0 mV at sf on 9858b34 | fixed |
| D7 the nbl bench understates the control loads | moderate | 6.3 fF a stand-in column on SAE against 7 fF of wire alone | each port's load measured on the extracted column (benches/column_loads.sp at tt) and typed into benches/gen_macro.py: SAE 10.4, KICK 11.5, WDE 4.5, PRE_B 4.6, DIN 7.6, a wordline 2.8 fF | nbl rows above | fixed |
| D8 the replica register is another cell | minor | clkbuf_4 and dfxtp_1 against the routed cells | the replica register and CKD are gone (revision 2) | netlist/sram_timing.spice | fixed |
| D9 wordline driver and output path slow | moderate | ss, 1.4 V, -20 C: WL rise 0.58 ns, SAE to Q 0.79 to 0.93 ns | row driver PMOS 8 um, PL driver PMOS 6 um, row NAND2 NMOS 1.5 um; the sense amplifier's Q is its NAND latch node (no output inverter) | nbl at ss, 1.4 V, -20 C: WLEN to WL 50% 0.79 to 0.80 ns (budget 1.0), WL 10-90% 0.31 ns (0.4), SAE to Q 0.70 to 0.77 ns (0.9); CLK to WLEN 1.15 ns and WL to SAE 1.05 ns are over their stage budgets (0.75 and 0.72 ns) | fixed for the three budgets it names; read access met with 1.3 ns to spare |
| D10 no guard ring on VNEG | minor | junctions forward biased by up to 0.25 V | p+ ring tied to VSS around the footer, both pull-downs and the NOR pull-downs | `signoff run signoff/sram_column.toml`: DRC and LVS pass | fixed |
| D11 CI too heavy | serious | 430 CPU-minutes | not taken here | - | open: issue 12 (pending: ci_budget) |
| D12 the stress cell and a static margin | minor | write_stress 0 at fs | not taken here | stress at fs, 1.4 V (9858b34): 0 cells, as before | open: issue 12 (pending: write_stress) |
| E1 T2 cannot hold once WLEN rises from CK | serious | PRE_B 90% about 0.9 ns after WLEN at ss | PRE_B's rise from its own early tap off CKN (a 30 um hvt PMOS into the 48 precharge gates), and WLEN waits for PRE_B through a high-threshold detector and a poly RC (PBD) | nbl: t2_precharge 0.196 ns (ff, 1.98 V, -20 C) | fixed |
| E2 the flow cannot meet a 0.8 ns setup | serious | dlxtp_1 1.5 to 2.1 ns D to Q at ss_n40C_1v40 | setup a datasheet figure, 2.0 ns, the SDC's input delay and the benches' input edges; the SPICE sweep gives 0.945 ns | flow: setup slack 0.530 ns; `make input-timing`: setup 0.945 ns, hold 0.668 ns at ss, 1.4 V, -20 C | fixed |
| E3 the named energy cuts do not reach 300 uW | serious | about 367 uW estimated | the read wordline closes from the trip (TRIP pulls WLEN down); the energy table names the rest | energy bench: see D2 | open with D2 |
| E4 SAE to Q budget | moderate | 0.78 to 0.92 ns at 700 mV | 0.9 ns budget; the output inverter removed | sadelay (sa branch): 0.82 ns at a 300 mV split; nbl: 0.70 to 0.77 ns | fixed |
| E5 the latches reopen in an ME-low cycle | moderate | an input changed after hold starts a read mid-cycle | OPEN = CKN & ENDED: low through every high phase | nbl cycle 7 (ME low, inputs changing 1 ns after CLK rises): t8_open holds, wl_unselected 1.2 mV | fixed |
| E6 hold is worst where the latches close latest | moderate | no sweep at ss, 1.4 V, -20 C | `make input-timing` sweeps there too; nbl cycle 5 changes its inputs at the hold time (1.0 ns) | input-timing at ss, 1.4 V, -20 C: hold 0.668 ns; nbl: every read right at all 20 points | fixed |
| E7 the bench table's CPU lines | moderate | 221 against 200 CPU-minutes | not taken here | - | open: issue 12 |
| E8 stale text | minor | - | fixed in the plan | - | fixed |

## Notes for the lock's owner (found here, not changed here)

- In this kit's model library the section "sf" makes nfet_01v8 fast and pfet_01v8_hvt slow (Idsat at 85 C,
  1.4 V, W 0.42 um: n 120 uA, p 18 uA, against tt 96 and 27 uA; hand runs of the margins bench), so "sf" is the
  weakest read and "fs" the hardest write, the reverse of the lock's comments and of R5's wording. Both run at
  85 C, so no row loses its worst case; the comments are the lock's to correct.
- The margins bench finds the flip voltage by a 14-step bisection of operating points (0.5 mV bracket)
  rather than a swept bitline: under ngspice's hsa mode every .dc point was a cold start and a sweep cost
  120 to 160 s a run. The figure is the same bitline voltage at which the cell flips with the wordline high.

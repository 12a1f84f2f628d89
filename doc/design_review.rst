=============
Design review
=============

Each finding of the design review of the architecture ("sram16x16 — design review") and of the second
review (issue 4) has one line here: the case that fails, its severity, the fix taken or the reason for none,
the test or run that covers it, and its status. Severity is the review's own; the first review filed R1 to R8 as serious and
graded neither the second review's cases nor C1 to C7.

Unless a line names another run, figures are those of the clean-clone CI run of commit 2445f51
(``.ci/run``: ``make test``, then ``signoff run`` on ``signoff/sram16x16.toml`` and
``signoff/sram_column.toml``; ``doc/datasheet.md``, section 6). "Extracted" means 16 extracted columns with
the decoder, timing block and routed logic as schematics; "nbl" is the nbl bench at its 20 points (five
corners, 1.4 and 1.98 V, -20 and 85 C). Open items stand in ``signoff/pending``.


First review (R1 to R8)
=======================

.. list-table::
   :header-rows: 1
   :widths: 14 8 22 26 18 12

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R1 The kick lands on a bitline not yet discharged
     - serious
     - sf or ss, 1.4 V: the kick fires with the driven bitline up to 140 mV; depth about -15 mV
     - KICK waits in ``sram_timing`` until the driven bitline is within 1% of VDD of VSS; the footer turns
       off first (C2)
     - rows t4_kick (0.171 ns) and nbl_depth (-126.4 mV), extracted
     - fixed
   * - R2 The selected cell drains the boost; the kick is not ordered against the wordline
     - serious
     - sf or ss, 1.4 V: a flipping cell holds the bitline near -20 to -80 mV
     - KICK from a replica of the decoder path with a dummy wordline of 32 pass-gate loads, after the
       wordline's 90%; MIM sized with the cell flipping, four reservoir MIMs; the margins bench takes the
       driven level from a transient with its cell attached
     - rows nbl_depth, t4_kick; wm_assist (314.6 mV, 3 sigma, schematic)
     - fixed; a cell that resists the write is C2
   * - R3 The low phase cannot hold the delayed falling edges and the precharge
     - serious
     - any access after any access, 1.4 V, ss or fs: the precharge ends past the next edge
     - every falling edge from CK; CKN pulls WLEN down directly; the precharge stack 8 um (failures 54)
     - row t5_low_phase (0.156 ns at ss, 1.4 V, -20 C), extracted
     - fixed
   * - R4 Precharge, write driver and data not ordered
     - serious
     - fs, 1.4 V, 85 C: the pull-down fights the precharge; a late D_Q discharges the wrong bitline
     - PRE_B rises from an early tap off CKN; WLEN and WDE wait for PBD, PRE_B past a detector and an RC;
       PRE_B falls only after RWLD and WDED
     - rows t1_registers (1.234 ns) and t2_precharge (0.196 ns), extracted
     - fixed
   * - R5 The hardest write is hot; the mismatch rows ran cold
     - serious
     - sf, 1.4 V, 85 C
     - the lock's sf corner at 85 C; the crossings outside CI (``make crossings``); the model prints P_bit
       over supply at every corner
     - ``doc/crossings.md``; ``doc/datasheet.md``, section 9
     - met at the crossings, whose nbl, column, saoffset and stress figures predate the routed logic
   * - R6 The macro simulated other logic than the one built
     - serious
     - ss, 1.4 V and ff, 1.98 V, -20 C: the clock tree and the SDC's missing loads leave T1 untimed
     - the routed netlist of the stock flow is simulated (``make ctrl``); the SDC loads each output and
       times it against T1; setup and hold at the pins from a sweep (``make input-timing``)
     - rows t1_registers, flow_setup_slack (0.530 ns), flow_hold_slack (0.009 ns); input timing at ss,
       1.4 V, -20 C on 8edbab4: setup 0.945 ns, hold 0.668 ns
     - fixed (with D4 and E2)
   * - R7 The CI budget does not close
     - serious
     - 164 CPU-minutes planned with no line for the faults or the drawn column
     - every bench's CPU time measured in one whole run
     - ``doc/ci-budget.md``: 403.9 CPU-minutes, 65.1 minutes on 8 cores
     - open with D11
   * - R8 The standby split does not add up
     - serious
     - 3.5 nA a bit designed against parts that sum to 1.1 uA, on mixed bases
     - each block's leakage from one run (``benches/leakage.sp``); pfet_01v8 only where it is on in
       standby (failures 12)
     - row standby_leakage (0.4038 nA a bit); split 103.0 nA against the standby bench's 103.4 nA on
       9858b34 (``doc/datasheet.md``, section 7)
     - fixed


Second review (issue 4)
=======================

.. list-table::
   :header-rows: 1
   :widths: 14 8 22 26 18 12

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - Case 1 No binding row sees the sense amplifier's offset
     - not graded
     - the split at SAE was bounded by no row
     - rows sa_offset (sigma <= 40 mV, ``benches/saoffset.sp``) and split_at_sae (>= 240 mV, a read in
       nbl); T3 times SAE against the 240 mV point
     - rows sa_offset (24.7 mV, schematic), split_at_sae (1049 mV), t3_sense (0.235 ns)
     - fixed; the offset at 1.98 V is not measured
   * - Case 2 WDE may fall while the boost still holds
     - not graded
     - WDE falls before the footer conducts again
     - WDE = WR & (CK & PBD | !FOOT): FOOT replicates the footer gate with its loads (failures 27, 28)
     - row t4_kick (WDE after the footer conducts), extracted
     - fixed


First circuit (C1 to C7)
========================

.. list-table::
   :header-rows: 1
   :widths: 14 8 22 26 18 12

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - C1 SAE waits for a full-swing bitline
     - not graded
     - ss, 1.4 V, -20 C: split at SAE 1.37 V, read access 5.73 ns, 316.8 uW
     - SAE from a replica bitline's trip (revision 2) with a pfet_01v8 driver at L 0.18; sense pairs sized
       for the offset (failures 22, 24, 29)
     - rows split_at_sae, t3_sense, sa_offset, read_access (3.802 ns), active_power
     - fixed but for active_power, open with D2
   * - C2 The assist rescues no write that needs it
     - not graded
     - fs, 1.4 V, 85 C: a resisting cell charges VNEG before the kick (failures 17)
     - the footer gate from the kick chain (KICK, FG, K4, KICKB); row t4_footer_first; the stress cell and
       rows write_stress, write_stress_needs_assist
     - rows t4_footer_first (0.047 ns), write_stress (0 cells at fs), write_stress_needs_assist (met)
     - open: write_stress, with D12
   * - C3 T1 timed without an address change; no bound on a wrong-row pulse
     - not graded
     - nbl accessed address 0 only
     - nbl toggles every address bit; T1 includes the predecoders; row wl_unselected
     - rows t1_registers, wl_unselected (1.2 mV); ``tests/test_orderings.py``
     - fixed
   * - C4 The disturb row can pass with no negative bitline
     - not graded
     - the disturb deck saved only CLK and Q
     - the deck saves the bitlines and the 240 cells; every write must go below -100 mV; reads alternate
       with the inverse row
     - row disturb (240 cells at ff, 1.98 V, 85 C)
     - fixed
   * - C5 The post scripts have no tests
     - not graded
     - a sign flip in the power or a swapped edge passes pytest
     - known-answer tests on synthetic runs (``tests/synth.py``)
     - ``tests/test_orderings.py``, ``test_march_post.py``, ``test_nbl_post.py``; pytest (114 passed)
     - fixed
   * - C6 The worst read, after a write of the opposite data, nearly absent
     - not graded
     - 30 of the march's 32 reads follow a same-data write or a read
     - the march writes back each word it read in its last phase; every nbl read follows an opposite write
     - rows march_corners (512 bits), read_access, nbl_function (0 errors)
     - fixed
   * - C7 The standby split leaves out the bitlines
     - not graded
     - the split summed to 39.5 nA against the macro's 55.3 nA
     - the bitlines of the cell and the write driver on sources of their own
     - ``benches/leakage.sp``: 103.0 nA against 103.4 nA on 9858b34 (failures 57)
     - fixed


Drawn column and revision 2 (D1 to D12, E1 to E8)
=================================================

Issue 12 took D3, D11, D12 and E7; figures of those lines come from the clean-clone CI run of 0845d3f unless
they name another run.

.. list-table::
   :header-rows: 1
   :widths: 14 8 22 26 18 12

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - D1 A read waits for the registers
     - serious
     - ss, 1.4 V, -20 C: WLEN 2.6 to 2.8 ns after CLK, read access 5.81 ns
     - input latches open in the low phase (OPEN); the address decoded while they are open; WLEN from CK;
       T1 at the datasheet's setup time; row t8_open
     - rows read_access (3.802 ns), t1_registers, t8_open (0.167 ns), wl_unselected
     - fixed
   * - D2 Active power 495 uW against 300 uW
     - serious
     - march at tt: a read 7.8 pJ, a write 11.5 pJ
     - energy bench with one ammeter a block; SAE and the read wordline's close from a replica bitline;
       the kick delay shared in the timing block; three attempts (``doc/attempts/active_power.md``)
     - row active_power (485.1 uW); energy bench on 9858b34: 485.8 uW
     - open (pending: active_power)
   * - D3 The model's Vmin contradicted by transistors
     - serious
     - vmin_model at the search's floor, 1.0 V, extrapolated
     - the model reports Vmin only at a supply where its decks ran and worked: at tt an access deck (timing
       block, decoder, one column) screens 1.0 to 1.4 V in 50 mV steps; cells and sense amplifiers run at the
       lowest working supply; P_sense from the offsets and split measured there; a failing deck is yield 0
     - vmin_model 1.1 V (model, tt; 1.05 V fails: the write's wordline passes 90% after CLK falls); the
       march at 1.1 V reads 512 of 512 bits (``doc/datasheet.md``, section 9.1); known-answer tests
       ``tests/test_model_search.py``, ``tests/test_model_access.py``
     - fixed
   * - D4 The flow's setup check mixes SPICE and Liberty
     - serious
     - -0.80 ns against SPICE strobes
     - the SDC times pin to latch to decoder against the next CLK edge plus CLK to WLEN, less 150 ps; OPEN
       a clock with the timing block's latencies
     - rows flow_setup_slack (0.530 ns), flow_hold_slack (0.009 ns)
     - fixed
   * - D5 BL and BLB loaded unequally
     - moderate
     - writes on BLB 11 to 20 mV deeper
     - FG lane in the driver's centre, the kick chain's lanes mirrored, KICKB outermost (failures 45)
     - row nbl_polarity (1.39 mV); column bench 0.60 mV at its 12 points
     - fixed
   * - D6 The sense amplifier's pairs only mirrored
     - moderate
     - single devices placed mirrored
     - pairs split in halves, common-centroid with end dummies (failures 41)
     - ``signoff run signoff/sram_column.toml``: SIGNOFF PASS; row sa_offset (24.7 mV)
     - fixed
   * - D7 The nbl bench understates the control loads
     - moderate
     - 6.3 fF a stand-in column on SAE against 7 fF of wire alone
     - each port's load measured on the extracted column (``benches/column_loads.sp``)
     - the nbl rows
     - fixed
   * - D8 The replica register is another cell
     - minor
     - clkbuf_4 and dfxtp_1 against the routed cells
     - the replica register removed (revision 2)
     - ``netlist/sram_timing.spice``
     - fixed
   * - D9 Wordline driver and output path slow
     - moderate
     - ss, 1.4 V, -20 C: WL rise 0.58 ns, SAE to Q 0.79 to 0.93 ns
     - row driver PMOS 8 um, PL driver PMOS 6 um; Q is the SR latch node
     - nbl at ss, 1.4 V, -20 C: WL 10-90% 0.31 ns, SAE to Q 0.70 to 0.77 ns
     - fixed for its three budgets; CLK to WLEN and WL to SAE over theirs
   * - D10 No guard ring on VNEG
     - minor
     - junctions forward biased by up to 0.25 V
     - p+ ring to VSS around the devices on VNEG
     - ``signoff run signoff/sram_column.toml``: DRC and LVS
     - fixed
   * - D11 CI too heavy
     - serious
     - 430 CPU-minutes
     - kick_early reruns a short bench of its own (faults 22 to under 4 CPU-minutes); the model's sense
       amplifiers take coarser steps; three cheaper march steps tried, each moves t_access by more than
       10 ps somewhere (``doc/attempts/ci_budget.md``); a whole-macro run's 2.4 GB is the kit's per-instance
       model cards (0.78 MB a MOSFET)
     - clean-clone CI run of 0845d3f: 68.3 minutes, 472.8 CPU-minutes, 2.43 GB (``doc/ci-budget.md``)
     - open (pending: ci_budget); the march is 336 of the 472.8 CPU-minutes
   * - D12 The stress cell and a static margin
     - minor
     - write_stress 0 at fs
     - the reach bench (``benches/reach.sp``, ``make reach``) finds the most negative flip voltage that the
       assist writes at each corner, printed beside the static margin
     - reach +11.8 to +53.2 mV at the five corners, 1.4 V, both ends (schematic; ``doc/datasheet.md``,
       section 10.1)
     - stated; write_stress stays pending: the undriven bitline floats in a write (failures 61)
   * - E1 T2 cannot hold once WLEN rises from CK
     - serious
     - ss: PRE_B's 90% about 0.9 ns after WLEN
     - PRE_B from an early tap off CKN (30 um PMOS); WLEN waits for PBD (failures 53)
     - row t2_precharge (0.196 ns)
     - fixed
   * - E2 The flow cannot meet a 0.8 ns setup
     - serious
     - dlxtp_1 1.5 to 2.1 ns D to Q at ss_n40C_1v40
     - setup a datasheet figure, 2.0 ns, used by the SDC and the benches
     - row flow_setup_slack; input timing 0.945 ns at ss, 1.4 V, -20 C
     - fixed
   * - E3 The named energy cuts do not reach 300 uW
     - serious
     - about 367 uW estimated
     - the read wordline closes from the replica's trip; the energy table names the rest
     - row active_power; the energy bench
     - open with D2
   * - E4 SAE to Q budget
     - moderate
     - 0.78 to 0.92 ns at a 700 mV split
     - budget 0.9 ns; the output inverter removed (failures 42)
     - sadelay: 0.82 ns at 300 mV; nbl: 0.70 to 0.77 ns
     - fixed
   * - E5 The latches reopen in an ME-low cycle
     - moderate
     - an input changed after hold starts a read mid-cycle
     - OPEN = CKN & ENDED, low through every high phase
     - nbl's ME-low cycle: rows t8_open, wl_unselected
     - fixed
   * - E6 Hold worst where the latches close latest
     - moderate
     - no sweep at ss, 1.4 V, -20 C
     - ``make input-timing`` sweeps there; one nbl access changes its inputs at the hold time
     - input timing: hold 0.668 ns; row nbl_function (0 errors)
     - fixed
   * - E7 The bench table's CPU lines
     - moderate
     - 221 against 200 CPU-minutes
     - each bench's CPU time measured against its line in one clean-clone run
     - ``doc/ci-budget.md``: march 2.8, disturb 2.0, nbl 1.9, margins 1.4 and the model 1.3 times their lines
     - open with D11
   * - E8 Stale text
     - minor
     - T4's and T5's wording, the fault boost_half, logic_slip's edge
     - corrected in the plan
     - the plan
     - fixed

Findings F1 to F5 and G1 to G6 of the design review have no line here yet: revision 3 (issue 15) takes them.


Findings filed as issues
========================

A finding filed as an issue after the reviews has one line here.

.. list-table::
   :header-rows: 1
   :widths: 14 8 22 26 18 12

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - Issue 21 Hold fails at the model's Vmin
     - not graded
     - tt, 1.1 V: inputs changing at the 1.0 ns hold are taken wrong
     - datasheet, sections 4 and 9.1: pin timing stated for 1.4 to 1.98 V
     - documents only
     - documented

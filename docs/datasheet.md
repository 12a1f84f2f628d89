# sram16x16 — datasheet

16-word by 16-bit synchronous single-port 6T SRAM hard macro, SKY130 (sky130_fd_pr devices, ordinary logic
rules), 1.4 to 1.98 V, -20 to 85 C, with a negative-bitline write assist.

Sources. Every figure names where it comes from:
- **extracted**: a bench of the whole macro (or of the timing block, decoder, logic and one column) with
  every column simulated from its drawn and extracted layout; the decoder, the timing block and the logic
  (the routed netlist of the stock OpenROAD flow, as kit cells) are transistor-level schematics with
  estimated wires between the blocks.
- **schematic**: a bench of one block's schematic (margins: one cell with its column's write path;
  saoffset: one sense amplifier; stress: one stress cell with the write path).
- **model**: the Python model (model/sram_model.py), fitted from its own block simulations at the same corner.
- **flow**: OpenSTA and the flow's checks on the routed logic.

Unless a line names another run, a figure is from the clean-clone CI run named in section 6 (`.ci/run`,
which runs `make test`: `signoff run` on signoff/sram16x16.toml and signoff/sram_column.toml).

## 1. Description

One access per clock. The rising edge of CLK registers the address A, the data D, write enable WE and macro
enable ME. The high phase accesses the array (precharge off), the low phase precharges the bitlines. A read
puts the addressed word on Q, which a latch holds until the next read; writes and idle cycles leave Q
unchanged.

The bit cell is sized for read stability: pull-downs 0.84 um, pass gates 0.42 um (cell ratio 2), minimum
high-threshold pull-ups. The writability that this costs is bought back by the negative-bitline assist.
During a write, the write driver first pulls the driven bitline to ground. Its footer then opens, and a
delayed inverter kicks that bitline below ground through a cap_mim_m3_1. The kick is timed from a replica
of the wordline path.

Blocks: sram_ctrl (22 flip-flops, the routed netlist of the stock flow), sram_decoder (two 2-to-4
predecoders, a NAND2 and a driver per row), sram_timing (clock buffer, delayed clock, replica wordline,
the enables WLEN, PRE_B, WDE, KICK, SAE), and 16 × sram_column. Each column holds a PMOS precharge and
equaliser, 16 cells, a write driver with five MIMs, and a StrongARM sense amplifier with an SR latch.

```
A,D,WE,ME ─► sram_ctrl (22 flip-flops: A_Q, D_Q, RD, WR) ─ A_Q[3:0] ─► sram_decoder ─ WL[15:0] ────┐
CLK ─┬─────► (register clock)           RD,WR          ▲ WLEN                                     ▼
     └─────► sram_timing (CK, CKD, replica wordline) ─ WLEN, PRE_B, WDE, KICK, SAE ─► 16 × sram_column ─► Q[15:0]
              sram_ctrl D_Q[15:0] ────────────────────────────────────────────────────► (DIN of each)
sram_column = sram_precharge + 16 × sram_cell + sram_wdrv (NBL boost) + sram_sa (StrongARM + SR latch)
```

## 2. Pins

| pin | direction | function |
|---|---|---|
| CLK | in | The rising edge registers A, D, WE and ME. High phase: access. Low phase: precharge. Stop it low for standby: a clock held high holds the access open with the wordline high. |
| ME | in | Macro enable. 0: no wordline rises, nothing is written and Q holds. |
| WE | in | With ME = 1: 1 writes D to word A, 0 reads word A to Q. |
| A[3:0] | in | Word address. |
| D[15:0] | in | Write data. |
| Q[15:0] | out | Read data, latched; held through writes and idle cycles. |
| VDD, VSS | supply | One supply, 1.4 to 1.98 V. |

Test conditions of every bench:
- Every input is driven from a sky130_fd_sc_hd__buf_2 on a bench supply, fed by a source with 100 ps edges.
- Inputs change 5 ns before CLK rises.
- Each Q drives a sky130_fd_sc_hd__inv_2 input and 5 fF.

## 3. Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.4 | 1.8 | 1.98 | V |
| temperature | -20 | 25 | 85 | C |
| clock frequency (benches) | | 50 | | MHz |
| clock high phase (benches) | | 10 | | ns |

Corners simulated (locked):

| corner | process | VDD | temperature | notes |
|---|---|---|---|---|
| tt | tt | 1.8 V | 25 C | |
| ss | ss | 1.4 V | -20 C | |
| ff | ff | 1.98 V | 85 C | |
| sf | sf (fast NMOS, slow PMOS) | 1.4 V | 85 C | weakest read |
| fs | fs (slow NMOS, fast PMOS) | 1.4 V | 85 C | hardest write |

Rows that name a supply or a temperature set them at each corner.

## 4. Timing

```
CLK    ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾‾‾‾
A,D,WE =X== valid ==X======================================X== next
          |<-tsu->|<-th->|
WLEN   ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________     (from the delayed clock; falls with CLK)
WL     __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________     (addressed row only)
PRE_B  ‾‾‾\__(off)________________________/‾‾‾‾ precharge ‾‾‾‾‾     (low = precharge on)
SAE    ___________________/‾‾‾‾‾‾‾‾‾‾\_________________________     (read)
Q      =====================X==== new word, latched ============
WDE    _______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________     (write)
KICK   ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________     (write: replica wordline; bitline below 0 V)
```

Every falling edge comes from CLK falling. The orderings T1 to T5 of the architecture are each held with
150 ps of margin at every corner, supply and temperature. The nbl bench times them on the extracted
column; the rows and their worst figures are in section 6.

Read access, CLK rising to Q, worst bit of every read (march, extracted), is in section 6, row read_access.

Input setup and hold at the pins. Times run from the CLK pin's crossing of VDD/2 to the input pin's
crossing of VDD/2. A negative hold means the input may change that long before the edge.
- Source: `make input-timing` (benches/input_timing.sp, outside CI), on the timing block, the decoder and
  the routed logic with the 16 columns' loads as capacitors.
- Each input's change is swept across the edge in 25 ps steps.
- A change counts as taken only when:
  - the register took it cleanly at every edge of the sweep, and
  - no wordline but the addressed one rose above 50 mV in that access (design review R6).

| pin group | setup, ff 1.98 V -20 C (ns) | setup, ss 1.4 V 85 C (ns) | hold, ff 1.98 V -20 C (ns) | hold, ss 1.4 V 85 C (ns) |
|---|---|---|---|---|
| A[3:0] | -0.022 | -0.072 | 0.078 | 0.193 |
| D[15:0] | -0.022 | -0.072 | 0.078 | 0.193 |
| WE | 0.075 | 0.252 | 0.027 | -0.051 |
| ME | 0.046 | 0.253 | 0.027 | -0.052 |
| every pin (datasheet figure) | | **0.253** | | **0.193** |

Commands (`make input-timing` runs both; 2026-12-25, on the design of the commit that records them, with the
routed logic):
- `signoff sim signoff/sram16x16.toml inputs --corner ff --at vdd=1.98 --at temp=-20 --out build/inputs_ff`
- `signoff sim signoff/sram16x16.toml inputs --corner ss --at vdd=1.4 --at temp=85 --out build/inputs_ss`

Reading the table:
- The address and data pins go straight to flip-flops behind the clock buffer. Their setup is negative and
  their hold positive: the clock reaches the flip-flops after the pin.
- ME and WE pass a gate (RD = ME & !WE, WR = ME & WE) before their flip-flops.
- Figures are on the sweep's 25 ps grid at the PWL sources, read at the pins; both are rounded to the safe side.
- With the margin the benches use (inputs change 5 ns before CLK and hold 15 ns), every pin is inside its
  window by more than 4.7 ns.

## 5. Area

| item | area | source |
|---|---|---|
| one column, drawn (8.00 x 86.65 um) | 693.2 um2 | signoff's sram_column.area_um2, extracted layout |
| 16 columns | 11,090 um2 | 16 x the drawn column |
| decoder, timing block, logic | about 1,750 um2 | estimate, not drawn: decoder about 750 um2 (16 rows at the 2.245 um cell pitch, about 15 um wide, plus the predecoders), timing block about 400 um2, logic about 600 um2 placed |
| macro | about 12,900 um2 (0.013 mm2) | estimate, before routing between the blocks |

![the drawn column, turned on its side: precharge and 16 cells (left), write driver with its five MIMs, sense amplifier (right)](plots/sram_column.png)

(docs/plots/column_layout.py draws the column from build/layout/sram_column.gds; `make plots`.)

## 6. Characteristics

Source of this table: the clean-clone CI run of commit b56c448 (`.ci/run`, 2026-12-26: `make test`, then
`signoff run` on signoff/sram16x16.toml and signoff/sram_column.toml), 59.5 minutes on 8 cores. Verdicts: SIGNOFF
OPEN for sram16x16, where everything that failed stands in signoff/pending; SIGNOFF PASS for sram_column.
signoff prints every macro row "on the schematic", since not every block is drawn; the source column says what
each bench simulates. 3sigma is the mean less three sigma of fixed-seed mismatch samples.

In that run the march integrates by the trapezoidal rule. At ss, 1.4 V, 85 C that moved read access from
4.913 ns (gear, the CI run of 4898806) to 5.051 ns (+138 ps), and active power from 495.1 to 504.3 uW. At
-20 C it moved read access by only 9.7 ps. The march is back on gear in the commit that follows that run; for the design as committed, the march's
figures are those of the gear run of 4898806 (docs/ci-budget.md; docs/failures.md, item 37).

| row | limit | worst | where (corner, supply, temperature) | source | status |
|---|---|---|---|---|---|
| march_corners: checkerboard and inverse written and read back (16 words x 16 bits x 2), every corner, both temperature ends, 1.4 V | >= 512, <= 512 bits | 512 bits | tt temp=-20 vdd=1.4 | extracted | met |
| march_typical: checkerboard and inverse written and read back at the typical corner | >= 512, <= 512 bits | 512 bits | tt | extracted | met |
| read_access: read access, clock edge to latched output, worst bit of every read; extracted column once drawn | <= 5 ns | 5.8158 ns (5.0512 to 5.8158) | ss temp=-20 vdd=1.4 | extracted | missed |
| rsnm: read static noise margin (butterfly), mean minus three sigma of 100 mismatch samples, 1.4 V | >= 60 mV | 183.15 mV (183.15 to 415.22) | sf vdd=1.4, 3sigma of 100 samples | schematic | met |
| wm_assist: write margin with the assist (flip bitline voltage less the driven low level), mean minus three sigma, 1.4 V | >= 100 mV | 313.31 mV (313.31 to 887.33) | fs vdd=1.4, 3sigma of 100 samples | schematic | met |
| wm_no_assist (stretch): write margin without the assist, printed beside wm_assist | printed (stretch) | 298.34 mV (158.53 to 733.61) | tt vdd=1.4, 3sigma of 100 samples | schematic | measured (stretch) |
| nbl_depth: lowest bitline voltage while a write drives it, every corner, supply and temperature | >= -250, <= -100 mV | -117.82 mV (-224.02 to -117.82) | ff temp=-20 vdd=1.4 | extracted | met |
| disturb: cells of the 15 unselected rows that keep their data while writes drive their bitlines negative | >= 240, <= 240 cells | 240 cells | ff temp=85 vdd=1.98 | extracted | met |
| standby_leakage: macro supply current per bit, clock stopped, wordlines low, bitlines precharged | <= 5 nA | 0.45488 nA | ff temp=85 vdd=1.98 | extracted | met |
| active_power: macro supply power while reads and writes alternate at 50 MHz | <= 300 uW | 504.26 uW | tt | extracted | missed |
| model_wm: model's predicted write-margin mean at 1.6 V less that of 100 transistor samples | >= -15, <= 15 mV | -3.6166 mV (-3.6166 to -1.0294) | fs | model | met |
| vmin_model (stretch): model's lowest supply for 99.9% macro yield | <= 1.3 V | 1 V | tt | model | met (stretch) |
| logic_bench: self-checking bench of the control logic around a behavioural model of the array | <= 0 errors | 0 errors | no corner (RTL run once) | RTL (Icarus) | met |
| logic_reset: logic outputs still unknown in Icarus after the reset sequence | <= 0 outputs | 0 outputs | no corner (RTL run once) | RTL (Icarus) | met |
| flow_violations: routing, DRC and antenna violations of the logic after the stock OpenROAD flow | <= 0 violations | 0 violations | no corner (three Liberty corners) | flow (OpenSTA, routed) | met |
| flow_setup_slack: worst setup slack of the routed logic at the slow and fast corners with a 5% derate | >= 0 ns | -0.8025 ns | no corner (three Liberty corners) | flow (OpenSTA, routed) | missed |
| flow_hold_slack: worst hold slack of the routed logic at the slow and fast corners with a 5% derate | >= 0 ns | 0.3485 ns | no corner (three Liberty corners) | flow (OpenSTA, routed) | met |
| sa_offset: sense-amplifier input offset, sigma of 30 fixed-seed mismatch samples, 1.4 V | <= 40 mV | 25.939 mV (18.037 to 25.939) | tt vdd=1.4, sigma of 30 samples | schematic | met |
| split_at_sae: bitline split when SAE rises, at least 6 x the 40 mV bound on the offset sigma (row sa_offset) | >= 240 mV | 706.66 mV (706.66 to 1501.1) | fs temp=85 vdd=1.4 | extracted | met |
| t1_registers: T1: registers' outputs settled before WLEN and WDE rise | >= 0.15 ns | 0.1735 ns (0.1735 to 0.5537) | ff temp=-20 vdd=1.98 | extracted | met |
| t2_precharge: T2: PRE_B high before WLEN and WDE rise; precharge on only after every wordline is down and WDE low | >= 0.15 ns | 0.1776 ns (0.1776 to 0.74) | ff temp=85 vdd=1.98 | extracted | met |
| t3_sense: T3: SAE rises once the bitline split is 6 sigma of the sense offset (240 mV) | >= 0.15 ns | 0.1558 ns (0.1558 to 0.4318) | ff temp=-20 vdd=1.98 | extracted | met |
| t4_kick: T4: kick after WL 90% and the bitline discharged; release and footer on after WL below 10%, then WDE falls | >= 0.15 ns | 0.163 ns (0.163 to 0.5747) | ff temp=-20 vdd=1.98 | extracted | met |
| t4_footer_first: T4: the footer gate below 50% of VDD before the kick edge starts (KICKB below 90%) | >= 0 ns | 0.0373 ns (0.0373 to 0.1687) | ss temp=85 vdd=1.98 | extracted | met |
| wl_unselected: highest voltage of any unselected wordline in any cycle, with all four address bits changing | <= 50 mV | 0.99 mV (0.36 to 0.99) | ff temp=85 vdd=1.98 | extracted | met |
| t5_low_phase: T5: WL down <= 1.1 ns, WDE/SAE low and precharge on <= 5 ns, precharge <= 4 ns, sum <= 9.55 ns | >= 0.15 ns | 0.2178 ns (0.2178 to 0.8044) | ss temp=-20 vdd=1.4 | extracted | met |
| write_stress: a stress cell (flip voltage -44 mV at fs, 1.4 V, 85 C) written with the assist, every corner, 1.4 V | >= 1, <= 1 cells | 0 cells (0 to 1) | fs temp=-20 vdd=1.4 | schematic | missed |
| write_stress_needs_assist: the stress cell, where its flip voltage is below 0 V, is not written without the assist | >= 0, <= 0 cells | 0 cells | tt temp=-20 vdd=1.4 | schematic | met |
| model_nbl_1v4: model's negative-bitline depth at 1.4 V: -VDD Ck / (Ck + Cg + Cx), MIMs from the netlist, Cx simulated | >= -250, <= -100 mV | -129.6 mV (-151.82 to -129.6) | ff | model | met |
| model_nbl_1v98: model's negative-bitline depth at 1.98 V: -VDD Ck / (Ck + Cg + Cx), MIMs from the netlist, Cx simulated | >= -250, <= -100 mV | -214.29 mV (-214.29 to -182.55) | ss | model | met |
| column_nbl_depth: lowest bitline voltage while the drawn column's write driver drives a write, extracted column | >= -250, <= -100 mV | -119.1 mV (-224.62 to -119.1) | ff temp=-20 vdd=1.4 | extracted column alone | met |

## 7. Power

Active power is row active_power in section 6: the march at tt, 1.8 V, 25 C, 50 MHz, with reads and writes
alternating.

Standby current per bit is row standby_leakage in section 6: ff, 1.98 V, 85 C, clock stopped low, ME low,
wordlines low, bitlines precharged.

Standby split, block by block. Source: benches/leakage.sp, run by
`signoff sim signoff/sram16x16.toml leakage --corner ff` (ff, 1.98 V, 85 C). Each block's schematic sits
alone on its own supply; the logic's and the timing block's clock pulses twice, as in the standby bench, and
the current is averaged over the last 50 ns of 200 ns:

| block | one instance (pA) | instances | in the macro (nA) |
|---|---|---|---|
| sram_cell (one, holding 1) | 62.19 | 256 | 15.92 |
| its bitlines (the pass gates' leakage) | 17.48 | 256 | 4.48 |
| sram_precharge (one column, on) | 6.015e-05 | 16 | 0.00 |
| sram_wdrv (one column, idle) | 684.1 | 16 | 10.95 |
| its bitlines (the off pull-downs and footer) | 740.4 | 16 | 11.85 |
| sram_sa (one column, reset) | 2783 | 16 | 44.53 |
| sram_decoder | 1283 | 1 | 1.28 |
| sram_timing (clocked twice) | 5684 | 1 | 5.68 |
| sram_ctrl (routed netlist: 22 flip-flops, gates, clock buffer, kit cells; clocked twice) | 9496 | 1 | 9.50 |
| sum | | | 104.2 (0.407 nA a bit) |

The standby bench on the whole macro (row standby_leakage) gives 0.455 nA a bit, 116.5 nA. The split above adds to
104.2 nA, so 12 nA is not accounted for by the blocks alone (docs/failures.md, item 36; pending: standby_split).
With the Yosys netlist of the logic, the two agreed.

## 8. Sense amplifier offset (untrimmed)

The StrongARM sense amplifier has no offset trim. Its offset is untrimmed: the sigma of 30 fixed-seed mismatch
samples at 1.4 V is row sa_offset in section 6 (saoffset bench, schematic). The project's row split_at_sae
holds the bitline split when SAE rises to at least 6 times that row's 40 mV bound, at every corner, supply
and temperature.

The model's own 40-instance fits are in section 9.

## 9. Statistical model: P_bit and Vmin against supply

model/run_model.py (bench model; `signoff sim signoff/sram16x16.toml model --corner X`) simulates, at each
corner, at 1.4, 1.6 and 1.98 V:
- 100 cells, each with its own mismatch draw: the butterfly and the flip point of each;
- 40 sense amplifiers: the offset of each (1.4 and 1.98 V only);
- the nominal write path: the driven low level with and without the assist.

It fits a Gaussian to each figure at 1.4 and 1.98 V. It takes each mean and sigma as linear in VDD between
them, and computes:
- P_bit = 1 - (1 - Phi(-mu_R/s_R)) (1 - Phi(-mu_W/s_W));
- P_sense = P(|offset| > 240 mV), the split that row split_at_sae guarantees;
- the yield Y = (1 - P_bit)^256 (1 - P_sense)^16;
- Vmin, the least VDD with Y >= 0.999.

Below 1.4 V the lines are extrapolated. The model's check (row model_wm) compares its WM mean at 1.6 V with
the 100 cells simulated at 1.6 V, with the same draws.

Source: model, from `signoff sim signoff/sram16x16.toml model -j 3 --out build/plots/model` (every corner,
2026-12-25, on the design of the commit that adds this datasheet; `make plots` repeats it). The CI run
prints the same figures; its rows model_wm and vmin_model are in section 6.

| corner | RSNM mu, sigma at 1.4 V (mV) | WM with assist mu, sigma at 1.4 V (mV) | WM without assist mu at 1.4 V (mV) | offset sigma 1.4 / 1.98 V (mV) | log10 P_bit 1.4 / 1.98 V | log10 P_sense 1.4 / 1.98 V | yield at 1.4 V | Vmin (99.9%) | WM at 1.6 V: model, 100 cells, error (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 306.7, 20.9 | 601.3, 53.9 | 457.3 | 24.5 / 35.5 | -28.5 / -67.2 | -21.7 / -10.4 | 100% | <= 1.0 V (search floor) | 736.9, 738.2, -1.33 | 135 |
| ss | 341.3, 21.4 | 553.5, 52.6 | 402.5 | 23.7 / 32.3 | -25.4 / -62.0 | -23.4 / -12.9 | 100% | <= 1.0 V (search floor) | 690.2, 691.2, -1.03 | 130 |
| ff | 281.4, 20.7 | 635.4, 54.0 | 500.5 | 27.5 / 17.0 | -31.5 / -66.1 | -17.4 / -44.4 | 100% | <= 1.0 V (search floor) | 769.5, 772.1, -2.61 | 116 |
| sf | 236.1, 19.9 | 750.4, 50.2 | 603.2 | 35.4 / 16.4 | -32.0 / -53.9 | -10.9 / -46.5 | 100% | <= 1.0 V (search floor) | 886.4, 888.0, -1.61 | 112 |
| fs | 352.9, 21.7 | 462.7, 55.2 | 320.4 | 16.9 / 15.4 | -16.6 / -42.7 | -44.8 / -53.5 | 100% | 1.034 V | 588.6, 592.2, -3.62 | 105 |

Vmin at the floor. At tt, ss, ff and sf the yield still holds 99.9% at 1.0 V, the lowest supply the search
takes, 0.4 V below the lower fit. That figure extrapolates lines fitted at 1.4 and 1.98 V, and states only
that the model sees no failure above it. At fs (hardest write) the extrapolated crossing is 1.034 V. The
stretch row vmin_model (at most 1.3 V at tt) is met by the model.

At 1.98 V, P_sense is larger than P_bit at every corner but fs: the cells' margins grow with supply faster
than the offset's sigma falls, and at tt and ss that sigma even grows (24 to 35 mV) against the fixed 240 mV
split.

The RSNM mean is less straight in VDD than the WM mean: the model's RSNM mean at 1.6 V is 3 to 9 mV off the
100 cells' (rsnm_1v6_error_mv, printed, no row).

![P_bit and P_sense against supply, one curve a corner](plots/pbit.png)

(docs/plots/pbit.py, from the model_pbit.csv that the model bench wrote at each corner; `make plots`.)

![butterfly of the nominal cell at sf, 1.4 V, 85 C](plots/butterfly.png)

(docs/plots/butterfly.py, from the margins bench at sf, 1.4 V, 85 C without mismatch, schematic:
`signoff sim signoff/sram16x16.toml margins --corner sf --at vdd=1.4 --samples 0`.)

## 10. Negative-bitline write assist

The depth of the driven bitline is row nbl_depth in section 6 (nbl bench, extracted) and row
column_nbl_depth (the drawn column alone). The model's charge-sharing prediction is the bench nblmodel:
-VDD Ck / (Ck + Cg + Cx), with the MIMs read from the netlist and Cx from a block simulation.

![one assisted write at fs, 1.4 V, 85 C](plots/nbl_write.png)

(docs/plots/nbl_write.py, from the nbl bench at fs, 1.4 V, 85 C, extracted column:
`signoff sim signoff/sram16x16.toml nbl --corner fs --at vdd=1.4 --at temp=85`.)

The waveform shows a write of 0 into row 0. WDE pulls the driven bitline to ground, the wordline rises, and
the cell flips. The footer gate FG then falls, and KICKB falls one gate later, taking the bitline and VNEG
below ground. The selected cell, now holding 0 on that side, draws the bitline back to ground within about
a nanosecond (design review R2).

## 11. What is not done, and what is not met

- No feedback amplifier and no self-biased block: there is no stability or start-up figure.
- Noise: no noise figure is given.
- Unmet rows stand in signoff/pending with their best figures and attempts (docs/attempts/):
  - read_access
  - active_power
  - write_stress (the project's stress cell)
  - flow_setup_slack
- The macro's top level is not drawn. Only the column is drawn; the area above is an estimate.
- The wires between the blocks are estimated capacitors. The routed logic's wire capacitance (the flow's
  SPEF) is not in its SPICE.
- The crossings of design review R5 were run once (docs/crossings.md). Their nbl, column, saoffset and
  stress figures predate the routed logic.

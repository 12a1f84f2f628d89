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

Every figure names its run: the bench, the point and the commit, or the clean-clone CI run (`.ci/run`, which
runs `make test`: `signoff run` on signoff/sram16x16.toml and signoff/sram_column.toml).

## 1. Description

One access per clock. While CLK is low, the input latches pass the address A, the data D, write enable WE and
macro enable ME, and the address is decoded. The rising edge of CLK closes the latches and starts the access:
the high phase accesses the array (precharge off), the low phase precharges the bitlines. A read puts the
addressed word on Q, which a latch holds until the next read; writes and idle cycles leave Q unchanged.

The bit cell is sized for read stability: pull-downs 0.84 um, pass gates 0.42 um (cell ratio 2), minimum
high-threshold pull-ups. The writability that this costs is bought back by the negative-bitline assist.
During a write, the write driver first pulls the driven bitline to ground. Its footer then opens, and an
inverter kicks that bitline below ground through a cap_mim_m3_1. The kick is timed from a replica of the
wordline path in the timing block. The sense enable of a read, and the close of its wordline, come from a
replica bitline discharged by four replica cells.

Blocks: sram_ctrl (22 latches, the routed netlist of the stock flow), sram_decoder (two 2-to-4 predecoders,
a NAND2 and a driver per row), sram_timing (clock buffer, the latches' enable OPEN, replica wordline, replica
bitline, the enables WLEN, PRE_B, WDE, KICK, SAE), and 16 x sram_column. Each column holds a PMOS precharge
and equaliser, 16 cells, a write driver with five MIMs, and a StrongARM sense amplifier with an SR latch.

```
A,D,WE,ME ─► sram_ctrl (22 latches, open while OPEN is high) ─ A_L[3:0] ─► sram_decoder ─ WL[15:0] ──────┐
                 ▲ OPEN             RD, WR                          ▲ WLEN                              ▼
CLK ───────────► sram_timing (CK, OPEN, replica wordline and bitline) ─ WLEN, PRE_B, WDE, KICK, SAE ─► 16 × sram_column ─► Q[15:0]
              sram_ctrl D_L[15:0] ──────────────────────────────────────────────────────────────► (DIN of each)
sram_column = sram_precharge + 16 × sram_cell + sram_wdrv (NBL boost) + sram_sa (StrongARM + SR latch)
```

## 2. Pins

The macro's pins are these.

| pin | direction | function |
|---|---|---|
| CLK | in | Low: the input latches are open and the bitlines precharge. The rising edge closes the latches and starts the access. Stop it low for standby: a clock held high holds the access open with the wordline high. |
| ME | in | Macro enable. 0: no wordline rises, nothing is written and Q holds. |
| WE | in | With ME = 1: 1 writes D to word A, 0 reads word A to Q. |
| A[3:0] | in | Word address. |
| D[15:0] | in | Write data. |
| Q[15:0] | out | Read data, latched; held through writes and idle cycles. |
| VDD, VSS | supply | One supply, 1.4 to 1.98 V. |

Test conditions of every bench:
- Every input is driven from a sky130_fd_sc_hd__buf_2 on a bench supply, fed by a source with 100 ps edges.
- Inputs change at the setup time, 2.0 ns before CLK rises. The nbl bench also changes one access's inputs
  right after CLK falls, one at the hold time (1.0 ns after CLK rises), and one ME-low cycle's 1 ns after CLK
  rises.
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
OPEN   ‾‾‾‾‾‾‾‾\__(latches closed)_______________________/‾‾‾‾‾‾‾     (rises once the access has ended)
PRE_B  ________/‾‾(precharge off)‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________     (low = precharge on)
WLEN   __________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________     (after PRE_B; a read's closes at the replica's trip)
WL     ____________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________     (addressed row only)
SAE    ___________________/‾‾‾‾‾‾‾‾‾‾‾\______________________     (read; falls with CLK)
Q      =====================X==== new word, latched ============
WDE    ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________     (write: falls once the footers conduct again)
KICK   ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________     (write: bitline below 0 V)
```

The clock's phases are 10 ns each at 50 MHz, and every bench runs them so. The orderings T1 to T8 of the
architecture each hold with 150 ps of margin at every corner, supply and temperature; the nbl bench times them
on the extracted column. The table below gives the phase that each part of a cycle needs at the slowest point,
from the events of one nbl run (`signoff sim signoff/sram16x16.toml nbl --corner ss --at vdd=1.4 --at
temp=-20`, extracted column, issue 12): the latest event after its clock edge, plus the orderings' 150 ps. No
bench has run shorter phases.

| phase | what must finish in it | latest event after the edge | phase needed |
|---|---|---|---|
| high | a write's kick edge (KICKB below 10%), before the wordline falls with CLK (T4) | 6.42 ns | 6.6 ns |
| high | a read's Q | 3.79 ns (nbl), 3.80 ns (march, section 6) | 4.0 ns |
| low | wordlines down, kick released, WDE and SAE low, precharge complete (T5's chain) | 6.26 ns | 6.4 ns |
| low | the latches open (OPEN rises after a write, T8) and an input at the setup time passes them | 6.17 ns, then 2.0 ns of setup | 8.2 ns |

At fs, 1.4 V, 85 C (the same bench) the same events come at 3.96, 2.76, 3.85 and 3.85 ns. A clock held
high holds the access open (wordline high): stop the clock low (T7).

Input setup and hold at the pins. Times run from the CLK pin's crossing of VDD/2 to the input pin's crossing
of VDD/2. The datasheet figures hold from 1.4 to 1.98 V; each is the larger of the flow's OpenSTA figure and
the SPICE sweep:

| figure | OpenSTA (flow) | SPICE sweep, worst | datasheet |
|---|---|---|---|
| setup | 2.0 ns: setup slack 0.530 ns (ss_n40C_1v40) with 2.0 ns as the input delay | 0.945 ns (A, ss, 1.4 V, -20 C) | **2.0 ns** |
| hold | 1.0 ns: hold slack 0.009 ns (ss_n40C_1v40) | 0.668 ns (A and D, ss, 1.4 V, -20 C) | **1.0 ns** |

The SPICE sweep is `make input-timing` (benches/input_timing.sp, outside CI) on commit 8edbab4, on the
timing block, the decoder and the routed logic, with the 16 columns' loads as capacitors. Each input's change
is swept from 3.0 ns before to 1.5 ns after the edge in 100 ps steps. A change counts as taken only when the
latch took it at every edge of the sweep, its output (and the predecoded lines, for the address) settled
150 ps before WLEN or WDE rose (T1), and no wordline but the addressed one rose above 50 mV (design review
R6).

| pin group | setup, ff 1.98 V -20 C | setup, ss 1.4 V 85 C | setup, ss 1.4 V -20 C | hold, ff 1.98 V -20 C | hold, ss 1.4 V 85 C | hold, ss 1.4 V -20 C |
|---|---|---|---|---|---|---|
| A[3:0] | 0.388 | 0.723 | 0.945 | 0.244 | 0.538 | 0.668 |
| D[15:0] | 0.288 | 0.227 | 0.745 | 0.244 | 0.538 | 0.668 |
| WE | 0.081 | 0.119 | 0.139 | 0.147 | 0.242 | 0.283 |
| ME | 0.082 | 0.060 | 0.122 | 0.147 | 0.242 | 0.284 |

All figures in ns. The flow's figure is from `flow/run_flow.sh build/flow_check` on commit 2968c65's SDC, which
sets the input delays from the datasheet's setup and hold; the timing block's latencies in that SDC were
measured on the nbl bench.

## 5. Area

| item | area | source |
|---|---|---|
| one column, drawn (8.00 x 85.60 um) | 684.8 um2 | signoff's sram_column.area_um2 (`signoff run signoff/sram_column.toml` on commit 4f5bad6's layout) |
| 16 columns | 10,957 um2 | 16 x the drawn column |
| decoder, timing block, logic | about 1,750 um2 | estimate, not drawn: decoder about 750 um2 (16 rows at the 2.245 um cell pitch, about 15 um wide, plus the predecoders), timing block about 450 um2, logic about 600 um2 placed (22 latches) |
| macro | about 12,700 um2 (0.013 mm2) | estimate, before routing between the blocks |

![the drawn column, turned on its side: precharge and 16 cells (left), write driver with its five MIMs, sense amplifier (right)](plots/sram_column.png)

(doc/plots/column_layout.py draws the column from build/layout/sram_column.gds; `make plots`.)

## 6. Characteristics

Source of this table: the clean-clone CI run of commit 0845d3f (`.ci/run`, 2026-12-26: `make test`, then
`signoff run` on signoff/sram16x16.toml and signoff/sram_column.toml), 68.3 minutes on 8 cores. Verdicts:
SIGNOFF OPEN for sram16x16, where everything that failed stands in signoff/pending; SIGNOFF PASS for
sram_column. signoff prints every macro row "on the schematic", since not every block is drawn; the source
column says what each bench simulates ("extracted": 16 extracted columns, or the nbl bench's one with the
other 15 as their measured loads). 3sigma is the mean less three sigma of fixed-seed mismatch samples; the
range is over every point and value of the row.

The rows and their figures are these.

| row | limit | worst (range) | where | source | status |
|---|---|---|---|---|---|
| march_corners | 512 to 512 bits | 512 bits | tt temp=-20 vdd=1.4 | extracted | met |
| march_typical | 512 to 512 bits | 512 bits | tt | extracted | met |
| read_access | <= 5 ns | 3.802 ns (3.3615 to 3.8017) | ss temp=-20 vdd=1.4 | extracted | met |
| rsnm | >= 60 mV | 183.1 mV (183.147 to 415.224) | sf vdd=1.4, 3sigma of 100 samples | schematic | met |
| wm_assist | >= 100 mV | 314.6 mV (314.601 to 889.26) | fs vdd=1.4, 3sigma of 100 samples | schematic | met |
| wm_no_assist | printed | 158.5 mV (158.528 to 733.791) | fs vdd=1.4, 3sigma of 100 samples | schematic | printed (stretch) |
| nbl_depth | -250 to -100 mV | -126.4 mV (-218.56 to -126.37) | ff temp=-20 vdd=1.4 | extracted | met |
| disturb | 240 to 240 cells | 240 cells | ff temp=85 vdd=1.98 | extracted | met |
| standby_leakage | <= 5 nA | 0.4038 nA | ff temp=85 vdd=1.98 | extracted | met |
| active_power | <= 300 uW | 485.1 uW | tt | extracted | missed |
| model_wm | -15 to 15 mV | -3.614 mV (-3.61422 to -1.06005) | fs | model | met |
| vmin_model | <= 1.3 V | 1.1 V (confirmed by the march at 1.1 V, section 9.1) | tt | model | met (stretch) |
| logic_bench | <= 0 errors | 0 errors | tt | RTL (Icarus) | met |
| logic_reset | <= 0 outputs | 0 outputs | tt | RTL (Icarus) | met |
| flow_violations | <= 0 violations | 0 violations | tt | flow (OpenSTA, routed) | met |
| flow_setup_slack | >= 0 ns | 0.5302 ns | tt | flow (OpenSTA, routed) | met |
| flow_hold_slack | >= 0 ns | 0.0088 ns | tt | flow (OpenSTA, routed) | met |
| kick_t4 (project row) | >= 0.15 ns | 0.1778 ns (0.1778 to 0.6014) | ff | extracted (kick bench) | met |
| sa_offset | <= 40 mV | 24.71 mV (15.5101 to 24.7126) | tt vdd=1.4, sigma of 30 samples | schematic | met |
| split_at_sae | >= 240 mV | 1049 mV (1048.61 to 1880.78) | fs temp=85 vdd=1.4 | extracted | met |
| t1_registers | >= 0.15 ns | 1.234 ns (1.2343 to 1.873) | sf temp=-20 vdd=1.4 | extracted | met |
| t2_precharge | >= 0.15 ns | 0.1963 ns (0.1963 to 0.6492) | ff temp=-20 vdd=1.98 | extracted | met |
| t3_sense | >= 0.15 ns | 0.235 ns (0.235 to 0.7947) | ff temp=-20 vdd=1.98 | extracted | met |
| t4_kick | >= 0.15 ns | 0.1709 ns (0.1709 to 0.6014) | ff temp=-20 vdd=1.98 | extracted | met |
| t4_footer_first | >= 0 ns | 0.047 ns (0.047 to 0.2232) | fs temp=85 vdd=1.98 | extracted | met |
| wl_unselected | <= 50 mV | 1.2 mV (0.42 to 1.2) | ff temp=85 vdd=1.98 | extracted | met |
| nbl_function | <= 0 errors | 0 errors | tt temp=85 vdd=1.98 | extracted | met |
| t8_open | >= 0.15 ns | 0.167 ns (0.167 to 1.1732) | ff temp=85 vdd=1.98 | extracted | met |
| nbl_polarity | <= 5 mV | 1.39 mV (0.02 to 1.39) | ss temp=-20 vdd=1.4 | extracted | met |
| t5_low_phase | >= 0.15 ns | 0.1556 ns (0.1556 to 0.7636) | ss temp=-20 vdd=1.4 | extracted | met |
| write_stress | 1 to 1 cells | 0 cells (0 to 1) | fs temp=-20 vdd=1.4 | schematic | missed |
| write_stress_needs_assist | 0 to 0 cells | 0 cells | tt temp=-20 vdd=1.4 | schematic | met |
| model_nbl_1v4 | -250 to -100 mV | -129.5 mV (-151.738 to -129.512) | ff | model | met |
| model_nbl_1v98 | -250 to -100 mV | -214.2 mV (-214.179 to -182.431) | ss | model | met |
| column_nbl_depth (sram_column) | -250 to -100 mV | -132.7 mV (-221.63 to -132.69) | ff temp=-20 vdd=1.4 | extracted column alone | met |

## 7. Power

Active power is row active_power in section 6: the march at tt, 1.8 V, 25 C, 50 MHz, with reads and writes
alternating. Standby current per bit is row standby_leakage: ff, 1.98 V, 85 C, clock stopped low, ME low,
wordlines low, bitlines precharged.

Energy a cycle, block by block. Source: the energy bench (benches/energy.sp, one ammeter a block, three
read-write pairs as in the march, idle cycles before and after), `signoff sim signoff/sram16x16.toml energy
--corner tt` on commit 9858b34, tt, 1.8 V, 25 C, 50 MHz, 16 extracted columns. The drawn column has one
supply, so its precharge, cells, write driver and sense amplifier are one line here; the column bench
(`signoff sim signoff/sram_column.toml column --corner tt`) puts one column's write at 0.390 pJ, and the
sadelay bench one sense amplifier's read at 0.121 pJ.

| block | read (pJ) | write (pJ) | idle (pJ) |
|---|---|---|---|
| 16 columns | 3.95 | 6.42 | 0.00 |
| sram_timing | 3.01 | 3.21 | 0.89 |
| sram_ctrl (22 latches, clock buffer) | 1.09 | 0.78 | 0.43 |
| sram_decoder | 0.42 | 0.55 | 0.00 |
| macro | 8.47 | 10.96 | 1.31 |

Reads and writes alternating at 50 MHz: 485.8 uW (the bench's pair_uw), against 485.1 uW in the march.

Standby split, block by block. Source: benches/leakage.sp, `signoff sim signoff/sram16x16.toml leakage
--corner ff` on commit 9858b34 (ff, 1.98 V, 85 C). Each block's schematic sits alone on its own supply; the
timing block's clock pulses twice and drives the latches' OPEN, as in the standby bench, and the current is
averaged over the last 50 ns of 200 ns:

| block | one instance (pA) | instances | in the macro (nA) |
|---|---|---|---|
| sram_cell (one, holding 1) | 62.19 | 256 | 15.92 |
| its bitlines (the pass gates' leakage) | 17.48 | 256 | 4.48 |
| sram_precharge (one column, on) | 6.9e-05 | 16 | 0.00 |
| sram_wdrv (one column, idle) | 652.5 | 16 | 10.44 |
| its bitlines (the off pull-downs and footer) | 740.4 | 16 | 11.85 |
| sram_sa (one column, reset) | 2657 | 16 | 42.52 |
| sram_decoder | 1959 | 1 | 1.96 |
| sram_timing (clocked twice) | 10489 | 1 | 10.49 |
| sram_ctrl (routed netlist: 22 latches, gates, clock buffer; OPEN from the timing block) | 5340 | 1 | 5.34 |
| sum | | | 103.0 (0.402 nA a bit) |

The standby bench on the whole macro gives row standby_leakage; before revision 2 it was 0.455 nA a bit
against a split of 0.407 nA (pending: standby_split).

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
- 40 sense amplifiers: the offset of each, half of them after a 0 and half after a 1 in the output latch
  (1.4 and 1.98 V; the latch's state moves the offset by about 25 mV each way, doc/failures.md, item 59);
- the nominal write path: the driven low level with and without the assist;
- an access deck (timing block, decoder and one column, nominal): a read, an assisted write and a read of
  row 0, which gives the split at SAE, SAE's window and the driven level at that supply.

It fits a Gaussian to each figure at 1.4 and 1.98 V and takes each mean and sigma as linear in VDD between
them. From these it computes P_bit = 1 - (1 - Phi(-mu_R/s_R)) (1 - Phi(-mu_W/s_W)), P_sense = P(|offset| >
240 mV), the split that row split_at_sae guarantees from 1.4 V up, and the yield Y = (1 - P_bit)^256
(1 - P_sense)^16, over 1.4 to 1.98 V. The model's check (row model_wm) compares its WM mean at 1.6 V with the
100 cells simulated at 1.6 V, with the same draws.

Vmin is reported only at a supply where the model's decks ran and worked (design review D3). At tt, where row
vmin_model is judged, the search bisects 1.0 to 1.4 V in 50 mV steps with the access deck; at the lowest
supply whose access works it runs the cells and the sense amplifiers there, with the write margin taken
from the flip points and the driven level measured at that supply, and P_sense from the offsets and the
split measured there. A deck that fails at a supply counts as yield 0. The other corners print P_bit
against supply and no Vmin, to keep the bench at its CPU budget.

The search at tt (`signoff sim signoff/sram16x16.toml model --corner tt`, the first step of `make march-vmin`,
on commit aa79ebd; model). The access deck holds a write's wordline above 90% before CLK falls, as the macro
benches do.

| VDD | access deck | split at SAE | SAE pulse | driven level | log10 P_bit | yield |
|---|---|---|---|---|---|---|
| 1.40 V | works | 1335 mV | 8.71 ns | -142.9 mV | -28.2 | 100% |
| 1.15 V | works (screen) | 1115 mV | 7.10 ns | -111.5 mV | | |
| 1.10 V | works | 1044 mV | 6.25 ns | -0.5 mV (the kick comes after the wordline falls, doc/failures.md, item 60) | -7.8 | 99.9996% |
| 1.05 V | fails: the write's wordline passes 90% only after CLK falls | 1011 mV | 4.91 ns | | | 0 |

The model's Vmin at tt is 1.1 V (row vmin_model, stretch, at most 1.3 V); at 1.1 V the write is unassisted,
since the kick chain falls behind the wordline below 1.15 V. P_sense underflows to 0 at every supply
searched: the offsets' sigma is 16 mV against splits of 1 V and more.

### 9.1 The march at the model's Vmin

The whole macro's march at the model's Vmin, tt, 1.1 V, 25 C (`signoff sim signoff/sram16x16.toml march
--corner tt --at vdd=1.1 --at temp=25`, the second step of `make march-vmin`, on commit aa79ebd; 16
extracted columns, 50 MHz) wrote and read back 512 of 512 bits. Its worst read access was 7.70 ns and its
power 200.5 uW; the split at SAE was at least 1043 mV. The march confirms the model's Vmin at tt for function
at 50 MHz; below 1.4 V the read access is outside the specification's 5 ns, which binds at 1.4 V only. The
march changes its inputs only at the setup time: at 1.1 V an input that changes at the 1.0 ns hold of
section 4 is taken wrong, since the input latches close later there.

At 1.05 V the march (on commit 8509412, whose march deck then took device bypass and 1 ns steps, since
withdrawn) also read 512 of 512 bits, but WLEN rose 7.5 ns after CLK and every write's wordline passed 90% of
VDD only 0.30 to 0.36 ns after CLK fell, which the march's post refuses (doc/failures.md, item 62).

The model at each corner, from the same CI run (model; offsets' sigma about the means after a 0 and after a 1):

| corner | RSNM mu, sigma at 1.4 V (mV) | WM with assist mu, sigma at 1.4 V (mV) | WM without assist mu at 1.4 V (mV) | offset sigma 1.4 / 1.98 V (mV) | log10 P_bit 1.4 / 1.98 V | log10 P_sense 1.4 / 1.98 V | model_wm error (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 306.7, 20.9 | 602.4, 53.9 | 457.3 | 16.3 / 17.2 | -28.6 / -67.5 | -38.3 / -28.9 | -1.33 | 280 |
| ss | 341.3, 21.4 | 554.2, 52.6 | 402.5 | 16.3 / 16.8 | -25.5 / -62.2 | -38.4 / -32.6 | -1.06 | 176 |
| ff | 281.4, 20.7 | 637.1, 54.0 | 500.5 | 17.4 / 18.5 | -31.7 / -66.1 | -32.1 / -23.2 | -2.66 | 170 |
| sf | 236.1, 19.9 | 751.9, 50.2 | 603.2 | 18.5 / 19.3 | -32.0 / -53.9 | -28.2 / -20.9 | -1.64 | 183 |
| fs | 352.9, 21.7 | 463.9, 55.2 | 320.4 | 16.1 / 17.2 | -16.7 / -42.9 | -40.7 / -30.9 | -3.61 | 181 |

![P_bit and P_sense against supply, one curve a corner](plots/pbit.png)

(doc/plots/pbit.py, from the model_pbit.csv that the model bench wrote at each corner in the CI run of 0845d3f;
`make plots` repeats it.)

![butterfly of the nominal cell at sf, 1.4 V, 85 C](plots/butterfly.png)

(doc/plots/butterfly.py, from the margins bench at sf, 1.4 V, 85 C without mismatch, schematic:
`signoff sim signoff/sram16x16.toml margins --corner sf --at vdd=1.4 --samples 0`.)

## 10. Negative-bitline write assist

The depth of the driven bitline is row nbl_depth in section 6 (nbl bench, extracted) and row
column_nbl_depth (the drawn column alone). The model's charge-sharing prediction is the bench nblmodel:
-VDD Ck / (Ck + Cg + Cx), with the MIMs read from the netlist and Cx from a block simulation.

![one assisted write at fs, 1.4 V, 85 C](plots/nbl_write.png)

(doc/plots/nbl_write.py, from the nbl bench at fs, 1.4 V, 85 C, extracted column:
`signoff sim signoff/sram16x16.toml nbl --corner fs --at vdd=1.4 --at temp=85` on commit 38e362e.)

The waveform shows a write of 0 into row 0. WDE pulls the driven bitline to ground, the wordline rises, and
the cell flips. The footer gate FG then falls, and KICKB falls one gate later, taking the bitline and VNEG
below ground. The selected cell, now holding 0 on that side, draws the bitline back to ground within about
a nanosecond (design review R2).

### 10.1 Reach of the assist

The static write margin (row wm_assist) is the flip voltage less the lowest level of the driven bitline in an
assisted write, so it counts as written every cell whose flip voltage lies above that level (about -145 to
-166 mV at 1.4 V). The reach is the dynamic figure beside it: the most negative unassisted flip voltage that
the column's write path still writes with the assist. The reach bench (benches/reach.sp, schematic) sweeps the
gate offset of the stress cell's BL-side pass gate, measures the flip voltage with a slow bitline ramp at each
step, writes the cell through the column's write path with and without the assist, and bisects to 5 mV of
flip voltage. Commands: `make reach` (issue 12, 35 CPU-seconds a point), and for the static figure
`signoff sim signoff/sram16x16.toml margins --corner tt,ss,ff,sf,fs --at vdd=1.4 --at temp=-20,85 --samples 0`.

| corner | temp (C) | reach (mV) | first not written (mV) | the cell at the reach is written by | assisted low level, nominal (mV) | wm_assist, nominal (mV) |
|---|---|---|---|---|---|---|
| tt | -20 | +37.3 | +32.6 | the driver, before the kick | -154.8 | 591.3 |
| tt | 25 | +39.3 | +34.7 | the driver, before the kick | -156.8 | 600.4 |
| tt | 85 | +39.9 | +35.2 | the driver, before the kick | -158.0 | 605.3 |
| ss | -20 | +11.8 | +7.2 | the assist | -162.1 | 551.0 |
| ss | 85 | +30.0 | +25.4 | the driver, before the kick | -165.7 | 566.7 |
| ff | -20 | +46.1 | +41.4 | the driver, before the kick | -145.4 | 621.3 |
| ff | 85 | +53.2 | +48.5 | the driver, before the kick | -149.3 | 634.5 |
| sf | -20 | +29.6 | +25.0 | the assist | -154.6 | 736.0 |
| sf | 85 | +51.6 | +46.9 | the assist | -161.1 | 752.3 |
| fs | -20 | +22.2 | +17.6 | the driver, before the kick | -153.8 | 448.9 |
| fs | 85 | +29.7 | +25.1 | the driver, before the kick | -155.0 | 461.1 |

The reach is positive at every point: the write path writes no cell whose flip voltage is below 0 V, so the
static margin overstates what the assist buys. The undriven bitline floats during a write and a cell that
resists discharges it, and the floating boost is recharged by the same cell (doc/failures.md, item 61).
The stress cell of row write_stress (flip voltage -44 mV at fs, 85 C) lies beyond the reach; that row stays
pending. The sampled cells lie above the reach: with 100 samples a corner (margins bench at each corner's
own temperature, 1.4 V, schematic) the flip voltage at mean - 3 sigma is 156.7 mV at fs, 127.0 mV above the
reach there, and 234 to 400 mV above it at the other corners.

## 11. What is not done, and what is not met

- No feedback amplifier and no self-biased block: there is no stability or start-up figure.
- Noise: no noise figure is given.
- Unmet rows stand in signoff/pending with their best figures and attempts (doc/attempts/):
  - active_power: 485 uW against 300 uW after three attempts (the analysis is in
    doc/attempts/active_power.md);
  - write_stress (the project's stress cell): the write path writes no cell whose flip voltage is below
    +11.8 to +53.2 mV (section 10.1), since the undriven bitline floats in a write.
- The sense amplifier's offset depends on the data its latch holds (about 25 mV each way at tt, 1.4 V); the
  row sa_offset's bench starts each sample with the latch metastable (signoff/pending, sa_offset_history).
- The split at SAE is 1.05 to 1.88 V (nbl), not the 300 mV that revision 2 aimed at: the replica bitline
  trips early, but its detector, the WLEN pull-down and the decoder take eight gates to close the wordline.
- The stage budgets CLK to WLEN (0.75 ns) and wordline to SAE (0.72 ns) are exceeded at ss, 1.4 V, -20 C
  (1.15 and 1.05 ns); read access is met with 1.2 ns to spare.
- Below 1.15 V at tt the kick comes after the wordline falls: writes there are unassisted (section 9).
- The macro's top level is not drawn. Only the column is drawn; the area above is an estimate.
- The wires between the blocks are estimated capacitors. The routed logic's wire capacitance (the flow's
  SPEF) is not in its SPICE.
- The crossings of design review R5 were run once (doc/crossings.md). Their figures predate revision 2.

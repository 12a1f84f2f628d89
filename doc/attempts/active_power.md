# active_power: <= 300 uW at tt, 1.8 V, 50 MHz, alternating read and write

The row judges the march's mean supply power over its 32 read-write pairs (march_post.active_power).

## Attempt 1 (first cut): 316.8 uW, schematic
Every read swung a bitline nearly rail to rail: SAE fired on a 1.2 to 1.9 V split and the read's wordline
closed only at SAE.

## Attempt 2 (design review C1, this issue): 489.8 uW, extracted column
SAE now fires on a 0.7 to 1.5 V split and the read's wordline closes earlier, but the same run simulates 16
drawn and extracted columns in place of estimated wires. Clean-clone CI run, march at tt, 1.8 V, 25 C; from
its supply current per cycle (read by integrating i(vdd) over each 20 ns cycle of build/signoff/sram16x16/
spec/march/tt/march.txt): a read cycle about 7.8 pJ (390 uW), a write cycle 11.5 pJ (575 uW), an idle cycle
(ME low) 1.6 pJ (78 uW); no static current (under 0.6 uA in every quiet interval).

## Analysis
Per write, per column: the driven bitline (about 37 fF with the drawn wire, 16 cells, the driver's drain and
the 3 um sense pair's gates) swings VDD and is kicked below ground, about 0.13 pJ; the write driver's kick
chain (KD, KDB, FG with the 4 um footer and its 6.6 fF lane, K4, KICKB with the boost MIM's plate) and data
gating, about 0.2 pJ; over 16 columns about 5.5 pJ, and the rest is the wordline, decoder, timing, clock and
registers. Two changes would reach 300 uW: one kick chain for all 16 columns in the timing block, with only
the footer and kick inverters per column (about -2 pJ a write), and a smaller read swing (SAE nearer 300 mV
at the fast corners needs T3's margin from a replica bitline rather than gates, about -1 pJ a read).
Status: pending after two attempts.

## Attempt 3 (revision 2, issue 11): 485.1 uW, extracted column
The cuts of revision 2 were taken: the kick delay moved from the 16 write drivers into the timing block
(each column keeps only its footer-gate inverter, K4 and the kick inverter), the replica register and its
delayed clock left the timing block, SAE and the read's wordline close come from a replica bitline, and the
trip pulls WLEN down directly. Runs:
- march, `signoff sim signoff/sram16x16.toml march --corner tt --at vdd=1.8 --at temp=25` on commit 8edbab4:
  active_uw 485.13.
- energy bench (benches/energy.sp, one ammeter a block), `signoff sim signoff/sram16x16.toml energy --corner
  tt` on commit 9858b34: pair_uw 485.78.

The energy bench's table, pJ a cycle at tt, 1.8 V, 25 C, against the budget of revision 2:

| block | read | write | idle | budget, read | budget, write |
|---|---|---|---|---|---|
| 16 columns (cells, precharge, write drivers, sense amplifiers) | 3.95 | 6.42 | 0.00 | 2.10 | 4.48 |
| timing block | 3.01 | 3.21 | 0.89 | 1.10 | 1.20 |
| logic (22 latches, clock buffer) | 1.09 | 0.78 | 0.43 | 0.60 | 1.10 |
| decoder | 0.42 | 0.55 | 0.00 | 0.40 | 0.40 |
| macro | 8.47 | 10.96 | 1.31 | 4.20 | 7.18 |

## Analysis
Read. The wordline of a read is open from its rise until the replica bitline's trip has passed through the
detector, the WLEN pull-down and the decoder's four stages: about eight gate delays after the replica
wordline rises, while a cell discharges its bitline at about 4.6 mV/ps at tt (nbl at tt, 1.8 V: the bitline
falls to 0.15 V). The pulse's length and the bitline's rate both scale with the same transistors, so the swing
stays near the rail at every corner; only a wordline pulse of two or three gates (a per-row kill at the
drivers, 16 more gates on a heavily loaded net) would halve it. The sense amplifiers add 0.12 pJ each (sadelay
bench) and SAE's 180 fF 0.6 pJ.
Write. Each column's driven bitline swings VDD and is kicked about 0.19 V below ground (about 0.16 pJ), and
its footer gate, kick inverter and MIM plate take about 0.2 pJ (column bench, 0.390 pJ a column a write on
the drawn column); 16 columns make about 6.4 pJ before the timing block, which drives PRE_B (90 fF), KICK
(190 fF), WDE (80 fF) and the replica wordline every write.
A pair then costs at least about 16 pJ, 400 uW, with this architecture: 300 uW needs a different read
(a short wordline pulse or a smaller swing sensed earlier) and a write assist that is not kicked in every
column. Status: pending after three attempts; the row stays printed as missed with 485.1 uW.

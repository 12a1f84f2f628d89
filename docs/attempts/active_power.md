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
Status: pending after one attempt here.

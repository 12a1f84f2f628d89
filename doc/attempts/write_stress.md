# write_stress: the assist writes a cell that needs it (project row, design review C2)

Row: stress.written_assist = 1 at every corner, 1.4 V, -20 and 85 C (benches/stress.sp; the stress cell's
BL-side pass gate is driven 0.45 V below the wordline: unassisted flip voltage -44.5 mV at fs, 85 C and
-56.5 mV at fs, -20 C; positive at the other corners). The companion row write_stress_needs_assist (not
written without the assist where the flip voltage is below 0 V) is met. Every figure below is from the
schematic of the write path (benches/stress.sp includes the block schematics), `signoff sim
signoff/sram16x16.toml stress --corner fs --at vdd=1.4 --at temp=85` unless stated.

## Attempt 1: the footer turned off from the kick chain (C2's fix)
The footer's gate now falls one stage before the kick inverter's input (footer lead 0.02 to 0.10 ns at the
20 nbl points). Result: the stress cell is written at tt, ss, ff and sf (its flip voltage is positive
there), and not at fs, 1.4 V, -20 or 85 C: best figure 0 (missed at 2 of 10 points). Waveform read at fs,
85 C: the bitline reaches about -80 mV at the kick and is back above 0 V 0.5 ns later; Q falls to 0.89 V and
recovers.

## Attempt 2: all five MIMs 1.9 times larger (3.0 x 3.0 um), the same ratio
Same bench on a copy with the MIMs at 3.0 x 3.0 um: not written at fs, 1.4 V, 85 C (cells with flip
voltages +1 mV and -44 mV, both not written).

## Attempt 3: all five MIMs four times larger
4.3 x 4.3 um: written at fs, 1.4 V, 85 C. 3.4 x 5.4 um (the same area, the shape that fits between the
bitline tracks): not written, and the depth on the nbl bench reached -310 mV at ss, 1.98 V, 85 C (limit
-250 mV), because the bitline's share of the total capacitance shrinks. The outcome flips with small changes:
the case sits on the edge of what a floating boost can do.

## Analysis
A floating boost of depth d decays as the resisting cell's pull-up current I recharges the total
capacitance C (bitline, VNEG, MIMs): the bitline stays below the flip voltage Vf for (Vf - d) C / I. With
d about -150 mV at 1.4 V, C about 100 fF and I about 20 uA, a -44 mV cell gets ~0.5 ns, where a cell that
close to its trip point needs longer. Holding it needs C four times larger at the same ratio and a smaller
Ck/C to stay within -250 mV at 1.98 V (about 6 to 8 times the MIM area, ~20 um more column height), or a
negative level that is held rather than kicked (a charge pump), which the architecture does not have.
Status: pending, best figure 0 at fs (written at 8 of 10 points).

## Finding after the three attempts (issue 12)
The reach bench (benches/reach.sp, `make reach`, schematic) bisects the stress cell's pass-gate offset: the
write path writes no cell whose flip voltage is below +11.8 to +53.2 mV, at any corner at 1.4 V (datasheet,
section 10.1). At the first cell not written, the undriven bitline is at 0 to 4 mV when the kick starts: the
precharge is off, the driver only pulls down, and the resisting cell discharges that bitline through its 0
side. Held at VDD by an ideal 1 Ohm in a scratch copy (not a design), the reach moved to -116 to -163 mV at
fs, ss and sf, enough for the -44 mV cell. The analysis above names only the floating boost; the floating
undriven bitline is the larger part (doc/failures.md, item 61). A keeper on the undriven bitline, or its
precharge left on through the write, is the next attempt; it changes T2, T5, the energy and the drawn column.

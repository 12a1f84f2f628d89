#!/usr/bin/env python3
"""Figures of the nbl bench from its waveforms (nbl.txt, written by ngspice's wrdata in the run folder).

For every write (one line each): depth_mv, the lowest driven-bitline voltage from WDE rising (10%) until
the precharge comes on (PRE_B below 90%); v_kick_mv, the driven bitline when the kick edge starts (the MIM's
bottom plate KICKB below 90%); droop_mv, how far the undriven bitline fell below VDD in that window.
For every write that flips the cell: depth_flip_mv, the driven bitline when the cell's Q and QB cross.
For the read: split_sae_mv, the bitline split when SAE passes 50%, and read_ok (1 when Q reads the cell).
Then held_cells: the 16 cells of the column that hold at the end what the writes left (rows never written keep
their .ic), so a wordline opened on the old row by a late address is seen, and the worst margin of
each ordering T1 to T5 of the architecture in ns (t1_slack_ns ... t5_slack_ns, from orderings.analyse; each
asks for >= 0.15 ns), the footer's lead on the kick edge (footer_lead_ns) and the highest unselected wordline
(wl_peak_mv), timed here on fine timepoints with the real registers. A wrong read or a lost cell fails the run.
Any missing file, column or edge fails. Usage: nbl_post.py [FOLDER [VDD]]; by default $SIGNOFF_DIR, $SIGNOFF_VDD.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import gen_macro  # noqa: E402
import orderings  # noqa: E402
from model import measure, waves  # noqa: E402


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    vdd = float(argv[2]) if len(argv) > 2 else float(os.environ["SIGNOFF_VDD"])
    ops = gen_macro.nbl_ops()
    rows = [f"v(xcol.xc{r}.q)" for r in range(16)]
    flips = {r: (f"v(xcol.xc{r}.q)", f"v(xcol.xc{r}.qb)") for r in (0, 5, 10, 15)}
    names = ["time", "v(clk)", "v(wde)", "v(pre_b)", "v(sae)", "v(q)", "v(xcol.bl)", "v(xcol.blb)",
             "v(xcol.xwd.kickb)", "v(xcol.xwd.fg)", "v(wlen)", "v(rd)", "v(wr)"]
    names += rows + [n[1] for n in flips.values()] + [f"v(a_q{b})" for b in range(4)]
    names += [f"v(d_q{b})" for b in range(16)] + [f"v(wl{r})" for r in range(16)]
    names += [f"v(xdec.ph{p})" for p in range(4)] + ["v(xdec.a0b)", "v(xdec.a1b)"]
    w = measure.read_columns(os.path.join(folder, "nbl.txt"), names)
    t = w["time"]
    up = waves.crossings(t, w["v(clk)"], vdd / 2, +1, "clk")
    if len(up) != len(ops):
        raise ValueError(f"CLK has {len(up)} rising edges; the bench drives {len(ops)} cycles")
    stored = list(gen_macro.NBL_STORED)
    wrong = 0
    for k, (me, we, addr, data) in enumerate(ops):
        if not me:
            continue
        start, end = up[k], (up[k + 1] if k + 1 < len(up) else t[-1])
        if we:
            driven, other = ("v(xcol.bl)", "v(xcol.blb)") if data == 0 else ("v(xcol.blb)", "v(xcol.bl)")
            opens = waves.first_crossing(t, w["v(wde)"], 0.1 * vdd, +1, start, end, "wde")
            closes = waves.first_crossing(t, w["v(pre_b)"], 0.9 * vdd, -1, opens or start, end, "pre_b")
            kick = waves.first_crossing(t, w["v(xcol.xwd.kickb)"], 0.9 * vdd, -1, start, end, "kickb")
            if None in (opens, closes, kick):
                raise ValueError(f"cycle {k}: WDE, the precharge or the kick edge is missing")
            depth = measure.lowest_in_window(t, w[driven], opens, closes)[0]
            droop = vdd - measure.lowest_in_window(t, w[other], opens, closes)[0]
            print(f"depth_mv = {depth * 1e3:.2f}")
            print(f"v_kick_mv = {waves.value_at(t, w[driven], kick) * 1e3:.2f}")
            print(f"droop_mv = {droop * 1e3:.2f}")
            if data != stored[addr]:
                if addr not in flips:
                    raise ValueError(f"cycle {k}: row {addr} flips but its QB is not saved")
                q, qb = flips[addr]
                flip = waves.first_crossing(t, w[q] - w[qb], 0.0, 0, opens, closes, "q - qb")
                if flip is None:
                    raise ValueError(f"cycle {k}: the cell of row {addr} did not flip in a write that should flip it")
                print(f"depth_flip_mv = {waves.value_at(t, w[driven], flip) * 1e3:.2f}")
            stored[addr] = data
        else:
            sae = waves.first_crossing(t, w["v(sae)"], vdd / 2, +1, start, end, "sae")
            if sae is None:
                raise ValueError(f"cycle {k}: SAE never rose in a read")
            split = abs(waves.value_at(t, w["v(xcol.bl)"], sae) - waves.value_at(t, w["v(xcol.blb)"], sae))
            print(f"split_sae_mv = {split * 1e3:.2f}")
            right = int((waves.value_at(t, w['v(q)'], end - 1e-9) > vdd / 2) == bool(stored[addr]))
            print(f"read_ok = {right}")
            wrong += 1 - right
    # every row at the end holds what the writes left there, and the rows never written kept their .ic
    held = sum(int((w[name][-1] > vdd / 2) == bool(stored[r])) for r, name in enumerate(rows))
    print(f"held_cells = {held}")
    if wrong or held != len(rows):
        # a misread or a lost cell voids the run, so every row that the bench serves fails with it
        raise ValueError(f"{wrong} read(s) wrong and {len(rows) - held} cell(s) lost")
    predecode = [f"xdec.ph{p}" for p in range(4)] + ["xdec.a0b", "xdec.a1b"]
    _, _, _, slack, peaks = orderings.analyse(w, ops, vdd, "", ["xcol"], ["xcol"], ["q"], lambda data, i: data & 1,
                                              predecode=predecode)
    orderings.print_slacks(slack, peaks)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

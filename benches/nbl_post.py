#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# nbl_post.py: figures of the nbl bench from its waveforms
# ------------------------------------------------------------------------------------------------------------
# Functional faults (a write that does not flip, a wrong read, Q moving outside a read, a lost cell) count in
# function_errors (row nbl_function), so the run's other figures still print; a missing file, column or
# edge fails the run.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import gen_macro  # noqa: E402
import orderings  # noqa: E402
from model import measure, waves  # noqa: E402


# Run: nbl_post.py [nbl|kick] [FOLDER [VDD]]; by default nbl, $SIGNOFF_DIR and $SIGNOFF_VDD.
BENCHES = {"nbl": gen_macro.nbl_ops, "kick": gen_macro.kick_ops}


def main(argv):
    args = argv[1:]
    bench = args.pop(0) if args and args[0] in BENCHES else "nbl"
    folder = args[0] if args else os.environ["SIGNOFF_DIR"]
    vdd = float(args[1]) if len(args) > 1 else float(os.environ["SIGNOFF_VDD"])
    ops = BENCHES[bench]()
    rows = [f"v(xcol.xc{r}.q)" for r in range(16)]
    flips = {r: (f"v(xcol.xc{r}.q)", f"v(xcol.xc{r}.qb)") for r in (0, 5, 10, 15)}
    names = ["time", "v(clk)", "v(open)", "v(wde)", "v(kick)", "v(pre_b)", "v(sae)", "v(q)", "v(xcol.bl)",
             "v(xcol.blb)", "v(xcol.xwd.kickb)", "v(xcol.xwd.fg)", "v(wlen)", "v(rd)", "v(wr)"]
    names += rows + [n[1] for n in flips.values()] + [f"v(a_l{b})" for b in range(4)]
    names += [f"v(d_l{b})" for b in range(16)] + [f"v(wl{r})" for r in range(16)]
    names += [f"v(xdec.ph{p})" for p in range(4)] + ["v(xdec.a0b)", "v(xdec.a1b)"]
    w = measure.read_columns(os.path.join(folder, f"{bench}.txt"), names)
    t = w["time"]
    up = waves.crossings(t, w["v(clk)"], vdd / 2, +1, "clk")
    if len(up) != len(ops):
        raise ValueError(f"CLK has {len(up)} rising edges; the bench drives {len(ops)} cycles")
    down = waves.crossings(t, w["v(clk)"], vdd / 2, -1, "clk")
    stored = list(gen_macro.NBL_STORED)
    first_read = min((k for k, o in enumerate(ops) if o[0] and not o[1]), default=len(ops))
    wrong, moved, unflipped = 0, [], []
    depths = {"v(xcol.bl)": [], "v(xcol.blb)": []}
    for k, (me, we, addr, data) in enumerate(ops):
        start, end = up[k], (up[k + 1] if k + 1 < len(up) else t[-1])
        if k > first_read and not (me and not we):
            # Q holds through writes and idle cycles
            if waves.first_crossing(t, w["v(q)"], vdd / 2, 0, start, end) is not None:
                moved.append(k)
        if not me:
            continue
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
            depths[driven].append(depth)
            print(f"v_kick_mv = {waves.value_at(t, w[driven], kick) * 1e3:.2f}")
            print(f"droop_mv = {droop * 1e3:.2f}")
            if data != stored[addr]:
                if addr not in flips:
                    raise ValueError(f"cycle {k}: row {addr} flips but its QB is not saved")
                q, qb = flips[addr]
                flip = waves.first_crossing(t, w[q] - w[qb], 0.0, 0, opens, closes, "q - qb")
                if flip is None:
                    unflipped.append(k)
                else:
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
            stages = orderings.read_stages(t, lambda n: w[f"v({n})"], "", vdd, start, down[k], f"wl{addr}", "q")
            for stage, value in stages.items():
                if value is not None:
                    print(f"stage_{stage}_ns = {value * 1e9:.4f}")
            if stages["sae_q"] is not None:
                print(f"t_access_ns = {(stages['sae_q'] + waves.first_crossing(t, w['v(sae)'], vdd / 2, +1, start, end) - start) * 1e9:.4f}")
    # every row at the end holds what the writes left there, and the rows never written kept their .ic
    held = sum(int((w[name][-1] > vdd / 2) == bool(stored[r])) for r, name in enumerate(rows))
    print(f"held_cells = {held}")
    if not (depths["v(xcol.bl)"] and depths["v(xcol.blb)"]):
        raise ValueError("the run has no write of each polarity")
    shallow_bl, shallow_blb = max(depths["v(xcol.bl)"]), max(depths["v(xcol.blb)"])
    print(f"depth_bl_mv = {shallow_bl * 1e3:.2f}")
    print(f"depth_blb_mv = {shallow_blb * 1e3:.2f}")
    print(f"polarity_gap_mv = {abs(shallow_bl - shallow_blb) * 1e3:.2f}")
    print(f"function_errors = {len(unflipped) + wrong + len(moved) + len(rows) - held}")
    print(f"  function: writes that did not flip in cycles {unflipped}, {wrong} read(s) wrong, Q moved outside a "
          f"read in cycles {moved}, {len(rows) - held} cell(s) lost")
    predecode = [f"xdec.ph{p}" for p in range(4)] + ["xdec.a0b", "xdec.a1b"]
    _, _, _, slack, peaks = orderings.analyse(w, ops, vdd, "", ["xcol"], ["xcol"], ["q"], lambda data, i: data & 1,
                                              predecode=predecode)
    if bench == "kick":
        # writes only: no read orders T3, and T1, T2, T5, T8 are nbl's
        slack = {key: slack[key] for key in ("t4", "footer")}
    orderings.print_slacks(slack, peaks)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

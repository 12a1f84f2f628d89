#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# march_post.py: figures of the march bench from its waveforms
# ------------------------------------------------------------------------------------------------------------
# The read-back is orderings.analyse(); the orderings T1 to T5 are timed on the nbl bench, whose steps are
# finer. Any missing file, column or edge fails.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import numpy as np  # noqa: E402

import gen_macro  # noqa: E402
from orderings import analyse, node  # noqa: E402
from model import waves  # noqa: E402
from model import measure  # noqa: E402
from model.measure import read_columns  # noqa: E402

def disturb(folder, vdd):
    """Scores the disturb bench (design review C4). Every write drives one bitline of each column: its lowest
    voltage (WDE up to the precharge) must be below -100 mV, or the run fails, since a write without its
    negative bitline disturbs nothing. Prints disturb_depth_mv (the shallowest of them) and cells_held: the
    cells of rows 1-15 whose Q node holds the background at the end and which read back right (of 240).
    A wrong read of row 0 (the inverse, read between them so Q toggles) fails the run."""
    ops = gen_macro.disturb_ops()
    columns = [f"xdut.xcol{b}" for b in range(16)]
    names = ["time", "v(clk)", "v(xdut.wde)", "v(xdut.pre_b)"] + [node(f"q{b}") for b in range(16)]
    names += [node(f"{col}.{s}") for col in columns for s in ("bl", "blb")]
    names += [node(f"xdut.xcol{b}.xc{r}.q") for r in range(1, 16) for b in range(16)]
    w = read_columns(os.path.join(folder, "disturb.txt"), names)
    t = w["time"]
    up = waves.crossings(t, w["v(clk)"], vdd / 2, +1, "clk")
    if len(up) != len(ops):
        raise ValueError(f"CLK has {len(up)} rising edges; the bench drives {len(ops)} cycles")
    shallowest = -np.inf
    read_right = {}
    row0_wrong = 0
    for k, (me, we, addr, data) in enumerate(ops):
        if not me:
            continue
        start, end = up[k], (up[k + 1] if k + 1 < len(up) else t[-1])
        if we:
            opens = waves.first_crossing(t, w["v(xdut.wde)"], 0.1 * vdd, +1, start, end, "wde")
            closes = waves.first_crossing(t, w["v(xdut.pre_b)"], 0.9 * vdd, -1, opens or start, end, "pre_b")
            if None in (opens, closes):
                raise ValueError(f"cycle {k}: WDE or the precharge is missing in a write")
            for b, col in enumerate(columns):
                side = "blb" if (data >> b) & 1 else "bl"
                low = measure.lowest_in_window(t, w[node(f"{col}.{side}")], opens, closes)[0]
                if low > -0.100:
                    raise ValueError(f"cycle {k}: {col}.{side} reached only {low * 1e3:.1f} mV (needs below -100 mV)")
                shallowest = max(shallowest, low)
            continue
        sample = end - 1e-9
        for b in range(16):
            bit = int(waves.value_at(t, w[node(f"q{b}")], sample) > vdd / 2)
            want = (gen_macro.BACKGROUND >> b) & 1 if addr else ((gen_macro.BACKGROUND ^ 0xFFFF) >> b) & 1
            if addr:
                read_right[(addr, b)] = bit == want
            else:
                row0_wrong += int(bit != want)
    if shallowest == -np.inf or len(read_right) != 240:
        raise ValueError("the disturb run has no write or does not read every unselected cell")
    held = 0
    for r in range(1, 16):
        for b in range(16):
            node_holds = (w[node(f"xdut.xcol{b}.xc{r}.q")][-1] > vdd / 2) == bool((gen_macro.BACKGROUND >> b) & 1)
            held += int(node_holds and read_right[(r, b)])
    print(f"disturb_depth_mv = {shallowest * 1e3:.2f}")
    print(f"cells_held = {held}")
    if row0_wrong:
        raise ValueError(f"{row0_wrong} bit(s) of row 0 read wrong between the unselected rows' reads")
    return 0


def active_power(time, i_vdd, start, stop, vdd):
    """Macro supply power (W) over start..stop: VDD times the mean current drawn from the supply. ngspice's
    i(vdd) is positive into the source's + terminal, so a macro drawing current gives a negative i(vdd);
    a positive mean (a reversed sign, a probe on the wrong source) raises rather than print a power."""
    power = -waves.mean_over(time, i_vdd, start, stop, "i(vdd)") * vdd
    if not power > 0:
        raise ValueError(f"the supply delivers {power * 1e6:.2f} uW: the current's sign is reversed")
    return power


# Prints bits_ok (of 512), t_access_ns (CLK 50% rising to the worst Q crossing 50%), active_uw (supply
# power over the read-write pairs) and split_sae_mv (least split of any column at SAE 50% rising); with
# `disturb` first it scores the disturb bench (disturb.txt) instead.
# Run: march_post.py [march|disturb] [FOLDER [VDD]]; by default $SIGNOFF_DIR and $SIGNOFF_VDD.
def main(argv):
    args = argv[1:]
    bench = args.pop(0) if args and args[0] in ("march", "disturb") else "march"
    folder = args[0] if args else os.environ["SIGNOFF_DIR"]
    vdd = float(args[1]) if len(args) > 1 else float(os.environ["SIGNOFF_VDD"])
    if bench == "disturb":
        return disturb(folder, vdd)
    ops = gen_macro.march_ops()
    columns = [f"xdut.xcol{b}" for b in range(16)]
    names = ["time", "v(clk)", "i(vdd)"] + [node(f"q{b}") for b in range(16)]
    names += [node(f"xdut.{n}") for n in ("wlen", "pre_b", "sae")]
    names += [node(f"xdut.wl{r}") for r in range(16)]
    names += [node(f"{col}.{s}") for col in columns for s in ("bl", "blb")]
    w = read_columns(os.path.join(folder, "march.txt"), names)
    bits_ok, accesses, splits, _, _ = analyse(w, ops, vdd, "xdut.", columns, [], [f"q{b}" for b in range(16)],
                                           lambda data, i: (data >> i) & 1, slacks=False)
    if not accesses or not splits:
        raise ValueError("no read changed an output: t_access can't be measured")
    t = w["time"]
    up = waves.crossings(t, w["v(clk)"], vdd / 2, +1, "clk")
    first, last = gen_macro.PAIRS[0], gen_macro.PAIRS[-1] + 1
    if len(up) <= last or any(ops[k][1] == ops[k + 1][1] for k in range(first, last - 1)):
        raise ValueError("the march's read-write pairs are not where gen_macro.PAIRS says")
    power = active_power(t, w["i(vdd)"], up[first], up[last], vdd)
    print(f"bits_ok = {bits_ok}")
    print(f"t_access_ns = {max(accesses) * 1e9:.4f}")
    print(f"active_uw = {power * 1e6:.2f}")
    print(f"split_sae_mv = {min(splits) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

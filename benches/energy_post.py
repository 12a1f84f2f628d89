#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# energy_post.py: each block's energy a cycle from the energy bench
# ------------------------------------------------------------------------------------------------------------
# A missing column fails.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import numpy as np  # noqa: E402

import gen_macro  # noqa: E402
from model import measure, waves  # noqa: E402

KINDS = {(0, 0): "idle", (1, 0): "read", (1, 1): "write"}


def cycle_energy(t, current, vdd, start, stop):
    """Energy drawn from a supply over [start, stop], J; ngspice's source current is negative when it delivers."""
    inside = (t >= start) & (t <= stop)
    return -vdd * float(np.trapezoid(current[inside], t[inside]))


# Prints each block's and the macro's mean energy a cycle type (energy_BLOCK_TYPE_pj, energy_macro_TYPE_pj)
# and the power of alternating reads and writes at the bench's clock (pair_uw).
# Run: energy_post.py [FOLDER [VDD]]; by default $SIGNOFF_DIR and $SIGNOFF_VDD.
def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"]
    vdd = float(argv[2]) if len(argv) > 2 else float(os.environ["SIGNOFF_VDD"])
    ops = gen_macro.energy_ops()
    supplies = [f"i(v{name})" for name in gen_macro.ENERGY_SUPPLIES]
    w = measure.read_columns(os.path.join(folder, "energy.txt"), ["time", "v(clk)"] + supplies)
    t = w["time"]
    up = waves.crossings(t, w["v(clk)"], vdd / 2, +1, "clk")
    if len(up) != len(ops):
        raise ValueError(f"CLK has {len(up)} rising edges; the bench drives {len(ops)} cycles")
    edges = list(up) + [up[-1] + gen_macro.PERIOD]
    if edges[-1] > t[-1] + 1e-12:
        raise ValueError("the record ends before the last cycle does")
    found = {}
    # the first two idle cycles settle the bench: they are not counted
    for k, (me, we, _, _) in enumerate(ops):
        if k < 2:
            continue
        kind = KINDS[(me, we if me else 0)]
        for name, column in zip(gen_macro.ENERGY_SUPPLIES, supplies):
            found.setdefault((name, kind), []).append(cycle_energy(t, w[column], vdd, edges[k], edges[k + 1]))
    totals = {}
    for (name, kind), energies in sorted(found.items()):
        mean = float(np.mean(energies))
        totals[kind] = totals.get(kind, 0.0) + mean
        print(f"energy_{name}_{kind}_pj = {mean * 1e12:.4f}")
    for kind in ("idle", "read", "write"):
        if kind not in totals:
            raise ValueError(f"the bench has no {kind} cycle")
        print(f"energy_macro_{kind}_pj = {totals[kind] * 1e12:.4f}")
    print(f"pair_uw = {(totals['read'] + totals['write']) / 2 / gen_macro.PERIOD * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# nbl_write.py: one write with the negative-bitline assist
# ------------------------------------------------------------------------------------------------------------
# From the nbl bench's table nbl.txt: the bench's first write (cycle 2, which flips row 0), one extracted
# column with the logic, timing block and decoder.
"""Usage (make plots): python3 doc/plots/nbl_write.py OUT.png TITLE RUN_FOLDER"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from gen_macro import rise  # noqa: E402
from model.measure import read_columns  # noqa: E402

TRACES = [("v(wl0)", "WL0", "C0"), ("v(xcol.xwd.kickb)", "KICKB", "C1"), ("v(xcol.xwd.fg)", "FG (footer gate)", "C7"),
          ("v(xcol.xwd.vneg)", "VNEG", "C3"), ("v(xcol.bl)", "BL (driven)", "C2"), ("v(xcol.blb)", "BLB", "C4"),
          ("v(xcol.xc0.q)", "Q of row 0", "C5"), ("v(xcol.xc0.qb)", "QB of row 0", "C6")]


def main(out, title, folder):
    wave = read_columns(os.path.join(folder, "nbl.txt"), ["time"] + [t for t, _, _ in TRACES])
    start = rise(2) - 0.5e-9
    window = (wave["time"] >= start) & (wave["time"] <= start + 11e-9)
    t_ns = (wave["time"][window] - rise(2)) * 1e9
    fig, (top, low) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=110, sharex=True,
                                   gridspec_kw={"height_ratios": [2, 1]})
    for name, label, colour in TRACES:
        top.plot(t_ns, wave[name][window], label=label, color=colour, lw=1.1)
    low.plot(t_ns, wave["v(xcol.bl)"][window] * 1e3, color="C2", lw=1.1, label="BL (driven)")
    low.plot(t_ns, wave["v(xcol.xwd.vneg)"][window] * 1e3, color="C3", lw=1.1, label="VNEG")
    low.axhline(-100, color="0.5", lw=0.6, ls="--")
    low.axhline(-250, color="0.5", lw=0.6, ls="--")
    depth = np.min(wave["v(xcol.bl)"][window]) * 1e3
    low.set_ylim(-300, 150)
    low.set_ylabel("mV")
    low.set_xlabel("time after CLK rises (ns)")
    low.legend(fontsize=7, loc="lower right")
    low.set_title(f"driven bitline's lowest level {depth:.0f} mV (limits -100 and -250 mV dashed)", fontsize=8)
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=2, loc="center right")
    top.set_title(title, fontsize=9)
    for ax in (top, low):
        ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# butterfly.py: the cell's butterfly where the read margin is least
# ------------------------------------------------------------------------------------------------------------
# From the margins bench's tables (margins_vtc_q, margins_vtc_qb); the first folder bold with its RSNM in the
# title (model.measure.butterfly_rsnm), the others (mismatch samples) thin.
"""Usage (make plots): python3 doc/plots/butterfly.py OUT.png TITLE FOLDER [FOLDER ...]"""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from model.measure import butterfly_rsnm, read_columns  # noqa: E402


def curves(folder):
    a = read_columns(os.path.join(folder, "margins_vtc_qb"), ["v(fq)", "v(xcell.qb)"])
    b = read_columns(os.path.join(folder, "margins_vtc_q"), ["v(fqb)", "v(xcell.q)"])
    return a["v(fq)"], a["v(xcell.qb)"], b["v(fqb)"], b["v(xcell.q)"]


def main(out, title, folders):
    if not folders:
        sys.exit("butterfly.py: no run folder given")
    fig, ax = plt.subplots(figsize=(4.2, 4.2), dpi=110)
    first = None
    for k, folder in enumerate(folders):
        qf, qbr, qbf, qr = curves(folder)
        style = dict(color="C0", lw=1.8) if k == 0 else dict(color="0.6", lw=0.6)
        ax.plot(qf, qbr, **style)          # QB read against Q forced
        ax.plot(qr, qbf, **style)          # Q read against QB forced, drawn in the same (Q, QB) plane
        if k == 0:
            first = butterfly_rsnm(qf, qbr, qbf, qr)
    vdd = max(qf) / 1.1
    ax.set_xlim(-0.05 * vdd, 1.05 * vdd)
    ax.set_ylim(-0.05 * vdd, 1.05 * vdd)
    ax.set_aspect("equal")
    ax.set_xlabel("Q (V)")
    ax.set_ylabel("QB (V)")
    ax.set_title(f"{title}\nRSNM {first.rsnm * 1e3:.0f} mV (bold: nominal)", fontsize=9)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])

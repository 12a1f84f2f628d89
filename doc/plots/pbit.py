#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# pbit.py: the model's P_bit and P_sense against supply
# ------------------------------------------------------------------------------------------------------------
# One curve a corner from each run folder's model_pbit.csv (the folder's name is the corner), 1.4 to 1.98 V,
# where the model is fitted.
"""Usage (make plots): python3 doc/plots/pbit.py OUT.png RUN_FOLDER [RUN_FOLDER ...]"""

import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FIT_LOW = 1.4
FIT_HIGH = 1.98


def table(folder):
    path = os.path.join(folder, "model_pbit.csv")
    with open(path) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        sys.exit(f"{path}: empty")
    try:
        return {k: np.array([float(r[k]) for r in rows]) for k in ("vdd_v", "p_bit", "p_sense", "yield")}
    except (KeyError, ValueError) as error:
        sys.exit(f"{path}: garbled ({error})")


def main(out, folders):
    if not folders:
        sys.exit("pbit.py: no run folder given")
    fig, ax = plt.subplots(figsize=(6.0, 4.2), dpi=110)
    floor = 1e-80
    for k, folder in enumerate(folders):
        corner = os.path.basename(os.path.normpath(folder)).split("_")[0]
        t = table(folder)
        for name, style in (("p_bit", "-"), ("p_sense", ":")):
            y = np.maximum(t[name], floor)
            ax.semilogy(t["vdd_v"], y, style, color=f"C{k}",
                        label=f"{corner} {'P_bit' if name == 'p_bit' else 'P_sense'}")
    # the yield target: (1 - P)^256 >= 0.999 asks P_bit <= about 3.9e-6
    ax.axhline(1 - 0.999 ** (1 / 256), color="0.3", lw=0.8)
    ax.text(FIT_LOW + 0.005, 1 - 0.999 ** (1 / 256), " P_bit for 99.9% yield", fontsize=7, va="bottom")
    ax.set_xlim(FIT_LOW, FIT_HIGH)
    ax.set_ylim(floor, 1)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("probability")
    ax.set_title("model: bit and sense failure probability against supply\n(fitted at 1.4 and 1.98 V)", fontsize=9)
    ax.legend(fontsize=6, ncol=2, loc="upper right")
    ax.grid(True, lw=0.3, which="major")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2:])

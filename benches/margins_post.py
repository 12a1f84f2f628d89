#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# margins_post.py: the margins bench's figures from its tables
# ------------------------------------------------------------------------------------------------------------
# Exits non-zero, printing no figure, when a table is missing or garbled, or when the write stimulus broke
# the ordering that the assist needs (KICK before WL at 90% and the driven bitline within 1% of VDD of VSS,
# KICK falling before WL is below 10%, WDE falling before KICK).

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.measure import butterfly_rsnm, flip_point, read_columns, write_figures  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    a = read_columns(os.path.join(folder, "margins_vtc_qb"), ["v(fq)", "v(xcell.qb)"])
    b = read_columns(os.path.join(folder, "margins_vtc_q"), ["v(fqb)", "v(xcell.q)"])
    flip = read_columns(os.path.join(folder, "margins_flip"), ["bl", "q", "qb"])
    vdd = float(flip["bl"][0])  # the ramp starts with BL at VDD
    told = os.environ.get("SIGNOFF_VDD")
    if told and abs(float(told) - vdd) > 1e-3:
        raise ValueError(f"the flip record starts at {vdd} V, not at the corner's VDD {told} V")
    butterfly = butterfly_rsnm(a["v(fq)"], a["v(xcell.qb)"], b["v(fqb)"], b["v(xcell.q)"])
    order = np.argsort(-flip["bl"], kind="stable")  # the ramp, as a sweep from VDD down
    v_flip = flip_point(flip["bl"][order], flip["q"][order], flip["qb"][order])
    assist = write_figures(os.path.join(folder, "margins_tran_assist"), vdd, True)
    plain = write_figures(os.path.join(folder, "margins_tran_noassist"), vdd, False)
    mv = 1e3
    lines = [
        ("rsnm_mv", butterfly.rsnm * mv),
        ("rsnm_q_low_mv", butterfly.q_low * mv),
        ("rsnm_q_high_mv", butterfly.q_high * mv),
        ("rsnm_lobe_q_high", float(butterfly.lobe == "q_high")),
        ("flip_mv", v_flip * mv),
        ("vlow_assist_mv", assist["vlow"] * mv),
        ("vlow_noassist_mv", plain["vlow"] * mv),
        ("wm_assist_mv", (v_flip - assist["vlow"]) * mv),
        ("wm_noassist_mv", (v_flip - plain["vlow"]) * mv),
        ("flipped_assist", assist["flipped"]),
        ("flipped_noassist", plain["flipped"]),
    ]
    if "vbl_at_flip" in assist:
        lines.append(("vbl_at_flip_assist_mv", assist["vbl_at_flip"] * mv))
    for name, value in lines:
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"margins_post: {error}", file=sys.stderr)
        sys.exit(1)

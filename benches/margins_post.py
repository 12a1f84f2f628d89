"""Post script of the margins bench: reads the tables that benches/margins.sp wrote in $SIGNOFF_DIR and
prints the cell's figures as 'name = number' lines (mV):

    rsnm_mv           read static noise margin, smaller lobe of the butterfly (rsnm_q_low_mv, rsnm_q_high_mv:
                      each lobe; rsnm_lobe_q_high = 1 when the Q = 1 lobe is the smaller)
    flip_mv           BL level at which the cell flips, WL high, BLB at VDD (DC)
    vlow_assist_mv    lowest BL voltage while the assisted write drives it, xcell attached and flipping
    vlow_noassist_mv  the same for the write without the assist (KICK never fires)
    wm_assist_mv      flip_mv - vlow_assist_mv
    wm_noassist_mv    flip_mv - vlow_noassist_mv
    flipped_assist, flipped_noassist     1 when xcell holds Q = 0 once its wordline is below 10% of VDD
    vbl_at_flip_assist_mv                BL voltage when Q crosses QB during the assisted write

It exits non-zero, printing no figure, when a table is missing or garbled, or when the write stimulus broke
the ordering that the assist needs (KICK rising before WL is at 90% of VDD and the driven bitline within 1% of
VDD of VSS; KICK falling before WL is below 10%; WDE falling before KICK has fallen).
Run from the project's root: SIGNOFF_DIR=<folder where ngspice ran> python3 benches/margins_post.py
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.measure import butterfly_rsnm, flip_point, lowest_in_window, read_columns  # noqa: E402

TRAN_COLUMNS = ["time", "v(bl_c)", "v(wl_c)", "v(kick)", "v(wde)", "v(xcell.q)", "v(xcell.qb)"]


def first_crossing(time, value, level, rising, after=0.0):
    """Time at which value first crosses level (rising or falling) at or after 'after', interpolated."""
    above = value > level
    for i in range(1, len(time)):
        if time[i] < after:
            continue
        if (rising and above[i] and not above[i - 1]) or (not rising and above[i - 1] and not above[i]):
            return time[i - 1] + (level - value[i - 1]) * (time[i] - time[i - 1]) / (value[i] - value[i - 1])
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:g} s")


def write_figures(path, vdd, assisted):
    """Lowest BL level during the write window (WDE high), whether xcell flipped, and the stimulus checks."""
    wave = read_columns(path, TRAN_COLUMNS)
    t, bl, wl, kick, wde = (wave[name] for name in TRAN_COLUMNS[:5])
    q, qb = wave["v(xcell.q)"], wave["v(xcell.qb)"]
    wde_rise = first_crossing(t, wde, 0.5 * vdd, True)
    wde_fall = first_crossing(t, wde, 0.5 * vdd, False, wde_rise)
    wl_up = first_crossing(t, wl, 0.9 * vdd, True)
    wl_down = first_crossing(t, wl, 0.1 * vdd, False, wl_up)
    figures = {}
    if assisted:
        kick_start = first_crossing(t, kick, 0.1 * vdd, True)
        kick_end = first_crossing(t, kick, 0.1 * vdd, False, kick_start)
        kick_fall_start = first_crossing(t, kick, 0.9 * vdd, False, kick_start)
        bl_at_kick = float(np.interp(kick_start, t, bl))
        if not (kick_start > wl_up and bl_at_kick <= 0.01 * vdd):
            raise ValueError(f"{path}: KICK rose at {kick_start:.3e} s with WL at 90% from {wl_up:.3e} s and BL at"
                             f" {bl_at_kick * 1e3:.1f} mV (must be within {10 * vdd:.1f} mV of VSS)")
        if not kick_fall_start > wl_down:
            raise ValueError(f"{path}: KICK fell at {kick_fall_start:.3e} s, before WL was below 10% ({wl_down:.3e} s)")
        if not wde_fall > kick_end:
            raise ValueError(f"{path}: WDE fell at {wde_fall:.3e} s, before KICK had fallen ({kick_end:.3e} s)")
    elif np.max(kick) > 0.1 * vdd:
        raise ValueError(f"{path}: KICK rose in the write without the assist")
    figures["vlow"], _ = lowest_in_window(t, bl, wde_rise, wde_fall)
    figures["flipped"] = float(np.interp(wl_down, t, q) < np.interp(wl_down, t, qb))
    if assisted:
        try:
            t_flip = first_crossing(t, q - qb, 0.0, False, wde_rise)
            figures["vbl_at_flip"] = float(np.interp(t_flip, t, bl))
        except ValueError:  # xcell did not flip: the line is left out
            pass
    return figures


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

# ------------------------------------------------------------------------------------------------------------
# test_measure.py: cases for model/measure.py and benches/margins_post.py
# ------------------------------------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def pwl(x, xs, ys):
    return np.interp(x, xs, ys)


def butterfly(a_knots, b_knots, scale=1.0, n=1001):
    """Curve A: QB = f(Q) through a_knots; curve B: Q = g(QB) through b_knots; both sampled on 0..1 (times
    scale) in n points, as the bench gives them (forced node, read node)."""
    forced = np.linspace(0.0, 1.0, n)
    qb_read = pwl(forced, *a_knots)
    q_read = pwl(forced, *b_knots)
    return forced * scale, qb_read * scale, forced * scale, q_read * scale


# Unequal lobes, by hand (V = 1):
#   A: QB = 1 for Q <= 0.4, straight to 0 at Q = 0.5.   B: Q = 1 for QB <= 0.45, straight to 0 at QB = 0.55.
#   The side of the largest square is the gap along the diagonal, largest at a kink of either curve.
#   Q = 0 lobe (upper left): at B's kink (0, 0.55), A meets Q - QB = -0.55 on its slope QB = 5 - 10 Q at
#     Q = 4.45/11, so the side is 4.45/11 = 0.404545 (at A's kink (0.4, 1) it is 0.4).
#   Q = 1 lobe (lower right): at A's kink (0.5, 0), B meets Q - QB = 0.5 on its slope Q = 5.5 - 10 QB at
#     QB = 5/11, so the side is 5/11 = 0.454545 (at B's kink (1, 0.45) it is 0.45).
A_KNOTS = ([0.0, 0.4, 0.5, 1.0], [1.0, 1.0, 0.0, 0.0])
B_KNOTS = ([0.0, 0.45, 0.55, 1.0], [1.0, 1.0, 0.0, 0.0])
Q_LOW, Q_HIGH = 4.45 / 11, 5 / 11


def test_butterfly_unequal_lobes_known_squares():
    result = measure.butterfly_rsnm(*butterfly(A_KNOTS, B_KNOTS))
    assert result.q_low == pytest.approx(Q_LOW, abs=2e-3)
    assert result.q_high == pytest.approx(Q_HIGH, abs=2e-3)
    assert result.rsnm == pytest.approx(Q_LOW, abs=2e-3)
    assert result.lobe == "q_low"


def test_butterfly_other_order_picks_other_lobe():
    # the same two inverters the other way round: the lobes swap, and the smaller is still picked
    result = measure.butterfly_rsnm(*butterfly(B_KNOTS, A_KNOTS))
    assert result.q_low == pytest.approx(Q_HIGH, abs=2e-3)
    assert result.q_high == pytest.approx(Q_LOW, abs=2e-3)
    assert result.rsnm == pytest.approx(Q_LOW, abs=2e-3)
    assert result.lobe == "q_high"


def test_butterfly_scales_with_supply():
    # the same shapes at 2 V: every margin doubles (catches a lost or doubled factor)
    result = measure.butterfly_rsnm(*butterfly(A_KNOTS, B_KNOTS, scale=2.0))
    assert result.rsnm == pytest.approx(2 * Q_LOW, abs=4e-3)


def test_butterfly_symmetric_steep_inverters_give_half_supply():
    # near-ideal inverters switching at 0.5 V: each lobe holds a square of side 0.5 - 0.0005
    knots = ([0.0, 0.4995, 0.5005, 1.0], [1.0, 1.0, 0.0, 0.0])
    result = measure.butterfly_rsnm(*butterfly(knots, knots, n=4001))
    assert result.q_low == pytest.approx(0.4995, abs=1e-3)
    assert result.q_high == pytest.approx(0.4995, abs=1e-3)


def test_butterfly_closed_lobe_is_negative():
    # A: QB = 1 to Q = 0.4, straight to 0.1 at 0.5, then 0.1 (a read-disturbed low level);
    # B: Q = 0.95 to QB = 0.45, straight to 0.6 at 0.55, then 0.6. Only the Q = 1 state remains.
    # Q = 1 lobe: widest at A's kink (0.5, 0.1), where B lies at (0.87222, 0.47222): side 0.37222.
    # Q = 0 lobe, closed: closest approach at B's kink (0.6, 0.55), where A lies at (0.465, 0.415): -0.135.
    a = ([0.0, 0.4, 0.5, 1.0], [1.0, 1.0, 0.1, 0.1])
    b = ([0.0, 0.45, 0.55, 1.0], [0.95, 0.95, 0.6, 0.6])
    result = measure.butterfly_rsnm(*butterfly(a, b))
    assert result.q_high == pytest.approx(0.37222, abs=2e-3)
    assert result.q_low == pytest.approx(-0.135, abs=2e-3)
    assert result.rsnm == pytest.approx(-0.135, abs=2e-3)
    assert result.lobe == "q_low"


def test_butterfly_input_order_does_not_matter():
    # a sweep written from the top down gives the same margin
    q, qb, qb_f, q_r = butterfly(A_KNOTS, B_KNOTS)
    result = measure.butterfly_rsnm(q[::-1], qb[::-1], qb_f[::-1], q_r[::-1])
    assert result.rsnm == pytest.approx(Q_LOW, abs=2e-3)


@pytest.mark.parametrize("bad", ["short", "nan", "ragged", "rising"])
def test_butterfly_refuses_garbled_curves(bad):
    q, qb, qb_f, q_r = butterfly(A_KNOTS, B_KNOTS)
    if bad == "short":
        q, qb = q[:2], qb[:2]
    elif bad == "nan":
        qb = qb.copy()
        qb[500] = np.nan
    elif bad == "ragged":
        qb = qb[:-1]
    else:  # a rising 'inverter': u = (Q - QB)/sqrt2 turns back along it
        qb = q.copy()
    with pytest.raises(ValueError):
        measure.butterfly_rsnm(q, qb, qb_f, q_r)


def test_monotone_cubic_keeps_lines_and_does_not_overshoot():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.monotone_cubic(x, 2 * x + 1, [0.5, 2.25]) == pytest.approx([2.0, 5.5])
    step = measure.monotone_cubic(x, [0.0, 0.0, 1.0, 1.0], np.linspace(0, 3, 301))
    assert step.min() >= 0.0 and step.max() <= 1.0


def test_flip_point_of_a_smooth_crossing():
    # Q = BL, QB = 1.4 - BL: they cross at BL = 0.7 exactly
    bl = np.linspace(1.4, -0.5, 96)
    assert measure.flip_point(bl, bl, 1.4 - bl) == pytest.approx(0.7, abs=1e-9)


def test_flip_point_of_a_jump_lies_between_the_two_points():
    bl = np.round(np.arange(1.4, -0.5, -0.01), 6)
    q = np.where(bl > 0.4567, 1.4, 0.05)
    qb = np.where(bl > 0.4567, 0.1, 1.4)
    # e = Q - QB is +1.3 at 0.46 and -1.35 at 0.45: linear zero at 0.46 - 0.01 * 1.3 / 2.65
    assert measure.flip_point(bl, q, qb) == pytest.approx(0.46 - 0.01 * 1.3 / 2.65, abs=1e-9)


def test_flip_point_sign_follows_the_sweep():
    # a cell holding Q = 0 that flips to Q = 1 as the sweep goes on: the same point, not its mirror
    bl = np.linspace(0.0, 1.0, 101)
    assert measure.flip_point(bl, bl, 0.25 + 0 * bl) == pytest.approx(0.25, abs=1e-9)


def test_flip_point_refuses_a_cell_that_never_flips():
    bl = np.linspace(1.4, -0.5, 20)
    with pytest.raises(ValueError):
        measure.flip_point(bl, 1.4 + 0 * bl, 0.1 + 0 * bl)


def test_lowest_in_window_finds_the_dip_and_ignores_outside():
    t = np.linspace(0.0, 10e-9, 1001)
    v = -0.15 * np.exp(-(((t - 4e-9) / 0.3e-9) ** 2)) - 0.4 * np.exp(-(((t - 8e-9) / 0.3e-9) ** 2))
    low, when = measure.lowest_in_window(t, v, 1e-9, 6e-9)
    assert low == pytest.approx(-0.15, abs=1e-6)
    assert when == pytest.approx(4e-9, abs=1e-11)
    low, when = measure.lowest_in_window(t, v, 1e-9, 9e-9)
    assert low == pytest.approx(-0.4, abs=1e-6)


def test_lowest_in_window_interpolates_the_window_end():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([1.0, 1.0, -1.0])
    assert measure.lowest_in_window(t, v, 0.0, 1.5) == pytest.approx((0.0, 1.5))


@pytest.mark.parametrize("window", [(-1.0, 1.0), (1.0, 3.0), (1.5, 1.0)])
def test_lowest_in_window_refuses_a_window_outside(window):
    with pytest.raises(ValueError):
        measure.lowest_in_window([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], *window)


def test_read_columns_reads_a_wrdata_table():
    table = measure.read_columns(CASES / "wrdata_ok.data", ["v(fq)", "v(xcell.qb)"])
    assert table["v(fq)"] == pytest.approx([0.0, 0.7, 1.4])
    assert table["v(xcell.qb)"] == pytest.approx([1.4, 0.6, 0.1])


def test_read_columns_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        measure.read_columns(CASES / "no_such_table.data", ["v(fq)"])


@pytest.mark.parametrize("name", ["wrdata_garbled.data", "wrdata_ragged.data", "wrdata_header_only.data"])
def test_read_columns_garbled_file_fails(name):
    with pytest.raises(ValueError):
        measure.read_columns(CASES / name, ["v(fq)", "v(xcell.qb)"])


def test_read_columns_missing_column_fails():
    with pytest.raises(ValueError):
        measure.read_columns(CASES / "wrdata_ok.data", ["v(fq)", "v(xcell.q)"])


def test_read_columns_finds_a_net_of_an_extracted_block(tmp_path):
    # the drawn column is simulated flat: its inner nets are written with the lower levels joined by "_"
    path = tmp_path / "run.txt"
    path.write_text("time v(xcol.bl) v(xcol.xwd_kickb) v(xdut.xcol3.xc0_q)\n0 1 2 3\n1 4 5 6\n")
    got = measure.read_columns(path, ["v(xcol.bl)", "v(xcol.xwd.kickb)", "v(xdut.xcol3.xc0.q)"])
    assert got["v(xcol.xwd.kickb)"] == pytest.approx([2, 5])
    assert got["v(xdut.xcol3.xc0.q)"] == pytest.approx([3, 6])
    with pytest.raises(ValueError):
        measure.read_columns(path, ["v(xcol.xwd.fg)"])


# ---- the post script of the margins bench, on tables made here ----

def table(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as out:
        out.write(" ".join(names) + "\n")
        for row in rows:
            out.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_run(folder, kick_at=3.0e-9):
    """Tables as margins.sp writes them, for a cell whose margins are known: the butterfly above at 1.4 V,
    a flip between BL = 0.45 and 0.46 V, and writes whose lowest BL level is -150 mV (assist) and -2 mV."""
    vdd = 1.4
    q, qb, qb_f, q_r = butterfly(A_KNOTS, B_KNOTS, scale=vdd)
    table(folder / "margins_vtc_qb", ["v-sweep", "v(fq)", "v(xcell.qb)"], [q, q, qb])
    table(folder / "margins_vtc_q", ["v-sweep", "v(fqb)", "v(xcell.q)"], [qb_f, qb_f, q_r])
    bl = np.array([vdd, -0.56, 0.46, 0.45])
    fq = np.where(bl > 0.455, vdd, 0.05)
    table(folder / "margins_flip", ["bl", "bl", "q", "qb"], [bl, bl, fq, vdd - fq])
    t = np.linspace(0.0, 7e-9, 701)

    def edge(on, off):
        return vdd * np.clip((t - on) / 0.1e-9, 0, 1) * np.clip((off + 0.1e-9 - t) / 0.1e-9, 0, 1)

    for name, assisted in (("margins_tran_assist", True), ("margins_tran_noassist", False)):
        wl, wde = edge(1.0e-9, 5.5e-9), edge(1.0e-9, 6.6e-9)
        kick = edge(kick_at, 6.1e-9) if assisted else 0 * t
        bl = vdd * np.clip((2.0e-9 - t) / 1e-9, 0, 1)
        bl = bl - (0.15 if assisted else 0.002) * np.exp(-(((t - 3.5e-9) / 0.2e-9) ** 2))
        qn = np.where(t < 1.8e-9, vdd, 0.0)
        table(folder / name, ["time", "v(bl_c)", "v(blb_c)", "v(wl_c)", "v(kick)", "v(wde)", "v(xcell.q)",
                              "v(xcell.qb)"], [t, bl, vdd + 0 * t, wl, kick, wde, qn, vdd - qn])


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "margins_post.py")], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}


def test_post_prints_known_figures(tmp_path):
    code, figures = run_post(tmp_path)  # nothing written yet
    assert code != 0 and not figures
    write_run(tmp_path)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["rsnm_mv"] == pytest.approx(1.4e3 * Q_LOW, abs=3)
    # the points tried, from the top: Q - QB = +1.4 V at BL = 0.46 V and -1.3 V at 0.45 V
    flip = 0.46 - 1.4 * (0.45 - 0.46) / (-1.3 - 1.4)
    assert figures["flip_mv"] == pytest.approx(flip * 1e3, abs=0.01)
    assert figures["vlow_assist_mv"] == pytest.approx(-150, abs=0.5)
    assert figures["vlow_noassist_mv"] == pytest.approx(-2, abs=0.1)
    assert figures["wm_assist_mv"] == pytest.approx(flip * 1e3 + 150, abs=0.5)
    assert figures["wm_noassist_mv"] == pytest.approx(flip * 1e3 + 2, abs=0.1)
    assert figures["flipped_assist"] == 1 and figures["flipped_noassist"] == 1


def test_post_fails_on_a_garbled_table(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "margins_flip").read_text().replace("4.6", "4.x", 1)
    (tmp_path / "margins_flip").write_text(text)
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures


def test_post_fails_when_kick_comes_before_the_bitline_is_low(tmp_path):
    write_run(tmp_path, kick_at=1.5e-9)  # BL still near 0.7 V
    code, figures = run_post(tmp_path)
    assert code != 0 and not figures

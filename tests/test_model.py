"""Cases for the model (model/sram_model.py) and its command's measurements and readers (model/run_model.py):
synthetic samples of known mean and sigma, probabilities, yields and a Vmin with known answers, worst picks in
both orders, the charge-sharing depth and the MIMs of the netlist, and missing or garbled inputs that fail.
The butterfly and flip-point measurements themselves have their cases in tests/test_measure.py."""

import math
import re
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import run_model as rm
from model import sram_model as sm

ROOT = Path(__file__).resolve().parents[1]
PHI_M3 = 0.0013498980316300946   # Phi(-3)


# ---------------------------------------------------------------- fits and lines

def test_fit_gaussian_exact_small_sample():
    g = sm.fit_gaussian([1.0, 2.0, 3.0])
    assert g.mu == pytest.approx(2.0)
    assert g.sigma == pytest.approx(1.0)   # sum of squares 2 over n - 1 = 2


def test_fit_gaussian_recovers_known_mean_and_sigma():
    rng = np.random.default_rng(7)
    g = sm.fit_gaussian(rng.normal(0.300, 0.050, 100_000))
    assert g.mu == pytest.approx(0.300, abs=0.001)
    assert g.sigma == pytest.approx(0.050, rel=0.01)


@pytest.mark.parametrize("bad", [[1.0, 2.0], [1.0, float("nan"), 2.0, 3.0], [0.5, 0.5, 0.5], [[1.0, 2.0, 3.0]]])
def test_fit_gaussian_refuses_too_few_garbled_or_flat_samples(bad):
    with pytest.raises(ValueError):
        sm.fit_gaussian(bad)


def test_linear_in_vdd_either_order_of_the_points():
    assert sm.linear_in_vdd(1.6, (1.4, 0.30), (1.98, 0.59)) == pytest.approx(0.40)
    assert sm.linear_in_vdd(1.6, (1.98, 0.59), (1.4, 0.30)) == pytest.approx(0.40)
    assert sm.linear_in_vdd(1.2, (1.4, 0.30), (1.98, 0.59)) == pytest.approx(0.20)   # extrapolated below


def test_linear_in_vdd_refuses_one_supply():
    with pytest.raises(ValueError):
        sm.linear_in_vdd(1.6, (1.4, 0.3), (1.4, 0.5))


def test_gaussian_at_is_linear_in_mean_and_sigma():
    fit = sm.SupplyFit((1.4, sm.Gaussian(0.5, 0.05)), (1.98, sm.Gaussian(1.08, 0.108)))
    g = sm.gaussian_at(fit, 1.69)
    assert g.mu == pytest.approx(0.79)
    assert g.sigma == pytest.approx(0.079)


def test_gaussian_at_refuses_a_sigma_line_below_zero():
    fit = sm.SupplyFit((1.4, sm.Gaussian(0.5, 0.01)), (1.98, sm.Gaussian(1.0, 0.07)))
    with pytest.raises(ValueError):
        sm.gaussian_at(fit, 1.2)


# ---------------------------------------------------------------- probabilities, yield, Vmin

def test_p_bit_known_answers():
    far = sm.Gaussian(1.0, 0.01)   # 100 sigma: no failure
    assert sm.p_bit(sm.Gaussian(0.0, 0.05), far) == pytest.approx(0.5)
    assert sm.p_bit(far, sm.Gaussian(0.0, 0.05)) == pytest.approx(0.5)
    three = sm.Gaussian(0.15, 0.05)
    assert sm.p_bit(three, three) == pytest.approx(2 * PHI_M3 - PHI_M3**2, rel=1e-12)
    # far in the tail the upper tail is exact, not 1 - cdf rounded to zero
    assert sm.p_bit(sm.Gaussian(0.4, 0.05), far) == pytest.approx(6.220960574271785e-16, rel=1e-9)


def test_p_sense_both_signs_of_the_offset_mean():
    # offset N(+-20 mV, 30 mV), split 110 mV: one tail 3 sigma out, the other 4.33 sigma out, either order
    up = sm.p_sense(sm.Gaussian(0.020, 0.030), 0.110)
    down = sm.p_sense(sm.Gaussian(-0.020, 0.030), 0.110)
    assert up == pytest.approx(down, rel=1e-12)
    assert up == pytest.approx(PHI_M3 + 7.3434e-06, rel=1e-4)   # Phi(-3) + Phi(-13/3)


def test_macro_yield_known_answer():
    assert sm.macro_yield(1e-6, 0.0) == pytest.approx((1 - 1e-6) ** 256, rel=1e-12)
    assert sm.macro_yield(0.0, 1e-4) == pytest.approx((1 - 1e-4) ** 16, rel=1e-12)
    assert sm.macro_yield(1.0, 0.0) == 0.0
    with pytest.raises(ValueError):
        sm.macro_yield(-0.1, 0.0)


def test_vmin_known_answer():
    # Y(v) = 1 - 1e-3 exp(-(v - 1.234)/0.05): exactly 0.999 at 1.234 V, rising with v
    def yield_at(v):
        return 1 - 1e-3 * math.exp(-(v - 1.234) / 0.05)
    v, at_floor = sm.vmin(yield_at, 1.0, 1.98)
    assert v == pytest.approx(1.234, abs=1e-5)
    assert not at_floor


def test_vmin_takes_the_highest_failure_below_the_top():
    # the yield holds above 1.5 V, dips below the target between 1.40 and 1.45 V and holds again lower down:
    # Vmin is where it last starts to hold going up (1.45 V), not the lowest point that holds
    def yield_at(v):
        return 0.99 if 1.40 <= v <= 1.45 else 0.9999
    v, at_floor = sm.vmin(yield_at, 1.0, 1.98)
    assert v == pytest.approx(1.45, abs=2e-3)
    assert not at_floor


def test_vmin_at_the_floor_and_failing_at_the_top():
    assert sm.vmin(lambda v: 1.0, 1.0, 1.98) == (1.0, True)
    with pytest.raises(ValueError):
        sm.vmin(lambda v: 0.5, 1.0, 1.98)


# ---------------------------------------------------------------- negative bitline

def test_mim_capacitance_and_depth_known_answers():
    c = sm.mim_capacitance(2.15, 2.15, 2e-15, 0.15e-6)
    assert c == pytest.approx(2e-15 * 2.3 * 2.3)
    assert sm.nbl_depth(1.4, 10e-15, 40e-15, 50e-15) == pytest.approx(-0.14)
    assert sm.capacitance_from_step(-10e-15, -0.1) == pytest.approx(100e-15)
    with pytest.raises(ValueError):
        sm.capacitance_from_step(-10e-15, 0.1)
    with pytest.raises(ValueError):
        sm.nbl_depth(1.4, 0.0, 40e-15, 50e-15)


WDRV = (ROOT / "netlist" / "sram_wdrv.spice").read_text()


def test_mims_of_the_driver_read_from_the_netlist():
    kick, reservoir = rm.mims_of_driver(WDRV)
    assert kick == [(2.15, 2.15, 1.0)]
    assert reservoir == [(2.15, 2.15, 1.0)] * 4


def test_mims_of_the_driver_under_the_reservoir_on_kick_fault():
    faulty = re.sub(r"VNEG\s+VSS\s+sky130_fd_pr__cap_mim_m3_1", "VNEG KICKB sky130_fd_pr__cap_mim_m3_1", WDRV)
    kick, reservoir = rm.mims_of_driver(faulty)
    assert len(kick) == 5 and reservoir == []
    ca, dw = 2e-15, 0.15e-6
    depth_ok = sm.nbl_depth(1.4, rm.bank(*rm.mims_of_driver(WDRV)[:1], ca, dw),
                            rm.bank(rm.mims_of_driver(WDRV)[1], ca, dw), 52e-15)
    depth_fault = sm.nbl_depth(1.4, rm.bank(kick, ca, dw), 0.0, 52e-15)
    assert -0.250 < depth_ok < -0.100
    assert depth_fault < -0.250


@pytest.mark.parametrize("edit", [(r"xcap\s+VNEG\s+KICKB", "xcap VNEG VDD"), (r"xcap\s+VNEG\s+KICKB", "xcap KICKB VNEG"),
                                  (r"(xcg2\s+VNEG\s+VSS\s+sky130_fd_pr__cap_mim_m3_1) w=2.15", r"\1 w=two"),
                                  (r"xcap\s+VNEG\s+KICKB", "* xcap VNEG KICKB"), (r"\.subckt sram_wdrv", ".subckt other")])
def test_mims_of_the_driver_refuse_a_garbled_or_missing_driver(edit):
    garbled = re.sub(edit[0], edit[1], WDRV)
    assert garbled != WDRV
    with pytest.raises(rm.ModelError):
        rm.mims_of_driver(garbled)


def test_mim_parameters_from_the_kits_file(tmp_path):
    kit = tmp_path / "parameters_cap_high.spice"
    kit.write_text(".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n"
                   ".param sw_cap_mim_dw = {1.5e-07+corner_factor*9.5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)\n")
    header = f".param MC_PR_SWITCH=0\n.param corner_factor=1\n.include {kit}\n"
    assert rm.mim_parameters(header) == pytest.approx((2.23e-15, 2.45e-7))
    with pytest.raises(rm.ModelError):
        rm.mim_parameters(header.replace(".param MC_PR_SWITCH=0\n", ""))
    with pytest.raises(rm.ModelError):
        rm.mim_parameters(header.replace(f".include {kit}\n", ""))
    kit.write_text(".param sw_cap_mim_ca = 2e-15\n")
    with pytest.raises(rm.ModelError):
        rm.mim_parameters(header)


# ---------------------------------------------------------------- the decks' tables

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    with open(path, "w") as table:
        table.write(" ".join(names) + "\n")
        for row in rows:
            table.write(" ".join(f"{x:.12e}" for x in row) + "\n")


# the unequal butterfly of tests/test_measure.py (RSNM 4.45/11 of the supply), at V = 1
A_KNOTS = ([0.0, 0.4, 0.5, 1.0], [1.0, 1.0, 0.0, 0.0])
B_KNOTS = ([0.0, 0.45, 0.55, 1.0], [1.0, 1.0, 0.0, 0.0])


def cells_tables(folder, flips, hold=True):
    """Tables as model_cells writes them, for len(flips) cells of one butterfly; cell i flips at flips[i]."""
    t = np.concatenate(([0.0, 0.5e-9], np.linspace(1e-9, 101e-9, 1001))) if hold else np.linspace(1e-9, 101e-9, 1001)
    ramp = np.clip(-0.1 + 1.2 * (t - 1e-9) / 100e-9, -0.1, None)
    bl = np.where(t < 1e-9, 1.0, 1.0 - 1.4 * (t - 1e-9) / 100e-9)
    n = len(flips)
    for k in range(1, math.ceil(n / rm.GROUP) + 1):
        ids = range((k - 1) * rm.GROUP + 1, min(k * rm.GROUP, n) + 1)
        a, b, f = {"time": t, "v(fq)": ramp}, {"time": t, "v(fqb)": ramp}, {"time": t, "v(bl)": bl}
        for i in ids:
            a[f"v(xc{i}.qb)"] = np.interp(ramp, *A_KNOTS)
            b[f"v(xc{i}.q)"] = np.interp(ramp, *B_KNOTS)
            f[f"v(xc{i}.q)"] = 0.5 + (bl - flips[i - 1]) / 2
            f[f"v(xc{i}.qb)"] = 0.5 - (bl - flips[i - 1]) / 2
        write_table(folder / f"model_vtca_{k}", a)
        write_table(folder / f"model_vtcb_{k}", b)
        write_table(folder / f"model_flip_{k}", f)


def test_measure_cells_known_margins_and_flips(tmp_path, monkeypatch):
    monkeypatch.setattr(rm, "N_CELLS", 5)
    monkeypatch.setattr(rm, "GROUP", 2)
    flips = [0.30, 0.25, -0.05, 0.41, 0.12]
    cells_tables(tmp_path, flips)
    rsnm, flip = rm.measure_cells(str(tmp_path))
    assert rsnm == pytest.approx([4.45 / 11] * 5, abs=2e-3)
    assert flip == pytest.approx(flips, abs=1e-6)


def test_measure_cells_fails_on_a_missing_table_or_a_cell_that_never_flips(tmp_path, monkeypatch):
    monkeypatch.setattr(rm, "N_CELLS", 5)
    monkeypatch.setattr(rm, "GROUP", 2)
    cells_tables(tmp_path, [0.30, 0.25, -0.05, 0.41, -0.9])   # the last flips below the ramp's end (-0.4)
    with pytest.raises(rm.ModelError):
        rm.measure_cells(str(tmp_path))
    cells_tables(tmp_path, [0.30, 0.25, -0.05, 0.41, 0.1])
    os.remove(tmp_path / "model_vtcb_2")
    with pytest.raises(FileNotFoundError):
        rm.measure_cells(str(tmp_path))


def test_parse_offsets_known_missing_garbled_and_at_the_bracket():
    assert rm.parse_offsets({"1": "-6.15", "2": "38.96"}, 2, "x") == pytest.approx([-6.15e-3, 38.96e-3])
    for found in ({"1": "-6.15"}, {"1": "-6.15", "2": "nan"}, {"1": "-6.15", "2": "x1"}, {"1": "1", "2": "149.7"}):
        with pytest.raises(rm.ModelError):
            rm.parse_offsets(found, 2, "x")


def test_command_fails_without_its_inputs(tmp_path):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and done.stdout == ""
    environment.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "none.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py")], env=environment,
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode != 0 and done.stdout == ""

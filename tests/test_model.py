# ------------------------------------------------------------------------------------------------------------
# test_model.py: cases for model/sram_model.py and model/run_model.py
# ------------------------------------------------------------------------------------------------------------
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
    # one offset N(+-20 mV, 30 mV) after either held state, split 110 mV: one tail 3 sigma out, the other
    # 4.33 sigma out, in either order
    up, down = sm.Gaussian(0.020, 0.030), sm.Gaussian(-0.020, 0.030)
    assert sm.p_sense(up, up, 0.110, 0.110) == pytest.approx(sm.p_sense(down, down, 0.110, 0.110), rel=1e-12)
    assert sm.p_sense(up, up, 0.110, 0.110) == pytest.approx(PHI_M3 + 7.3434e-06, rel=1e-4)   # Phi(-3) + Phi(-13/3)


def test_p_sense_takes_each_held_state_with_its_own_read():
    # after a 0 the offset is +50 mV, after a 1 it is -20 mV (sigma 30 mV). A 1 read with 110 mV fails 2 sigma
    # out, a 0 read with 200 mV 6 sigma out. Swapping the splits or the states moves the answer.
    after_zero, after_one = sm.Gaussian(0.050, 0.030), sm.Gaussian(-0.020, 0.030)
    phi = {2: 0.022750131948179195, 3: PHI_M3, 5: 2.866515718791939e-07, 6: 9.865876450377e-10}
    assert sm.p_sense(after_zero, after_one, 0.110, 0.200) == pytest.approx(phi[2] + phi[6], rel=1e-9)
    assert sm.p_sense(after_zero, after_one, 0.200, 0.110) == pytest.approx(phi[5] + phi[3], rel=1e-9)
    assert sm.p_sense(after_one, after_zero, 0.110, 0.200) == pytest.approx(7.3434e-06, rel=1e-4)   # Phi(-13/3)
    with pytest.raises(ValueError):
        sm.p_sense(after_zero, after_one, 0.110, 0.0)


def test_fit_pair_pools_one_sigma_around_two_means():
    g0, g1 = sm.fit_pair([1.0, 2.0, 3.0], [11.0, 13.0, 15.0])
    assert (g0.mu, g1.mu) == pytest.approx((2.0, 13.0))
    assert g0.sigma == g1.sigma == pytest.approx(math.sqrt((2.0 + 8.0) / 4))
    with pytest.raises(ValueError):
        sm.fit_pair([1.0, 2.0], [1.0, 2.0, 3.0])


def test_write_margin_both_signs():
    # flips at 300 mV, driven to -150 mV: 450 mV of margin; flips at -50 mV, driven only to +20 mV: -70 mV
    assert sm.write_margin([0.30], -0.15) == pytest.approx([0.45])
    assert sm.write_margin([-0.05], 0.02) == pytest.approx([-0.07])
    assert sm.write_margin([-0.15], 0.30) == pytest.approx([-0.45])     # the arguments swapped
    with pytest.raises(ValueError):
        sm.write_margin([0.3, float("nan")], -0.1)
    with pytest.raises(ValueError):
        sm.write_margin([0.3], float("inf"))


def test_macro_yield_known_answer():
    assert sm.macro_yield(1e-6, 0.0) == pytest.approx((1 - 1e-6) ** 256, rel=1e-12)
    assert sm.macro_yield(0.0, 1e-4) == pytest.approx((1 - 1e-4) ** 16, rel=1e-12)
    assert sm.macro_yield(1.0, 0.0) == 0.0
    with pytest.raises(ValueError):
        sm.macro_yield(-0.1, 0.0)


def test_supply_grid():
    assert sm.supply_grid(1.0, 1.4, 0.05) == [1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]
    with pytest.raises(ValueError):
        sm.supply_grid(1.0, 1.42, 0.05)


GRID = [1.0, 1.05, 1.1, 1.15, 1.2, 1.25, 1.3, 1.35, 1.4]


def counted(check):
    asked = []

    def wrapped(v):
        asked.append(v)
        return check(v)
    return wrapped, asked


def test_vmin_on_grid_known_answer_and_few_full_checks():
    # the macro functions from 1.1 V up, the yield holds from 1.2 V up: Vmin 1.2 V, 1.15 V failed below it
    works, asked_works = counted(lambda v: v >= 1.1 - 1e-9)
    holds, asked_holds = counted(lambda v: v >= 1.2 - 1e-9)
    assert sm.vmin_on_grid(GRID, works, holds) == (1.2, False, 1.15)
    assert len(asked_works) <= 4
    assert asked_holds[1:] == [1.1, 1.15, 1.2]   # after the top: up from the lowest that works


def test_vmin_on_grid_functional_limit_alone():
    assert sm.vmin_on_grid(GRID, lambda v: v >= 1.25, lambda v: v >= 1.25) == (1.25, False, 1.2)
    assert sm.vmin_on_grid(GRID, lambda v: v >= 1.35, lambda v: v >= 1.35) == (1.35, False, 1.3)


def test_vmin_on_grid_at_the_floor_and_failing_at_the_top():
    assert sm.vmin_on_grid(GRID, lambda v: True, lambda v: True) == (1.0, True, None)
    assert sm.vmin_on_grid(GRID, lambda v: True, lambda v: v > 1.39) == (1.4, False, 1.35)
    with pytest.raises(ValueError):
        sm.vmin_on_grid(GRID, lambda v: True, lambda v: False)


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
    assert rm.parse_offsets({"1": "-146.48", "2": "146.48"}, 2, "x") == pytest.approx([-0.14648, 0.14648])
    for found in ({"1": "-6.15"}, {"1": "-6.15", "2": "nan"}, {"1": "-6.15", "2": "x1"}, {"1": "1", "2": "149.7"}, {"1": "-148.83", "2": "1"}):
        with pytest.raises(rm.ModelError):
            rm.parse_offsets(found, 2, "x")


def test_measure_sa_splits_the_held_states(tmp_path, monkeypatch):
    monkeypatch.setattr(rm, "N_SA", 4)
    (tmp_path / "model_sa.log").write_text("sa_offset 1 = 20\nsa_offset 2 = -30\nsa_offset 3 = 24\nsa_offset 4 = -26\n")
    after_zero, after_one = rm.measure_sa(str(tmp_path))
    assert after_zero == pytest.approx([0.020, 0.024])
    assert after_one == pytest.approx([-0.030, -0.026])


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

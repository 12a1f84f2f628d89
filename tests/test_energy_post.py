# ------------------------------------------------------------------------------------------------------------
# test_energy_post.py: known-answer cases for benches/energy_post.py
# ------------------------------------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(os.path.dirname(HERE), "benches")]

import energy_post  # noqa: E402
import gen_macro  # noqa: E402
import synth  # noqa: E402

VDD = 1.8
NAMES = ["time", "v(clk)"] + [f"i(v{name})" for name in gen_macro.ENERGY_SUPPLIES]


def record(charge_fc):
    """A run of the energy bench's cycles in which each block draws a 1 ns current pulse of charge_fc[block][kind]
    femtocoulombs 2 ns into each cycle (the supply's current is negative: it delivers)."""
    ops = gen_macro.energy_ops()
    t = np.arange(0.0, synth.T0 + len(ops) * synth.PERIOD + 1e-9, 10e-12)
    w = {"time": t, "v(clk)": np.zeros_like(t)}
    for k in range(len(ops)):
        s = synth.T0 + k * synth.PERIOD
        w["v(clk)"][(t >= s) & (t < s + synth.PERIOD / 2)] = VDD
    for name in gen_macro.ENERGY_SUPPLIES:
        current = np.zeros_like(t)
        for k, (me, we, _, _) in enumerate(ops):
            kind = energy_post.KINDS[(me, we if me else 0)]
            s = synth.T0 + k * synth.PERIOD
            current[(t >= s + 2e-9) & (t < s + 3e-9)] = -charge_fc[name][kind] * 1e-15 / 1e-9
        w[f"i(v{name})"] = current
    return w


def run(tmp_path, capsys, charge_fc, names=NAMES):
    synth.write_table(tmp_path / "energy.txt", record(charge_fc), names)
    energy_post.main(["energy_post.py", str(tmp_path), str(VDD)])
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()}


CHARGE = {"ctrl": {"idle": 50, "read": 100, "write": 200}, "tim": {"idle": 10, "read": 1000, "write": 500},
          "dec": {"idle": 0, "read": 200, "write": 200}, "col": {"idle": 0, "read": 2000, "write": 4000}}


def test_known_charges(tmp_path, capsys):
    f = run(tmp_path, capsys, CHARGE)
    # 1000 fC at 1.8 V is 1.8 pJ
    assert f["energy_tim_read_pj"] == pytest.approx(1.8, rel=0.02)
    assert f["energy_col_write_pj"] == pytest.approx(7.2, rel=0.02)
    assert f["energy_ctrl_idle_pj"] == pytest.approx(0.09, rel=0.02)
    assert f["energy_macro_read_pj"] == pytest.approx(3300 * 1.8e-3, rel=0.02)
    assert f["energy_macro_write_pj"] == pytest.approx(4900 * 1.8e-3, rel=0.02)
    # (5.94 + 8.82) pJ / 2 / 20 ns
    assert f["pair_uw"] == pytest.approx((5.94 + 8.82) / 2 / 20e-9 * 1e-6, rel=0.02)


def test_doubled_and_reversed_current(tmp_path, capsys):
    doubled = {b: {k: 2 * v for k, v in kinds.items()} for b, kinds in CHARGE.items()}
    assert run(tmp_path, capsys, doubled)["pair_uw"] == pytest.approx(2 * run(tmp_path, capsys, CHARGE)["pair_uw"],
                                                                      rel=0.01)
    reversed_ = {b: {k: -v for k, v in kinds.items()} for b, kinds in CHARGE.items()}
    assert run(tmp_path, capsys, reversed_)["pair_uw"] < 0


def test_a_missing_supply_fails(tmp_path, capsys):
    with pytest.raises(ValueError):
        run(tmp_path, capsys, CHARGE, names=[n for n in NAMES if n != "i(vdec)"])

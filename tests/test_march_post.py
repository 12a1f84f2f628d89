# ------------------------------------------------------------------------------------------------------------
# test_march_post.py: known-answer cases for benches/march_post.py
# ------------------------------------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(os.path.dirname(HERE), "benches")]

import march_post  # noqa: E402

NS = 1e-9


def supply(current):
    """ngspice's i(vdd) for a macro drawing `current` (A) between 10 and 30 ns, 0 elsewhere."""
    t = np.linspace(0.0, 40 * NS, 401)
    return t, np.where((t >= 10 * NS) & (t <= 30 * NS), -current, 0.0)


def test_power_of_a_known_current():
    t, i = supply(100e-6)                              # 100 uA at 1.8 V: 180 uW
    assert march_post.active_power(t, i, 10 * NS, 30 * NS, 1.8) == pytest.approx(180e-6, rel=1e-3)


def test_doubled_current_doubles_the_power():
    t, i = supply(200e-6)
    assert march_post.active_power(t, i, 10 * NS, 30 * NS, 1.8) == pytest.approx(360e-6, rel=1e-3)


def test_window_is_the_one_asked_for():
    t, i = supply(100e-6)                              # half the window draws nothing
    assert march_post.active_power(t, i, 20 * NS, 40 * NS, 1.8) == pytest.approx(90e-6, rel=1e-2)


def test_reversed_current_fails():
    t, i = supply(-100e-6)
    with pytest.raises(ValueError, match="reversed"):
        march_post.active_power(t, i, 10 * NS, 30 * NS, 1.8)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        march_post.main(["march_post.py", "march", str(tmp_path), "1.8"])

# ------------------------------------------------------------------------------------------------------------
# test_model_access.py: cases for the access deck's measurement
# ------------------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from model import measure

VDD = 1.4
T = np.round(np.arange(0.0, 62e-9 + 1e-12, 10e-12), 15)


def pulse(rise, fall, low=0.0, high=VDD, edge=0.1e-9):
    """low, ramping to high from rise to rise + edge, and back from fall to fall + edge."""
    return np.interp(T, [0.0, rise, rise + edge, fall, fall + edge, T[-1]], [low, low, high, high, low, low])


def step(at, before, after, edge=0.1e-9):
    return np.interp(T, [0.0, at, at + edge, T[-1]], [before, before, after, after])


def wave(**change):
    """Three cycles as benches/model_access.sp runs them, all working: CLK rises at 2, 22 and 42 ns.
    Read of 1: SAE 5 to 12.5 ns (its middle at 5.05 ns), BLB from 1.4 V at 3 ns to 0.2 V at 6 ns: 0.58 V at
    5.05 ns, a split of 0.82 V.
    Write of 0: WL0 24 to 30 ns, BL at -0.1 V from 25 to 29 ns and -0.2 V at 31 ns, after the wordline.
    Read of 0: SAE 45 to 51 ns, BL from 1.4 V at 43 ns to 0.5 V at 46 ns: 0.785 V at 45.05 ns, a split of 0.615 V."""
    w = {"time": T}
    w["v(clk)"] = pulse(2e-9, 12e-9) + pulse(22e-9, 32e-9) + pulse(42e-9, 52e-9)
    w["v(wlen)"] = pulse(3e-9, 11e-9) + pulse(23e-9, 31e-9) + pulse(43e-9, 51e-9)
    w["v(wde)"] = pulse(23e-9, 33e-9)
    w["v(kick)"] = pulse(25e-9, 31e-9)
    w["v(sae)"] = pulse(5e-9, 12.5e-9) + pulse(45e-9, 51e-9)
    w["v(wl0)"] = pulse(4e-9, 10e-9) + pulse(24e-9, 30e-9) + pulse(44e-9, 50e-9)
    w["v(blb)"] = np.interp(T, [0, 3e-9, 6e-9, 14e-9, 62e-9], [VDD, VDD, 0.2, VDD, VDD])
    w["v(bl)"] = np.interp(T, [0, 23e-9, 24e-9, 25e-9, 29e-9, 30e-9, 31e-9, 32e-9, 34e-9, 43e-9, 46e-9, 54e-9, 62e-9],
                           [VDD, VDD, 0.0, -0.1, -0.1, 0.0, -0.2, 0.0, VDD, VDD, 0.5, VDD, VDD])
    w["v(q)"] = np.interp(T, [0, 6e-9, 6.1e-9, 46e-9, 46.1e-9, 62e-9], [0, 0, VDD, VDD, 0, 0])
    w["v(xc0.q)"] = step(26e-9, VDD, 0.0)
    w["v(xc0.qb)"] = step(26e-9, 0.0, VDD)
    for row in range(1, 16):
        w[f"v(xc{row}.q)"] = np.full_like(T, VDD if row < 8 else 0.0)
    w.update(change)
    return w


def test_a_working_access_known_figures():
    found = measure.access_figures(wave(), VDD)
    assert found.faults == []
    assert found.split_one == pytest.approx(0.82, abs=1e-3)
    assert found.split_zero == pytest.approx(0.615, abs=1e-3)
    assert found.sae_width == pytest.approx(6e-9, abs=0.02e-9)       # the shorter pulse, the second read's
    assert found.v_low == pytest.approx(-0.1, abs=1e-3)               # -0.2 V comes after the wordline


def test_the_shorter_sae_pulse_either_order():
    found = measure.access_figures(wave(**{"v(sae)": pulse(5e-9, 9e-9) + pulse(45e-9, 51e-9)}), VDD)
    assert found.sae_width == pytest.approx(4e-9, abs=0.02e-9)
    assert found.faults == []


@pytest.mark.parametrize("change, fault", [
    ({"v(sae)": pulse(5e-9, 12.5e-9)}, "cycle 2: SAE never rose"),
    ({"v(q)": np.interp(T, [0, 6e-9, 6.1e-9, 62e-9], [0, 0, VDD, VDD])}, "cycle 2: Q does not hold the 0"),
    ({"v(q)": np.zeros_like(T)}, "cycle 0: Q does not hold the 1"),
    ({"v(xc0.q)": np.full_like(T, VDD), "v(xc0.qb)": np.zeros_like(T)}, "cycle 1: the write of 0 did not flip"),
    ({"v(wde)": pulse(23e-9, 43e-9)}, "cycle 1: WDE still high"),
    ({"v(wl0)": pulse(4e-9, 10e-9) + pulse(24e-9, 30e-9, high=0.8 * VDD) + pulse(44e-9, 50e-9)},
     "cycle 1: the wordline is not above 90%"),
    ({"v(xc9.q)": step(30e-9, 0.0, VDD)}, "row 9 lost its 0"),
    ({"v(wl0)": pulse(4e-9, 10e-9) + pulse(32.5e-9, 36e-9) + pulse(44e-9, 50e-9)},
     "cycle 1: the wordline is not above 90% before CLK falls"),
    ({"v(wlen)": pulse(3e-9, 11e-9) + pulse(32.5e-9, 35e-9) + pulse(43e-9, 51e-9)},
     "cycle 1: WLEN did not rise before CLK fell"),
    ({"v(blb)": np.full_like(T, VDD), "v(bl)": np.interp(T, [0, 3e-9, 6e-9, 14e-9, 62e-9], [VDD, VDD, 0.2, VDD, VDD])},
     "cycle 0: split -820.0 mV"),
])
def test_each_fault_is_named(change, fault):
    found = measure.access_figures(wave(**change), VDD)
    assert any(line.startswith(fault) for line in found.faults), found.faults


def test_a_garbled_record_fails():
    with pytest.raises(ValueError):
        measure.access_figures(wave(**{"v(clk)": pulse(2e-9, 12e-9) + pulse(22e-9, 32e-9)}), VDD)
    with pytest.raises(ValueError):
        measure.access_figures(wave(**{"v(bl)": np.full(T.size, np.nan)}), VDD)
    broken = wave()
    del broken["v(sae)"]
    with pytest.raises(KeyError):
        measure.access_figures(broken, VDD)

# ------------------------------------------------------------------------------------------------------------
# test_orderings.py: known-answer cases for benches/orderings.py
# ------------------------------------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [HERE, os.path.join(os.path.dirname(HERE), "benches")]

import gen_macro  # noqa: E402
import orderings  # noqa: E402
import synth  # noqa: E402

NS = 1e-9
PREDECODE = [f"xdec.ph{p}" for p in range(4)] + ["xdec.a0b", "xdec.a1b"]


def run(ops, **kw):
    w = synth.macro(ops, stored=gen_macro.NBL_STORED, **kw)
    return w, orderings.analyse(w, ops, 1.4, "", ["xcol"], ["xcol"], ["q"], lambda data, i: data & 1,
                                predecode=PREDECODE)


def worst(slack, key):
    return min(slack[key])[0]


def test_slacks_of_a_known_run():
    # edges of tests/synth.py: WLEN rises 0.42 ns after the registers settle (0.5 ns + 90% of a 0.1 ns edge);
    # SAE 0.2 ns after the split reaches 240 mV at 0.3 mV/ps; the footer gate at 50% 0.16 ns before KICKB at 90%
    _, (_, _, splits, slack, peaks) = run(gen_macro.nbl_ops())
    assert worst(slack, "t1") == pytest.approx(0.42 * NS, abs=0.01 * NS)
    assert worst(slack, "t2") == pytest.approx(0.32 * NS, abs=0.01 * NS)
    assert worst(slack, "t3") == pytest.approx(0.20 * NS, abs=0.01 * NS)
    assert worst(slack, "t4") == pytest.approx(0.20 * NS, abs=0.01 * NS)
    assert worst(slack, "t5") == pytest.approx(0.76 * NS, abs=0.01 * NS)
    assert worst(slack, "footer") == pytest.approx(0.16 * NS, abs=0.01 * NS)
    # OPEN at 10% 2.01 ns after CLK falls; WDE below 10% 1.29 ns after it
    assert worst(slack, "t8") == pytest.approx(0.72 * NS, abs=0.01 * NS)
    assert min(splits) == pytest.approx(0.300, abs=0.005)
    assert max(peaks)[0] == pytest.approx(0.0, abs=1e-6)


def test_kick_before_the_footer_gives_a_negative_slack():
    # the footer gate starts to fall 0.1 ns after KICKB: its 50% is 0.14 ns after KICKB's 90%
    _, (_, _, _, slack, _) = run(gen_macro.nbl_ops(), fg_at=2.7 * NS)
    assert worst(slack, "footer") == pytest.approx(-0.14 * NS, abs=0.01 * NS)


def test_latches_opening_before_the_access_ends_give_a_negative_t8():
    # OPEN up 1.0 ns after CLK falls, before WDE is below 10% (1.29 ns)
    _, (_, _, _, slack, _) = run(gen_macro.nbl_ops(), open_at=1.0 * NS)
    assert worst(slack, "t8") == pytest.approx(-0.28 * NS, abs=0.01 * NS)


def test_latches_opening_in_the_high_phase_of_an_idle_cycle_fail_t8():
    ops = gen_macro.nbl_ops()
    w = synth.macro(ops, stored=gen_macro.NBL_STORED)
    t = w["time"]
    s = synth.T0 + 7 * synth.PERIOD                      # cycle 7: ME low; OPEN back up 2 ns after CLK rises
    w["v(open)"][(t > s + 2.0 * NS) & (t < s + 9.0 * NS)] = 1.4
    _, _, _, slack, _ = orderings.analyse(w, ops, 1.4, "", ["xcol"], ["xcol"], ["q"], lambda d, i: d & 1,
                                          predecode=PREDECODE)
    assert worst(slack, "t8") < -7 * NS


def test_a_latch_that_moves_during_the_access_fails_t1():
    ops = gen_macro.nbl_ops()
    w = synth.macro(ops, stored=gen_macro.NBL_STORED)
    t = w["time"]
    s = synth.T0 + 5 * synth.PERIOD                      # cycle 5 writes row 10; A_L1 moves at 3 ns
    w["v(a_l1)"][(t > s + 3.0 * NS) & (t < s + 9.0 * NS)] = 0.0
    _, _, _, slack, _ = orderings.analyse(w, ops, 1.4, "", ["xcol"], ["xcol"], ["q"], lambda d, i: d & 1,
                                          predecode=PREDECODE)
    assert worst(slack, "t1") < -1 * NS


def test_late_predecoder_is_timed_in_t1():
    ops = gen_macro.nbl_ops()
    w = synth.macro(ops, stored=gen_macro.NBL_STORED)
    # the predecoder line PH3 settles at 1.9 ns in cycle 3 (address 15), 0.95 ns after WLEN rises (10%)
    t = w["time"]
    s = synth.T0 + 3 * synth.PERIOD
    late = (t > s + 0.5 * NS) & (t < s + 1.9 * NS)
    w["v(xdec.ph3)"][late] = 0.0
    _, _, _, slack, _ = orderings.analyse(w, ops, 1.4, "", ["xcol"], ["xcol"], ["q"], lambda d, i: d & 1,
                                          predecode=PREDECODE)
    assert worst(slack, "t1") == pytest.approx(-0.95 * NS, abs=0.02 * NS)


def test_a_wrong_row_pulse_is_the_peak():
    ops = gen_macro.nbl_ops()
    w = synth.macro(ops, stored=gen_macro.NBL_STORED)
    t = w["time"]
    s = synth.T0 + 4 * synth.PERIOD                      # cycle 4 reads row 0; row 15 pulses to 0.3 V
    pulse = (t > s + 1.0 * NS) & (t < s + 1.2 * NS)
    w["v(wl15)"][pulse] = 0.3
    _, _, _, _, peaks = orderings.analyse(w, ops, 1.4, "", ["xcol"], ["xcol"], ["q"], lambda d, i: d & 1,
                                          predecode=PREDECODE)
    peak, where = max(peaks)
    assert peak == pytest.approx(0.3, abs=1e-9)
    assert "cycle 4" in where and "wl15" in where


@pytest.mark.parametrize("times", [(3.0, 4.5), (4.5, 3.0)])
def test_worst_access_in_either_order(times):
    # two reads that change Q, the slower one first or second: the worst is 4.5 ns either way
    ops = [(0, 0, 0, 0), (1, 1, 2, 1), (1, 0, 2, 0), (1, 1, 3, 0), (1, 0, 3, 0), (0, 0, 0, 0)]
    w = synth.macro(ops, access=[t * NS for t in times])
    bits_ok, accesses, _, _, _ = orderings.analyse(w, ops, 1.4, "", ["xcol"], ["xcol"], ["q"],
                                                   lambda d, i: d & 1, slacks=False)
    assert bits_ok == 2
    assert max(accesses) == pytest.approx(4.5 * NS, abs=0.01 * NS)
    assert min(accesses) == pytest.approx(3.0 * NS, abs=0.01 * NS)


def test_one_flipped_bit_is_counted():
    columns = [f"xdut.xcol{b}" for b in range(16)]
    ops = [(0, 0, 0, 0), (1, 1, 1, 0x5555), (1, 0, 1, 0), (0, 0, 0, 0)]

    def bit_of(data, i):
        return (data >> i) & 1

    w = synth.macro(ops, columns=columns, top="xdut.", bit_of=bit_of)
    qs = [f"q{b}" for b in range(16)]
    good = orderings.analyse(w, ops, 1.4, "xdut.", columns, [], qs, bit_of, slacks=False)[0]
    assert good == 16
    t = w["time"]
    end = synth.T0 + 3 * synth.PERIOD
    w["v(q4)"][(t > end - 3 * NS) & (t < end)] = 0.0          # bit 4 of 0x5555 reads 0
    assert orderings.analyse(w, ops, 1.4, "xdut.", columns, [], qs, bit_of, slacks=False)[0] == 15


def test_a_missing_edge_fails():
    ops = gen_macro.nbl_ops()
    w = synth.macro(ops, stored=gen_macro.NBL_STORED)
    w["v(sae)"] = np.zeros_like(w["v(sae)"])                  # SAE never rises
    with pytest.raises(ValueError, match="SAE"):
        orderings.analyse(w, ops, 1.4, "", ["xcol"], ["xcol"], ["q"], lambda d, i: d & 1, predecode=PREDECODE)


def test_a_missing_net_fails():
    ops = gen_macro.nbl_ops()
    w = synth.macro(ops, stored=gen_macro.NBL_STORED)
    del w["v(xcol.xwd.fg)"]
    with pytest.raises(KeyError):
        orderings.analyse(w, ops, 1.4, "", ["xcol"], ["xcol"], ["q"], lambda d, i: d & 1, predecode=PREDECODE)

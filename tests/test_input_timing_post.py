# ------------------------------------------------------------------------------------------------------------
# test_input_timing_post.py: known-answer cases for benches/input_timing_post.py
# ------------------------------------------------------------------------------------------------------------
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import input_timing_post as post  # noqa: E402
from gen_macro import PERIOD, TIMING_WORDS, rise  # noqa: E402

PS = 1e-12


def sweep(setup_ps, hold_ps, bad_inside=True):
    """Verdicts over -300..+300 ps: new up to -setup, old from +hold, bad (or old) between."""
    points = []
    for offset in range(-300, 301, 25):
        if offset <= -setup_ps:
            verdict = "new"
        elif offset >= hold_ps:
            verdict = "old"
        else:
            verdict = "bad" if bad_inside else "old"
        points.append((offset * PS, verdict))
    return points


def test_setup_hold_known_window():
    setup, hold = post.setup_hold(sweep(100, 50))
    assert setup == pytest.approx(100 * PS) and hold == pytest.approx(50 * PS)


def test_setup_hold_negative_hold_and_either_order():
    points = sweep(150, -50)
    forward = post.setup_hold(points)
    backward = post.setup_hold(list(reversed(points)))
    assert forward == backward
    assert forward[0] == pytest.approx(150 * PS) and forward[1] == pytest.approx(-50 * PS)


def test_setup_hold_takes_the_safe_side_of_a_stray_verdict():
    # a 'bad' at -200 ps inside an otherwise 'new' run moves setup out to 225 ps, never in
    points = [(o, "bad" if abs(o + 200 * PS) < 1e-15 else v) for o, v in sweep(100, 50)]
    setup, _ = post.setup_hold(points)
    assert setup == pytest.approx(225 * PS)


def test_setup_hold_refuses_an_unbracketed_sweep():
    with pytest.raises(ValueError):
        post.setup_hold([(o, "new") for o, _ in sweep(100, 50)])
    with pytest.raises(ValueError):
        post.setup_hold([(0.0, "new")])


def test_offset_tags():
    assert post.offset_of("m125") == -125 and post.offset_of("p0") == 0
    for bad in ("x12", "m", "p1a", ""):
        with pytest.raises(ValueError):
            post.offset_of(bad)


def synthetic(offset, taken_at_2="new", stray_wl=None, vdd=1.8, latch_delay=300 * PS):
    """A record of the sweep's words: every pin changes `offset` after its edge; at edge 2 the registers take
    the new or the old word; each access raises the addressed wordline (and stray_wl, when given)."""
    time = np.arange(0, rise(len(TIMING_WORDS) - 1) + 10e-9, 20 * PS)
    wave = {"time": time}
    clk = np.zeros_like(time)
    for cycle in range(len(TIMING_WORDS)):
        clk[(time >= rise(cycle)) & (time < rise(cycle) + PERIOD / 2)] = vdd
    wave["v(clk)"] = clk
    for pin in post.pin_levels(TIMING_WORDS[0]):
        level = np.full_like(time, post.pin_levels(TIMING_WORDS[0])[pin] * vdd)
        for cycle in range(1, len(TIMING_WORDS)):
            level[time >= rise(cycle) + offset] = post.pin_levels(TIMING_WORDS[cycle])[pin] * vdd
        wave[f"v({pin})"] = level
    taken = [TIMING_WORDS[0]] + [TIMING_WORDS[c - 1] if (c == 2 and taken_at_2 == "old") else TIMING_WORDS[c]
                                 for c in range(1, len(TIMING_WORDS))]
    for reg in post.register_levels(TIMING_WORDS[0]):
        level = np.zeros_like(time)
        for cycle, word in enumerate(taken):
            level[time >= rise(cycle) + latch_delay] = post.register_levels(word)[reg] * vdd
        wave[f"v({reg})"] = level
    # WLEN rises 1 ns into each access, WDE 0.8 ns into each write
    for name, delay, kind in (("wlen", 1e-9, ("rd", "wr")), ("wde", 0.8e-9, ("wr",))):
        level = np.zeros_like(time)
        for cycle, word in enumerate(taken):
            regs = post.register_levels(word)
            if any(regs[k] for k in kind):
                level[(time >= rise(cycle) + delay) & (time < rise(cycle) + PERIOD / 2)] = vdd
        wave[f"v({name})"] = level
    for name in post.PREDECODE:
        wave[f"v({name})"] = np.zeros_like(time)
    wls = np.zeros((16, time.size))
    for cycle, word in enumerate(taken):
        regs = post.register_levels(word)
        window = (time >= rise(cycle) + 1e-9) & (time < rise(cycle) + 5e-9)
        if regs["rd"] or regs["wr"]:
            wls[word[2], window] = vdd
            if stray_wl is not None and cycle == 2:
                wls[stray_wl, window] = 0.2
    for r in range(16):
        wave[f"v(wl{r})"] = wls[r]
    return wave


def test_classify_new_old_and_a_stray_wordline():
    new = post.classify_edge(synthetic(-200 * PS), 2, 1.8)
    assert new["a0"][1] == "new" and new["d0"][1] == "new" and new["we"][1] == "new"
    assert new["a0"][0] == pytest.approx(-200 * PS, abs=25 * PS)
    old = post.classify_edge(synthetic(200 * PS, taken_at_2="old"), 2, 1.8)
    assert old["a0"][1] == "old" and old["d0"][1] == "old"
    stray = post.classify_edge(synthetic(-200 * PS, stray_wl=3), 2, 1.8)
    assert stray["a0"][1] == "bad" and stray["we"][1] == "bad"
    assert stray["d0"][1] == "new"       # the data pins do not choose the row


def test_a_latch_output_that_settles_late_is_bad():
    # edge 2 writes: the latches pass the word 0.9 ns after CLK, 0.1 ns before WLEN and after WDE (T1 asks 150 ps)
    late = post.classify_edge(synthetic(-200 * PS, latch_delay=900 * PS), 2, 1.8)
    assert late["a0"][1] == "bad" and late["d0"][1] == "bad"
    in_time = post.classify_edge(synthetic(-200 * PS, latch_delay=600 * PS), 2, 1.8)
    assert in_time["a0"][1] == "new" and in_time["d0"][1] == "new"


def test_classify_refuses_a_missing_clock_edge():
    wave = synthetic(-200 * PS)
    wave["v(clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(ValueError):
        post.classify_edge(wave, 2, 1.8)

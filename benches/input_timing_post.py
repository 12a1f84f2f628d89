# ------------------------------------------------------------------------------------------------------------
# input_timing_post.py: setup and hold at the pins from the input-timing sweep
# ------------------------------------------------------------------------------------------------------------
# One transient a sweep offset (TIMING_OFFSETS_PS): every input changes at that offset from its CLK edge.
# A missing or garbled table, or a sweep that does not bracket a pin's window, prints no figure.

import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))
sys.path.insert(0, HERE)
from gen_macro import PERIOD, TIMING_OFFSETS_PS, TIMING_WORDS, rise  # noqa: E402
from model.measure import read_columns  # noqa: E402
from model.waves import first_crossing, last_crossing, value_at  # noqa: E402

WL_LIMIT = 0.050      # V: an unselected wordline's highest allowed level
SAMPLE_AFTER = 9e-9   # s after the edge at which the latches' outputs are read
# s around the edge in which a pin's change is looked for: the sweep's offsets and the input buffer's delay
SWEEP = (min(TIMING_OFFSETS_PS) * 1e-12 - 0.5e-9, max(TIMING_OFFSETS_PS) * 1e-12 + 1e-9)


def pin_levels(word):
    """Pin name -> level (0/1) of one word (me, we, address, data)."""
    me, we, address, data = word
    levels = {"me": me, "we": we}
    levels.update({f"a{b}": (address >> b) & 1 for b in range(4)})
    levels.update({f"d{b}": (data >> b) & 1 for b in range(16)})
    return levels


def register_levels(word):
    """Register output name -> level that the word should leave in it."""
    me, we, address, data = word
    levels = {"rd": int(me and not we), "wr": int(me and we)}
    levels.update({f"a_l{b}": (address >> b) & 1 for b in range(4)})
    levels.update({f"d_l{b}": (data >> b) & 1 for b in range(16)})
    return levels


T1_MARGIN = 0.15e-9   # s: latch outputs settled this long before WLEN or WDE rise
PREDECODE = [f"xdec.ph{p}" for p in range(4)] + ["xdec.a0b", "xdec.a1b"]


# which register outputs each input feeds
FEEDS = {"me": ("rd", "wr"), "we": ("rd", "wr")}
FEEDS.update({f"a{b}": (f"a_l{b}",) for b in range(4)})
FEEDS.update({f"d{b}": (f"d_l{b}",) for b in range(16)})


def group_of(pin):
    return pin if pin in ("me", "we") else pin[0]


def logic_level(voltage, vdd):
    """1 above 90% of VDD, 0 below 10%, None between."""
    if voltage >= 0.9 * vdd:
        return 1
    if voltage <= 0.1 * vdd:
        return 0
    return None


def classify_edge(wave, cycle, vdd):
    """For the edge of this cycle: {pin: (offset at the pin in s, 'new' | 'old' | 'bad')} for each pin that
    changes there. wave: the columns of one transient (time, v(clk), the pins, the registers, v(wl0..15)).
    The offset is the input buffer's output crossing VDD/2, less CLK's crossing.
        new   the register holds this edge's word 9 ns after the edge; for an access, no wordline but the
              addressed one rose above 50 mV (R6, row wl_unselected) and the latch output, with the
              predecoded lines for the address, settled 150 ps before WLEN or WDE rose (T1)
        old   the same with the previous word: the change came after the register had closed
        bad   anything else: a level between 10% and 90% of VDD, or another wordline rose"""
    time = wave["time"]
    edge = first_crossing(time, wave["v(clk)"], vdd / 2, +1, rise(cycle) - 1e-9, rise(cycle) + 1e-9, "CLK")
    if edge is None:
        raise ValueError(f"CLK does not rise near {rise(cycle):.3g} s")
    new_word, old_word = TIMING_WORDS[cycle], TIMING_WORDS[cycle - 1]
    new_pins, old_pins = pin_levels(new_word), pin_levels(old_word)
    new_regs, old_regs = register_levels(new_word), register_levels(old_word)
    sample = edge + SAMPLE_AFTER
    held = {name: logic_level(value_at(time, wave[f"v({name})"], sample, name), vdd) for name in new_regs}
    # the access this edge starts, as the registers took it: only its wordline may rise
    if held["rd"] is None or held["wr"] is None or None in (held[f"a_l{b}"] for b in range(4)):
        access_clean = False
    else:
        addressed = sum(held[f"a_l{b}"] << b for b in range(4)) if (held["rd"] or held["wr"]) else None
        window = (time >= edge) & (time <= edge + PERIOD - 0.5e-9)
        access_clean = all(np.max(wave[f"v(wl{r})"][window]) <= WL_LIMIT for r in range(16) if r != addressed)
    # T1: the access's enables against the latest settling of what the latches pass on
    opens = [first_crossing(time, wave[f"v({n})"], 0.1 * vdd, +1, edge, edge + PERIOD / 2, n) for n in ("wlen", "wde")]
    opens = [m for m in opens if m is not None]

    def settled_in_time(names):
        if not opens:
            return True
        latest = edge - PERIOD / 2
        for name in names:
            for level in (0.1 * vdd, 0.9 * vdd):
                moment = last_crossing(time, wave[f"v({name})"], level, 0, edge - PERIOD / 2, edge + PERIOD / 2, name)
                latest = max(latest, moment if moment is not None else latest)
        return latest <= min(opens) - T1_MARGIN
    result = {}
    for pin in new_pins:
        if new_pins[pin] == old_pins[pin]:
            continue
        crossing = first_crossing(time, wave[f"v({pin})"], vdd / 2, +1 if new_pins[pin] else -1,
                                  edge + SWEEP[0], edge + SWEEP[1], pin)
        if crossing is None:
            raise ValueError(f"{pin} does not change within the sweep's reach of the edge at {edge:.4g} s")
        outputs = [o for o in FEEDS[pin] if new_regs[o] != old_regs[o]]
        if not outputs:      # e.g. WE with ME low: the change reaches no register output, so it says nothing
            continue
        if group_of(pin) != "d" and not access_clean:
            verdict = "bad"   # the address and the controls decide which wordline rises
        elif all(held[o] == new_regs[o] for o in outputs):
            verdict = "new" if settled_in_time(outputs + (PREDECODE if group_of(pin) == "a" else [])) else "bad"
        elif all(held[o] == old_regs[o] for o in outputs):
            verdict = "old"
        else:
            verdict = "bad"
        result[pin] = (crossing - edge, verdict)
    return result


def setup_hold(points, label="pin"):
    """points: (offset in s, verdict) of one pin at one edge, over the sweep, in any order.
    Returns (setup, hold) in s: setup = -(the latest offset up to which every change was taken as new),
    hold = the earliest offset from which every change was left out as old. Raises ValueError when the
    earliest offset is not 'new' or the latest not 'old' (the sweep does not bracket the window).
    Both are on the sweep's 25 ps grid, rounded towards the safe side; a negative hold means the input may
    change that long before the edge."""
    if len(points) < 2:
        raise ValueError(f"{label}: fewer than two offsets")
    points = sorted(points)
    verdicts = [v for _, v in points]
    if verdicts[0] != "new" or verdicts[-1] != "old":
        raise ValueError(f"{label}: the sweep does not bracket the window (first {verdicts[0]}, last {verdicts[-1]})")
    last_new = 0
    while last_new + 1 < len(points) and verdicts[last_new + 1] == "new":
        last_new += 1
    first_old = len(points) - 1
    while first_old - 1 >= 0 and verdicts[first_old - 1] == "old":
        first_old -= 1
    return -points[last_new][0], points[first_old][0]


def offset_of(tag):
    """Offset in ps from a table's tag: m100 -> -100, p25 -> 25."""
    if len(tag) < 2 or tag[0] not in "mp" or not tag[1:].isdigit():
        raise ValueError(f"bad offset tag {tag!r}")
    return (-1 if tag[0] == "m" else 1) * int(tag[1:])


# Prints setup_ns and hold_ns (worst pin), then setup_GROUP_ns and hold_GROUP_ns for a, d, we, me.
# Run: SIGNOFF_DIR=<run folder> SIGNOFF_VDD=<supply> python3 benches/input_timing_post.py
def main():
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise ValueError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)
    pins = list(pin_levels(TIMING_WORDS[0]))
    regs = list(register_levels(TIMING_WORDS[0]))
    names = ["time", "v(clk)", "v(wlen)", "v(wde)"] + [f"v({p})" for p in pins] + [f"v({r})" for r in regs]
    names += [f"v(wl{r})" for r in range(16)] + [f"v({n})" for n in PREDECODE]
    points = {}   # (pin, cycle) -> [(offset, verdict)]
    for offset in TIMING_OFFSETS_PS:
        tag = f"m{-offset}" if offset < 0 else f"p{offset}"
        wave = read_columns(os.path.join(folder, f"input_timing_{tag}.txt"), names)
        for cycle in range(1, len(TIMING_WORDS)):
            for pin, point in classify_edge(wave, cycle, vdd).items():
                points.setdefault((pin, cycle), []).append(point)
    worst = {}
    for (pin, cycle), pts in sorted(points.items()):
        setup, hold = setup_hold(pts, f"{pin} at edge {cycle}")
        for key, value in ((("setup", group_of(pin))), setup), ((("hold", group_of(pin))), hold):
            worst[key] = max(worst.get(key, -np.inf), value)
    missing = {group_of(p) for p in pins} - {g for _, g in worst}
    if missing:
        raise ValueError(f"no edge changes the pins of {' '.join(sorted(missing))}")
    print(f"setup_ns = {max(v for (k, _), v in worst.items() if k == 'setup') * 1e9:.3f}")
    print(f"hold_ns = {max(v for (k, _), v in worst.items() if k == 'hold') * 1e9:.3f}")
    for (kind, group), value in sorted(worst.items()):
        print(f"{kind}_{group}_ns = {value * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, FileNotFoundError) as error:
        print(f"input_timing_post: {error}", file=sys.stderr)
        sys.exit(1)

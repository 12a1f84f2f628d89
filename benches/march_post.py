#!/usr/bin/env python3
"""Figures of the march bench from its waveforms (march.txt, written by ngspice's wrdata in the run folder).

Prints: bits_ok (bits read back right, of 512), t_access_ns (worst read, CLK at 50% rising to a Q crossing
50%), active_uw (macro supply power over the read-write pairs), split_sae_mv (smallest bitline split of any
column at SAE 50% rising). Any missing file, column or edge fails.
The orderings T1 to T5 are timed by analyse() on the nbl bench (benches/nbl_post.py), whose timepoints are
finer (steps of at most 0.2 ns with 20 ps output, a short run): the march (steps of at most 0.2 ns over
1.3 us) keeps bits, access time, power and split.
With the first argument `disturb` it scores the disturb bench instead (disturb.txt): cells_held, the bits of
rows 1 to 15 read back right after row 0 was written 8 times, of 240.
Usage: march_post.py [march|disturb] [FOLDER [VDD]]; by default $SIGNOFF_DIR and $SIGNOFF_VDD.
"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)

import numpy as np  # noqa: E402

import gen_macro  # noqa: E402
from model import waves  # noqa: E402
from model.measure import read_columns  # noqa: E402

# T5, low phase (architecture; design review R3). Case 2 of the second review lets WDE fall only after the
# kick is released and the footers conduct, and asks to lengthen the 1.4 ns step to suit: that chain (WL
# down, replica down, KICK, footer, WDE, PRE_B) takes about 4 ns at ss, 1.4 V, -20 C, so the step is 5 ns
# and the sum, 9.55 ns with the 4 ns precharge, stays the bound that closes the cycle.
T5_WL_LOW = 1.1e-9        # CLK fall to every wordline below 10%
T5_PRE_ON = 5.0e-9        # CLK fall to WDE and SAE low and precharge on
T5_PRE_DONE = 4.0e-9      # precharge on to both bitlines within 5% of VDD and equal within 10 mV
T5_SUM = 9.55e-9          # the low phase's sum
FOOTER_LEAD = 0.1e-9      # T4: footer gate below 10% this long before the kick edge starts
SPLIT_NEEDED = 0.240      # T3: 6 sigma of the sense offset, at the 40 mV bound of the row sa_offset


def node(name):
    return f"v({name})"


def disturb(folder, vdd):
    """cells_held: bits of rows 1-15 that read back as the background after the writes to row 0."""
    ops = gen_macro.disturb_ops()
    names = ["time", "v(clk)"] + [node(f"q{b}") for b in range(16)]
    w = read_columns(os.path.join(folder, "disturb.txt"), names)
    t = w["time"]
    up = waves.crossings(t, w["v(clk)"], vdd / 2, +1, "clk")
    if len(up) != len(ops):
        raise ValueError(f"CLK has {len(up)} rising edges; the bench drives {len(ops)} cycles")
    held = 0
    for k, (me, we, addr, _) in enumerate(ops):
        if me and not we:
            sample = (up[k + 1] if k + 1 < len(up) else t[-1]) - 1e-9
            for b in range(16):
                bit = int(waves.value_at(t, w[node(f"q{b}")], sample) > vdd / 2)
                held += int(bit == (gen_macro.BACKGROUND >> b) & 1)
    print(f"cells_held = {held}")
    return 0


def analyse(w, ops, vdd, top, columns, kicks, qs, bit_of, slacks=True):
    """Reads back and times a run. w: the waveforms by name; top: the prefix of the control nets ("xdut." in the
    macro, "" where the blocks stand in the bench); columns: the column instances' prefixes; kicks: those
    whose write driver is probed (fg, kickb); qs: the Q node of each column; bit_of(data, i): column i's bit.
    Returns (bits_ok, accesses, splits, slack) where slack maps t1..t5 to [(margin in s, where)]."""
    t = w["time"]

    def v(name):
        return w[node(name)]

    up = waves.crossings(t, v("clk"), vdd / 2, +1, "clk")
    down = waves.crossings(t, v("clk"), vdd / 2, -1, "clk")
    if len(up) != len(ops) or len(down) < len(ops) - 1:
        raise ValueError(f"CLK has {len(up)} rising and {len(down)} falling edges; the bench drives {len(ops)} cycles")
    memory = {}
    bits_ok, accesses, splits = 0, [], []
    slack = {k: [] for k in ("t1", "t2", "t3", "t4", "t5")}
    lo, hi = 0.1 * vdd, 0.9 * vdd
    n = len(columns)
    for k, (me, we, addr, data) in enumerate(ops):
        if not me:
            continue
        start, fall = up[k], down[k]
        end = up[k + 1] if k + 1 < len(up) else t[-1]
        wlen_on = waves.first_crossing(t, v(top + "wlen"), lo, +1, start, fall, "wlen")
        pre_up = waves.first_crossing(t, v(top + "pre_b"), hi, +1, start - 1e-9, fall, "pre_b")
        if wlen_on is None or pre_up is None:
            raise ValueError(f"cycle {k}: WLEN or PRE_B never rose")
        wl = f"{top}wl{addr}"
        wl_90 = waves.first_crossing(t, v(wl), hi, +1, start, fall, wl)
        if wl_90 is None and we:
            raise ValueError(f"cycle {k}: the selected wordline {addr} never passed 90% in a write")
        if slacks:
            # T1: registers' outputs settled (last pass of 10% or 90%) before WLEN (and WDE) start to rise
            settled = start
            regs = [top + "rd", top + "wr"] + [f"{top}a_q{b}" for b in range(4)]
            regs += [f"{top}d_q{b}" for b in range(16)] if we else []
            for name in regs:
                for level in (lo, hi):
                    moment = waves.last_crossing(t, v(name), level, 0, start, fall, name)
                    settled = max(settled, moment or start)
            opens = wlen_on
            if we:
                wde_on = waves.first_crossing(t, v(top + "wde"), lo, +1, start, fall, "wde")
                if wde_on is None:
                    raise ValueError(f"cycle {k}: WDE never rose in a write")
                opens = min(opens, wde_on)
            slack["t1"].append((opens - settled, f"cycle {k}: WLEN/WDE rise after the registers settle"))
            # T2: PRE_B above 90% before WLEN and WDE rise; precharge on only after every WL < 10% and WDE low
            slack["t2"].append((opens - pre_up, f"cycle {k}: PRE_B high before WLEN/WDE rise"))
            wl_low = max(waves.last_crossing(t, v(f"{top}wl{r}"), lo, -1, start, end, f"wl{r}") or start for r in range(16))
            wde_low = waves.last_crossing(t, v(top + "wde"), lo, -1, start, end, "wde") or start
            sae_low = waves.last_crossing(t, v(top + "sae"), lo, -1, start, end, "sae") or start
            pre_on = waves.first_crossing(t, v(top + "pre_b"), hi, -1, fall, end, "pre_b")
            if pre_on is None:
                raise ValueError(f"cycle {k}: precharge never came on")
            slack["t2"].append((pre_on - max(wl_low, wde_low), f"cycle {k}: precharge on after every WL and WDE low"))
            # T5: low phase
            pre_half = waves.first_crossing(t, v(top + "pre_b"), vdd / 2, -1, fall, end, "pre_b")
            done = fall
            for col in columns:
                for side in ("bl", "blb"):
                    name = f"{col}.{side}"
                    moment = waves.settle_time(t, v(name), vdd, 0.05 * vdd, pre_half, end, name)
                    if moment is None:
                        raise ValueError(f"cycle {k}: {name} never came within 5% of VDD")
                    done = max(done, moment)
                gap = v(f"{col}.bl") - v(f"{col}.blb")
                moment = waves.settle_time(t, gap, 0.0, 0.010, pre_half, end, f"{col} split")
                if moment is None:
                    raise ValueError(f"cycle {k}: {col}'s bitlines never came within 10 mV of each other")
                done = max(done, moment)
            slack["t5"] += [(T5_WL_LOW - (wl_low - fall), f"cycle {k}: CLK fall to every WL below 10%"),
                            (T5_PRE_ON - (max(wde_low, sae_low, pre_half) - fall), f"cycle {k}: CLK fall to WDE, SAE low, precharge on"),
                            (T5_PRE_DONE - (done - pre_half), f"cycle {k}: precharge complete"),
                            (T5_SUM - (done - fall), f"cycle {k}: low-phase sum")]
        if we:
            for i in range(n):
                memory[(addr, i)] = bit_of(data, i)
            if not slacks:
                continue
            # T4: kick edge after the selected WL's 90% and the driven bitlines within 1% of VDD of VSS,
            # footer gate below 10% FOOTER_LEAD before it; release and footer on after WL < 10%;
            # WDE falls after the footer conducts again (second review, case 2)
            wl_off = waves.last_crossing(t, v(wl), lo, -1, fall, end, wl)
            wde_fall = waves.first_crossing(t, v(top + "wde"), hi, -1, fall, end, "wde")
            for col in kicks:
                plate, gate = f"{col}.xwd.kickb", f"{col}.xwd.fg"
                kick = waves.first_crossing(t, v(plate), hi, -1, start, end, plate)
                gate_off = waves.first_crossing(t, v(gate), lo, -1, start, end, gate)
                release = waves.first_crossing(t, v(plate), lo, +1, kick or start, end, plate)
                gate_on = waves.first_crossing(t, v(gate), hi, +1, gate_off or start, end, gate)
                if None in (kick, gate_off, release, gate_on, wl_off, wde_fall):
                    raise ValueError(f"cycle {k}: an edge of the kick, the footer, WL or WDE is missing ({col})")
                slack["t4"] += [(kick - wl_90, f"cycle {k}: kick edge after the selected WL's 90% ({col})"),
                                (kick - gate_off - FOOTER_LEAD, f"cycle {k}: footer gate low 100 ps before the kick edge ({col})"),
                                (release - wl_off, f"cycle {k}: kick released after WL below 10% ({col})"),
                                (gate_on - wl_off, f"cycle {k}: footer on after WL below 10% ({col})"),
                                (wde_fall - gate_on, f"cycle {k}: WDE falls after the footer conducts ({col})")]
            kick = waves.first_crossing(t, v(f"{kicks[0]}.xwd.kickb"), hi, -1, start, end, "kickb")
            for i, col in enumerate(columns):
                name = f"{col}.{'blb' if bit_of(data, i) else 'bl'}"
                low = waves.first_crossing(t, v(name), 0.01 * vdd, -1, start, end, name)
                if low is None:
                    raise ValueError(f"cycle {k}: the driven bitline {name} never came within 1% of VDD of VSS")
                slack["t4"].append((kick - low, f"cycle {k}: kick edge after {name} is within 1% of VDD of VSS"))
        else:
            sae_on = waves.first_crossing(t, v(top + "sae"), vdd / 2, +1, start, fall, "sae")
            if sae_on is None:
                raise ValueError(f"cycle {k}: SAE never rose in a read")
            split = min(abs(waves.value_at(t, v(f"{col}.bl"), sae_on) - waves.value_at(t, v(f"{col}.blb"), sae_on))
                        for col in columns)
            splits.append(split)
            if slacks:
                # T3: SAE rises once the split of the slowest column is 6 sigma of the sense offset
                ready = start
                for col in columns:
                    gap = np.abs(v(f"{col}.bl") - v(f"{col}.blb"))
                    moment = waves.first_crossing(t, gap, SPLIT_NEEDED, +1, start, end, f"{col} split")
                    if moment is None:
                        raise ValueError(f"cycle {k}: {col}'s split never reached {SPLIT_NEEDED * 1e3:g} mV")
                    ready = max(ready, moment)
                slack["t3"].append((sae_on - ready, f"cycle {k}: SAE after the split reaches 6 sigma"))
            sample = end - 1e-9
            for i, q in enumerate(qs):
                now = int(waves.value_at(t, v(q), sample) > vdd / 2)
                want = memory.get((addr, i))
                bits_ok += int(want is not None and now == want)
                before = int(waves.value_at(t, v(q), start) > vdd / 2)
                if now != before and now == want:
                    accesses.append(waves.first_crossing(t, v(q), vdd / 2, 0, start, sample, q) - start)
    return bits_ok, accesses, splits, slack


def print_slacks(slack):
    for key, found in slack.items():
        if found:
            worst, where = min(found)
            print(f"{key}_slack_ns = {worst * 1e9:.4f}")
            print(f"  {key} worst: {where}")


def main(argv):
    args = argv[1:]
    bench = args.pop(0) if args and args[0] in ("march", "disturb") else "march"
    folder = args[0] if args else os.environ["SIGNOFF_DIR"]
    vdd = float(args[1]) if len(args) > 1 else float(os.environ["SIGNOFF_VDD"])
    if bench == "disturb":
        return disturb(folder, vdd)
    ops = gen_macro.march_ops()
    columns = [f"xdut.xcol{b}" for b in range(16)]
    names = ["time", "v(clk)", "i(vdd)"] + [node(f"q{b}") for b in range(16)]
    names += [node(f"xdut.{n}") for n in ("wlen", "pre_b", "sae")]
    names += [node(f"xdut.wl{r}") for r in range(16)]
    names += [node(f"{col}.{s}") for col in columns for s in ("bl", "blb")]
    w = read_columns(os.path.join(folder, "march.txt"), names)
    bits_ok, accesses, splits, _ = analyse(w, ops, vdd, "xdut.", columns, [], [f"q{b}" for b in range(16)],
                                           lambda data, i: (data >> i) & 1, slacks=False)
    if not accesses or not splits:
        raise ValueError("no read changed an output: t_access can't be measured")
    t = w["time"]
    up = waves.crossings(t, w["v(clk)"], vdd / 2, +1, "clk")
    pairs = [k for k, (me, we, _, _) in enumerate(ops) if me and we and k > 0 and ops[k - 1][0] and not ops[k - 1][1]]
    first, last = pairs[0] - 1, pairs[-1] + 1
    power = -waves.mean_over(t, w["i(vdd)"], up[first], up[last], "i(vdd)") * vdd
    print(f"bits_ok = {bits_ok}")
    print(f"t_access_ns = {max(accesses) * 1e9:.4f}")
    print(f"active_uw = {power * 1e6:.2f}")
    print(f"split_sae_mv = {min(splits) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# ------------------------------------------------------------------------------------------------------------
# orderings.py: read-back and timing orderings of a macro run
# ------------------------------------------------------------------------------------------------------------

import numpy as np

from model import waves

# T5, low phase (architecture)
T5_WL_LOW = 1.1e-9        # CLK fall to every wordline below 10%
T5_PRE_ON = 5.0e-9        # CLK fall to WDE and SAE low and precharge on
T5_PRE_DONE = 4.0e-9      # precharge on to both bitlines within 5% of VDD and equal within 10 mV
T5_SUM = 9.55e-9          # the low phase's sum
SPLIT_NEEDED = 0.240      # T3: 6 sigma of the sense offset, at the 40 mV bound of the row sa_offset


def node(name):
    return f"v({name})"


def analyse(w, ops, vdd, top, columns, kicks, qs, bit_of, slacks=True, predecode=()):
    """Reads back and times a run. w: the waveforms by name; top: the prefix of the control nets ("xdut." in the
    macro, "" where the blocks stand in the bench); columns: the column instances' prefixes; kicks: those
    whose write driver is probed (fg, kickb); qs: the Q node of each column; bit_of(data, i): column i's bit;
    predecode: the decoder's nets that must settle before WLEN rises (the static predecoder's outputs and the
    inverted address bits), timed in T1 with the registers (design review C3).
    Returns (bits_ok, accesses, splits, slack, peaks): slack maps t1..t5, t8 and footer to [(margin in s, where)];
    peaks is [(highest voltage of an unselected wordline in a cycle, where)] over every cycle (C3)."""
    t = w["time"]

    def v(name):
        return w[node(name)]

    up = waves.crossings(t, v("clk"), vdd / 2, +1, "clk")
    down = waves.crossings(t, v("clk"), vdd / 2, -1, "clk")
    if len(up) != len(ops) or len(down) < len(ops) - 1:
        raise ValueError(f"CLK has {len(up)} rising and {len(down)} falling edges; the bench drives {len(ops)} cycles")
    memory = {}
    bits_ok, accesses, splits = 0, [], []
    slack = {k: [] for k in ("t1", "t2", "t3", "t4", "t5", "t8", "footer")}
    peaks = []
    lo, hi = 0.1 * vdd, 0.9 * vdd
    n = len(columns)
    for k, (me, we, addr, data) in enumerate(ops):
        if slacks:
            # every wordline but the addressed one (all of them in an idle cycle) stays low in the cycle (C3)
            start, end = up[k], up[k + 1] if k + 1 < len(up) else t[-1]
            inside = (t >= start) & (t <= end)
            for r in range(16):
                if me and r == addr:
                    continue
                peaks.append((float(np.max(v(f"{top}wl{r}")[inside])), f"cycle {k}: wl{r} (row {addr} addressed)"))
            if k < len(down):
                slack["t8"] += latches_open(t, v, top, vdd, k, up[k], down[k], end)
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
            # T1: latch outputs and predecoders settled (last pass of 10% or 90% from the previous CLK fall
            # to this one, so a latch that lets an input through during the access counts) before WLEN/WDE
            settled = -np.inf
            since = down[k - 1] if k > 0 else start - 0.5 * (up[1] - up[0])
            regs = [top + "rd", top + "wr"] + [f"{top}a_l{b}" for b in range(4)]
            regs += [f"{top}d_l{b}" for b in range(16)] if we else []
            regs += list(predecode)
            for name in regs:
                for level in (lo, hi):
                    moment = waves.last_crossing(t, v(name), level, 0, since, fall, name)
                    settled = max(settled, moment or since)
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
            # T4: kick edge after the selected WL's 90% and the driven bitlines within 1% of VDD of VSS;
            # release and footer on after WL < 10%; WDE falls after the footer conducts again (second review,
            # case 2). The footer's own ordering (design review C2) has no fixed gap: FG below 50% before the
            # kick edge starts (KICKB below 90%), kept apart in slack["footer"] with no 150 ps margin.
            wl_off = waves.last_crossing(t, v(wl), lo, -1, fall, end, wl)
            wde_fall = waves.first_crossing(t, v(top + "wde"), hi, -1, fall, end, "wde")
            for col in kicks:
                plate, gate = f"{col}.xwd.kickb", f"{col}.xwd.fg"
                kick = waves.first_crossing(t, v(plate), hi, -1, start, end, plate)
                gate_off = waves.first_crossing(t, v(gate), vdd / 2, -1, start, end, gate)
                release = waves.first_crossing(t, v(plate), lo, +1, kick or start, end, plate)
                gate_on = waves.first_crossing(t, v(gate), hi, +1, gate_off or start, end, gate)
                if None in (kick, gate_off, release, gate_on, wl_off, wde_fall):
                    raise ValueError(f"cycle {k}: an edge of the kick, the footer, WL or WDE is missing ({col})")
                slack["t4"] += [(kick - wl_90, f"cycle {k}: kick edge after the selected WL's 90% ({col})"),
                                (release - wl_off, f"cycle {k}: kick released after WL below 10% ({col})"),
                                (gate_on - wl_off, f"cycle {k}: footer on after WL below 10% ({col})"),
                                (wde_fall - gate_on, f"cycle {k}: WDE falls after the footer conducts ({col})")]
                slack["footer"].append((kick - gate_off, f"cycle {k}: footer gate below 50% before the kick edge ({col})"))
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
    return bits_ok, accesses, splits, slack, peaks


def latches_open(t, v, top, vdd, k, start, fall, end):
    """T8 of cycle k: OPEN passes 10% rising only after CLK has fallen and every wordline, WDE, KICK and SAE
    are below 10%; and once OPEN has fallen after CLK rises it stays low until CLK falls (E5).
    Returns [(margin in s, where)]."""
    lo = 0.1 * vdd
    closed = waves.first_crossing(t, v(top + "open"), lo, -1, start, fall, "open")
    opened = waves.first_crossing(t, v(top + "open"), lo, +1, fall, end, "open")
    if closed is None or opened is None:
        raise ValueError(f"cycle {k}: OPEN did not fall after CLK rose or did not rise after CLK fell")
    ended, what = fall, "CLK falls"
    nets = [f"{top}wl{r}" for r in range(16)] + [top + "wde", top + "kick", top + "sae"]
    for name in nets:
        moment = waves.last_crossing(t, v(name), lo, -1, start, end, name)
        if moment is not None and moment > ended:
            ended, what = moment, f"{name.replace(top, '')} below 10%"
    found = [(opened - ended, f"cycle {k}: OPEN rises after {what}")]
    early = waves.first_crossing(t, v(top + "open"), lo, +1, closed, fall, "open")
    if early is not None:
        found.append((early - fall, f"cycle {k}: OPEN rose in the high phase"))
    return found


def read_stages(t, v, top, vdd, start, fall, wl, q):
    """Stage times of one read, in s: CLK to WLEN, WLEN to the wordline's 50%, the wordline's 10-90% rise,
    the wordline's 50% to SAE, SAE to Q (each at 50% unless named). None where Q did not change."""
    half = vdd / 2

    def at(name, level, after=start):
        moment = waves.first_crossing(t, v(name), level, +1, after, fall, name)
        if moment is None:
            raise ValueError(f"{name} never rose in a read")
        return moment

    wlen, sae = at(top + "wlen", half), at(top + "sae", half)
    wl_10, wl_50, wl_90 = at(wl, 0.1 * vdd), at(wl, half), at(wl, 0.9 * vdd)
    q_change = waves.first_crossing(t, v(q), half, 0, sae, fall + 5e-9, q)
    return {"clk_wlen": wlen - start, "wlen_wl": wl_50 - wlen, "wl_rise": wl_90 - wl_10,
            "wl_sae": sae - wl_50, "sae_q": None if q_change is None else q_change - sae}


def print_slacks(slack, peaks):
    """Prints the worst margin of each ordering (t1_slack_ns ... t5_slack_ns, footer_lead_ns) and the highest
    unselected wordline (wl_peak_mv), each with where it was found."""
    for key, found in slack.items():
        if not found:
            raise ValueError(f"no {key} ordering was timed")
        worst, where = min(found)
        name = {"footer": "footer_lead_ns", "t8": "t8_open_ns"}.get(key, f"{key}_slack_ns")
        print(f"{name} = {worst * 1e9:.4f}")
        print(f"  {key} worst: {where}")
    if not peaks:
        raise ValueError("no unselected wordline was measured")
    peak, where = max(peaks)
    print(f"wl_peak_mv = {peak * 1e3:.2f}")
    print(f"  wl peak: {where}")

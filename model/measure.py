# ------------------------------------------------------------------------------------------------------------
# measure.py: measurements of sram16x16's waveforms and sweeps
# ------------------------------------------------------------------------------------------------------------
# Every function raises ValueError on an input that cannot carry its figure: a garbled simulation never
# becomes a number.

import math
from collections import namedtuple

import numpy as np

from . import waves

SQRT2 = math.sqrt(2.0)

# rsnm: the read static noise margin (V), the smaller lobe; lobe: which state that lobe holds,
# "q_low" (Q = 0, QB = 1, the upper-left lobe in the (Q, QB) plane) or "q_high" (Q = 1, QB = 0, lower right);
# q_low, q_high: the side of the largest square in each lobe (V), negative for a lobe that has closed.
Butterfly = namedtuple("Butterfly", "rsnm lobe q_low q_high")


def read_columns(path, names):
    """The named columns of a table written by ngspice's wrdata with wr_vecnames (one header line of names,
    then rows of numbers), as a dict of float arrays. Raises FileNotFoundError when the file is missing and
    ValueError when a name is absent, a row is ragged or not a number, or there are fewer than two rows."""
    with open(path) as table:
        lines = [line.split() for line in table if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = [name.lower() for name in lines[0]]
    rows = []
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in row])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {' '.join(row)}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    columns = {}
    for name in names:
        found = _column_of(name.lower(), header)
        if found is None:
            raise ValueError(f"{path}: no column {name} (has {' '.join(lines[0])})")
        columns[name] = data[:, found]
    return columns


def _column_of(name, header):
    """Index of a column by its name as the schematic gives it. A net inside a block that is simulated from
    its extracted (flat) layout carries the hierarchy below that block in its own name, joined by
    underscores: v(xcol.xwd.kickb) is written v(xcol.xwd_kickb). So where the name itself is absent, the
    name with its last dot made an underscore is taken, and so on up to the second level."""
    while True:
        if name in header:
            return header.index(name)
        inner = name[2:-1] if name.startswith("v(") and name.endswith(")") else None
        if inner is None or inner.count(".") < 2:
            return None
        head, tail = inner.rsplit(".", 1)
        name = f"v({head}_{tail})"


def _curve(first, second, label):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < 3:
        raise ValueError(f"{label}: needs two equal 1-D sequences of at least 3 points")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError(f"{label}: a value is not finite")
    return first, second


def _rotated(x, y, label):
    """A curve of the (Q, QB) plane in coordinates turned by 45 degrees, u = (x - y)/sqrt2 across the
    diagonal and v = (x + y)/sqrt2 along it, as v(u) sorted by u. Along a falling transfer curve u moves
    one way only (du = (dx - dy)/sqrt2 with dx and dy of opposite signs, or dy at most as large as dx);
    a curve on which u stands still or turns back is refused."""
    u, v = (x - y) / SQRT2, (x + y) / SQRT2
    du = np.diff(u)
    if not (np.all(du > 0) or np.all(du < 0)):
        raise ValueError(f"{label}: not a falling transfer curve (u = (x - y)/sqrt2 turns back along it)")
    order = np.argsort(u)
    return u[order], v[order]


def monotone_cubic(x, y, at):
    """Monotone piecewise-cubic (Fritsch and Carlson, SIAM J. Numer. Anal. 1980) interpolation of y(x) at
    the points at; x must grow. Slopes at the inner points are the weighted harmonic mean of the two secant
    slopes d_(i-1), d_i (zero where they differ in sign), so the interpolant never overshoots the data:
        m_i = (w1 + w2) / (w1/d_(i-1) + w2/d_i),  w1 = 2h_i + h_(i-1),  w2 = h_i + 2h_(i-1)
    and on [x_i, x_(i+1)] it is the cubic Hermite polynomial with values y_i, y_(i+1) and slopes m_i, m_(i+1)."""
    x, y, at = np.asarray(x, dtype=float), np.asarray(y, dtype=float), np.asarray(at, dtype=float)
    h = np.diff(x)
    if np.any(h <= 0):
        raise ValueError("monotone_cubic: x must grow")
    d = np.diff(y) / h
    m = np.empty_like(y)
    m[0], m[-1] = d[0], d[-1]
    w1, w2 = 2 * h[1:] + h[:-1], h[1:] + 2 * h[:-1]
    same = d[:-1] * d[1:] > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        m[1:-1] = np.where(same, (w1 + w2) / (w1 / d[:-1] + w2 / d[1:]), 0.0)
    i = np.clip(np.searchsorted(x, at) - 1, 0, len(x) - 2)
    s = (at - x[i]) / h[i]
    return ((2 * s**3 - 3 * s**2 + 1) * y[i] + (s**3 - 2 * s**2 + s) * h[i] * m[i]
            + (-2 * s**3 + 3 * s**2) * y[i + 1] + (s**3 - s**2) * h[i] * m[i + 1])


def _resampled(forced, read, label, points):
    """A transfer curve on a uniform grid of its forced node, by monotone cubics between the simulated points:
    a sweep of ~80 points then gives the margin within ~0.3 mV of one of 500 points."""
    order = np.argsort(forced, kind="stable")
    forced, read = forced[order], read[order]
    if np.any(np.diff(forced) <= 0):
        raise ValueError(f"{label}: a forced value repeats")
    grid = np.linspace(forced[0], forced[-1], points)
    return grid, monotone_cubic(forced, read, grid)


def butterfly_rsnm(q_forced, qb_read, qb_forced, q_read, points=2000):
    """Read static noise margin of a 6T cell from its butterfly: the side of the largest square that fits
    inside each lobe, and the smaller of the two (Seevinck, List and Lohstroh, IEEE JSSC 1987).

    Curve A is QB = f(Q) (Q forced, QB read: the inverter that drives QB); curve B is Q = g(QB) (QB forced,
    Q read). In u = (Q - QB)/sqrt2, v = (Q + QB)/sqrt2 both are single-valued, v_A(u) and v_B(u), and a square
    with sides along Q and QB has its diagonal along v. So with

        d(u) = (v_A(u) - v_B(u)) / sqrt2,

    the largest square of a lobe has side max |d| over that lobe. The Q = 0 lobe (upper left) has A above B
    (d > 0), the Q = 1 lobe (lower right) has B above A (d < 0); they meet at the metastable point, the one
    crossing where d falls through zero (at the stable points it rises). With u_m that crossing:

        q_low  = max over u < u_m of  d        q_high = max over u > u_m of -d
        rsnm   = min(q_low, q_high), and lobe says which.

    The tails beyond the stable points carry the other sign, so they never count; the sweeps should still run
    a little past both rails so that the stable points lie inside them. A cell that has lost one state has no
    falling crossing: its open lobe is where |d| is largest, and the closed lobe's margin is the largest d of
    its own sign beyond that point, away from the open lobe's stable point (the closest approach, negative).
    Each curve is first resampled on a uniform grid of points values of its forced node by monotone cubics
    (monotone_cubic); the two are then compared by linear interpolation on the union of their u points.
    """
    xa, ya = _resampled(*_curve(q_forced, qb_read, "butterfly curve QB(Q)"), "butterfly curve QB(Q)", points)
    yb, xb = _resampled(*_curve(qb_forced, q_read, "butterfly curve Q(QB)"), "butterfly curve Q(QB)", points)
    ua, va = _rotated(xa, ya, "butterfly curve QB(Q)")
    ub, vb = _rotated(xb, yb, "butterfly curve Q(QB)")
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if not high > low:
        raise ValueError("butterfly: the two curves do not overlap across the diagonal")
    u = np.union1d(ua, ub)
    u = u[(u >= low) & (u <= high)]
    if u.size < 3:
        raise ValueError("butterfly: fewer than 3 points where the curves overlap")
    d = (np.interp(u, ua, va) - np.interp(u, ub, vb)) / SQRT2
    falling = _falling_crossings(u, d)
    if falling:
        middle = falling[len(falling) // 2]
        q_low = float(max(d[u < middle].max(initial=0.0), 0.0))
        q_high = float(max((-d[u > middle]).max(initial=0.0), 0.0))
    else:
        widest = int(np.argmax(np.abs(d)))
        if d[widest] < 0:  # only the Q = 1 lobe is open; the Q = 0 one would lie toward lower u
            q_high, q_low = float(-d[widest]), float(d[: widest + 1].max())
        else:
            q_low, q_high = float(d[widest]), float((-d[widest:]).max())
    lobe = "q_low" if q_low <= q_high else "q_high"
    return Butterfly(min(q_low, q_high), lobe, q_low, q_high)


def _falling_crossings(u, d):
    """The u where d falls through zero from above, by linear interpolation; a run of exact zeros counts once
    (at its middle)."""
    found, last = [], None
    for i in np.nonzero(d)[0]:
        if last is not None and d[last] > 0 > d[i]:
            found.append(u[last] - d[last] * (u[last + 1] - u[last]) / (d[last + 1] - d[last]) if i == last + 1
                         else 0.5 * (u[last + 1] + u[i - 1]))
        last = i
    return found


def flip_point(sweep, node, other):
    """Sweep value at which a cell flips: the first point, in the order of the sweep, where node - other
    changes sign from its sign at the start of the sweep, by linear interpolation between the two samples
    around it:  x_flip = x_i - e_i (x_{i+1} - x_i) / (e_{i+1} - e_i),  e = node - other.
    Raises ValueError when the cell never flips within the sweep."""
    x, e = _curve(sweep, np.asarray(node, dtype=float) - np.asarray(other, dtype=float), "flip sweep")
    start = np.sign(e[0])
    if start == 0:
        raise ValueError("flip sweep: the two nodes are equal at the start of the sweep")
    changed = np.nonzero(np.sign(e) != start)[0]
    if changed.size == 0:
        raise ValueError("flip sweep: the cell does not flip within the sweep")
    i = changed[0] - 1
    return float(x[i] - e[i] * (x[i + 1] - x[i]) / (e[i + 1] - e[i]))


def lowest_in_window(time, value, start, stop):
    """Depth of a waveform: its lowest value over start <= t <= stop, with the values at the window's ends
    interpolated linearly; returns (lowest value, time of it). Raises ValueError when time does not grow or
    the window is not inside the waveform."""
    t, v = _curve(time, value, "waveform")
    if np.any(np.diff(t) < 0):
        raise ValueError("waveform: time goes backwards")
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"waveform: window {start:g} to {stop:g} s is not inside {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    i = int(np.argmin(vw))
    return float(vw[i]), float(tw[i])


# ---------------------------------------------------------------- the write of one column

WRITE_COLUMNS = ["time", "v(bl_c)", "v(wl_c)", "v(kick)", "v(wde)", "v(xcell.q)", "v(xcell.qb)"]


def crossing_after(time, value, level, rising, after=0.0):
    """Time at which value first crosses level (rising or falling) at or after 'after', interpolated; raises
    ValueError when it never does."""
    above = value > level
    for i in range(1, len(time)):
        if time[i] < after:
            continue
        if (rising and above[i] and not above[i - 1]) or (not rising and above[i - 1] and not above[i]):
            return time[i - 1] + (level - value[i - 1]) * (time[i] - time[i - 1]) / (value[i] - value[i - 1])
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:g} s")


def write_figures(path, vdd, assisted):
    """Lowest BL while WDE is high, whether xcell flipped, and the stimulus's order (benches/margins.sp,
    benches/model_column.sp): KICK rises once WL is at 90% and BL within 1% of VDD of VSS, falls once WL is
    below 10%, and WDE falls after KICK."""
    wave = read_columns(path, WRITE_COLUMNS)
    t, bl, wl, kick, wde = (wave[name] for name in WRITE_COLUMNS[:5])
    q, qb = wave["v(xcell.q)"], wave["v(xcell.qb)"]
    wde_rise = crossing_after(t, wde, 0.5 * vdd, True)
    wde_fall = crossing_after(t, wde, 0.5 * vdd, False, wde_rise)
    wl_up = crossing_after(t, wl, 0.9 * vdd, True)
    wl_down = crossing_after(t, wl, 0.1 * vdd, False, wl_up)
    figures = {}
    if assisted:
        kick_start = crossing_after(t, kick, 0.1 * vdd, True)
        kick_end = crossing_after(t, kick, 0.1 * vdd, False, kick_start)
        kick_fall_start = crossing_after(t, kick, 0.9 * vdd, False, kick_start)
        bl_at_kick = float(np.interp(kick_start, t, bl))
        if not (kick_start > wl_up and bl_at_kick <= 0.01 * vdd):
            raise ValueError(f"{path}: KICK rose at {kick_start:.3e} s with WL at 90% from {wl_up:.3e} s and BL at"
                             f" {bl_at_kick * 1e3:.1f} mV (must be within {10 * vdd:.1f} mV of VSS)")
        if not kick_fall_start > wl_down:
            raise ValueError(f"{path}: KICK fell at {kick_fall_start:.3e} s, before WL was below 10% ({wl_down:.3e} s)")
        if not wde_fall > kick_end:
            raise ValueError(f"{path}: WDE fell at {wde_fall:.3e} s, before KICK had fallen ({kick_end:.3e} s)")
    elif np.max(kick) > 0.1 * vdd:
        raise ValueError(f"{path}: KICK rose in the write without the assist")
    figures["vlow"], _ = lowest_in_window(t, bl, wde_rise, wde_fall)
    figures["flipped"] = float(np.interp(wl_down, t, q) < np.interp(wl_down, t, qb))
    if assisted:
        try:
            t_flip = crossing_after(t, q - qb, 0.0, False, wde_rise)
            figures["vbl_at_flip"] = float(np.interp(t_flip, t, bl))
        except ValueError:  # xcell did not flip: the line is left out
            pass
    return figures


# ---------------------------------------------------------------- reads and a write through the timing path

# benches/model_access.sp: (operation, data) a cycle, all on row 0, and the rows' stored data at the start
ACCESS_CYCLES = (("read", 1), ("write", 0), ("read", 0))
ACCESS_STORED = [1] * 8 + [0] * 8
ACCESS_COLUMNS = (["time", "v(clk)", "v(wlen)", "v(wde)", "v(kick)", "v(sae)", "v(wl0)", "v(bl)", "v(blb)", "v(q)",
                   "v(xc0.q)", "v(xc0.qb)"] + [f"v(xc{r}.q)" for r in range(1, 16)])

# split_one, split_zero: BL - BLB when SAE rises reading a 1, BLB - BL reading a 0 (V); sae_width: the
# shorter SAE pulse of the reads (s); v_low: the driven bitline's lowest level while the written row's
# wordline is above 90% (V); faults: what did not work, one line each (empty when all did)
Access = namedtuple("Access", "split_one split_zero sae_width v_low faults")


def access_figures(wave, vdd, cycles=ACCESS_CYCLES, stored=ACCESS_STORED):
    """The access deck's figures and faults. Each cycle runs from its CLK rise to the next (the last to the
    record's end) and must end with WLEN, WDE, KICK and SAE low again; WLEN must rise before CLK falls, as the
    macro benches require. A read needs SAE to rise, a split of the data's sign at that moment and Q equal
    to the data at the cycle's end; a write needs the wordline above 90% before CLK falls and back down
    within the cycle, and the row holding the data at the cycle's end; every other row must keep its data.
    Raises ValueError when the record is garbled or has not one CLK rise a cycle."""
    t = wave["time"]
    half = vdd / 2
    ups = waves.crossings(t, wave["v(clk)"], half, +1, "clk")
    downs = waves.crossings(t, wave["v(clk)"], half, -1, "clk")
    if len(ups) != len(cycles) or len(downs) < len(cycles):
        raise ValueError(f"access: {len(ups)} CLK rises and {len(downs)} falls for {len(cycles)} cycles")
    ends = ups[1:] + [float(t[-1])]
    held = list(stored)
    splits, widths, v_low, faults = {}, [], None, []
    for k, ((operation, data), start, end, clk_fall) in enumerate(zip(cycles, ups, ends, downs)):
        for name in ("wlen", "wde", "kick", "sae"):
            if waves.value_at(t, wave[f"v({name})"], end, name) > half:
                faults.append(f"cycle {k}: {name.upper()} still high at the cycle's end")
        if waves.first_crossing(t, wave["v(wlen)"], 0.1 * vdd, +1, start, clk_fall, "wlen") is None:
            faults.append(f"cycle {k}: WLEN did not rise before CLK fell")
        if operation == "read":
            rise = waves.first_crossing(t, wave["v(sae)"], half, +1, start, end, "sae")
            if rise is None:
                faults.append(f"cycle {k}: SAE never rose in the read")
                continue
            fall = waves.first_crossing(t, wave["v(sae)"], half, -1, rise, end, "sae")
            widths.append((fall if fall is not None else end) - rise)
            difference = (waves.value_at(t, wave["v(bl)"], rise, "bl")
                          - waves.value_at(t, wave["v(blb)"], rise, "blb"))
            splits[data] = difference if data else -difference
            if not splits[data] > 0:
                faults.append(f"cycle {k}: split {splits[data] * 1e3:.1f} mV of the wrong sign when SAE rose")
            if (waves.value_at(t, wave["v(q)"], end, "q") > half) != bool(data):
                faults.append(f"cycle {k}: Q does not hold the {data} read")
        elif operation == "write":
            driven = wave["v(bl)"] if data == 0 else wave["v(blb)"]
            up = waves.first_crossing(t, wave["v(wl0)"], 0.9 * vdd, +1, start, clk_fall, "wl0")
            down = waves.first_crossing(t, wave["v(wl0)"], 0.9 * vdd, -1, up, end, "wl0") if up else None
            if up is None or down is None:
                faults.append(f"cycle {k}: the wordline is not above 90% before CLK falls and back within the write")
            else:
                v_low = lowest_in_window(t, driven, up, down)[0]
            q, qb = (waves.value_at(t, wave[f"v(xc0.{n})"], end, n) for n in ("q", "qb"))
            if (q > qb) != bool(data):
                faults.append(f"cycle {k}: the write of {data} did not flip row 0")
            held[0] = data
        else:
            raise ValueError(f"access: unknown operation {operation}")
    for row in range(1, len(held)):
        if (wave[f"v(xc{row}.q)"][-1] > half) != bool(held[row]):
            faults.append(f"row {row} lost its {held[row]}")
    return Access(splits.get(1), splits.get(0), min(widths) if widths else None, v_low, faults)

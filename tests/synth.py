# ------------------------------------------------------------------------------------------------------------
# synth.py: synthetic macro waveforms with known edges
# ------------------------------------------------------------------------------------------------------------
# Piecewise-linear waves from ramps at stated times: every crossing, slack and depth is known by construction.

import numpy as np

# ---- cycle timing
# Cycle k starts at s = T0 + k * PERIOD (CLK rising at 50%); edges take EDGE, a level's 50% is EDGE / 2 in.
#   s + 0.2 ns   PRE_B rises
#   s + 0.5 ns   the logic's outputs (rd, wr, a_q, d_q) and the predecoded lines change
#   s + 1.0 ns   WLEN and WDE rise; s + 1.5 ns the addressed wordline
#   writes       the driven bitline falls from s + 1.2 ns to 0 V by s + 1.5 ns; FG starts to fall at
#                s + 2.4 ns, KICKB at s + 2.6 ns (FG below 50% 0.2 ns before KICKB below 90%); the bitline
#                dips to DEPTH at the kick
#   reads        the stored 0's bitline falls at RATE from the wordline's 50%; SAE rises at s + 2.5 ns;
#                Q changes ACCESS after s
#   low phase    from CLK falling (f): WLEN down at f + 0.2 ns, wordlines and SAE at f + 0.3 ns, FG back at
#                f + 0.5 ns, the kick released at f + 0.6 ns, WDE down at f + 1.2 ns, precharge on at
#                f + 1.6 ns, bitlines at VDD by f + 2.0 ns, OPEN up open_at after f (2.0 ns)

T0 = 2e-9
PERIOD = 20e-9
EDGE = 0.1e-9
NS = 1e-9


class Wave:
    """A level that changes by straight ramps: ramp(t, v, edge) starts at t and reaches v at t + edge."""

    def __init__(self, v0):
        self.points = [(0.0, v0)]

    def ramp(self, t, v, edge=EDGE):
        last_t, last_v = self.points[-1]
        if t < last_t:
            raise ValueError("ramps must be added in time order")
        self.points += [(t, last_v), (t + edge, v)]

    def sample(self, time):
        t = [p[0] for p in self.points] + [time[-1] + 1.0]
        v = [p[1] for p in self.points] + [self.points[-1][1]]
        return np.interp(time, t, v)


def macro(ops, vdd=1.4, columns=("xcol",), top="", access=None, depth=-0.15, rate=0.3e9, kick_at=2.6 * NS,
          fg_at=2.4 * NS, stored=None, bit_of=lambda data, i: data & 1, step=10e-12, open_at=2.0 * NS,
          depth_blb=None):
    """Waveforms (a dict of arrays by the names the post scripts read) of a run of ops, a list of
    (me, we, addr, data) per cycle. access: per read, in order, the time from CLK rising to Q's 50%
    (default 4 ns each); depth: the kicked bitline's lowest voltage; rate: a read bitline's fall (V/s);
    stored: the initial bit of each row of the first column (default 0); that column's cells get Q and QB
    nodes ({col}.xc{r}.q, .qb) that flip 2 ns into a write that changes them."""
    n = len(ops)
    time = np.arange(0.0, T0 + n * PERIOD + 2 * NS, step)
    stored = list(stored or [0] * 16)
    mem = {(r, 0): stored[r] for r in range(16)}
    accesses = iter(access if access is not None else [4 * NS] * n)
    w = {}

    def wave(name, v0):
        w[name] = Wave(v0)
        return w[name]

    clk = wave("clk", 0.0)
    for name in ("wlen", "wde", "sae", "kick", "rd", "wr"):
        wave(top + name, 0.0)
    pre_b = wave(top + "pre_b", 0.0)
    latch_open = wave(top + "open", vdd)
    for r in range(16):
        wave(f"{top}wl{r}", 0.0)
    for b in range(4):
        wave(f"{top}a_l{b}", 0.0)
    for b in range(16):
        wave(f"{top}d_l{b}", 0.0)
    for p in range(4):
        wave(f"xdec.ph{p}", 0.0)
    for name in ("xdec.a0b", "xdec.a1b"):
        wave(name, vdd)
    cells = [(wave(f"{columns[0]}.xc{r}.q", vdd * stored[r]), wave(f"{columns[0]}.xc{r}.qb", vdd * (1 - stored[r])))
             for r in range(16)]
    q_nodes = []
    for i, col in enumerate(columns):
        wave(f"{col}.bl", vdd)
        wave(f"{col}.blb", vdd)
        wave(f"{col}.xwd.fg", vdd)
        wave(f"{col}.xwd.kickb", vdd)
        q_nodes.append(wave("q" if len(columns) == 1 else f"q{i}", 0.0))
    for k, (me, we, addr, data) in enumerate(ops):
        s = T0 + k * PERIOD - EDGE / 2
        f = s + PERIOD / 2
        clk.ramp(s, vdd)
        pre_b.ramp(s + 0.2 * NS, vdd)
        latch_open.ramp(s + 0.3 * NS, 0.0)
        w[top + "rd"].ramp(s + 0.5 * NS, vdd if me and not we else 0.0)
        w[top + "wr"].ramp(s + 0.5 * NS, vdd if me and we else 0.0)
        for b in range(4):
            w[f"{top}a_l{b}"].ramp(s + 0.5 * NS, vdd * ((addr >> b) & 1))
        if we:
            for b in range(16):
                w[f"{top}d_l{b}"].ramp(s + 0.5 * NS, vdd * ((data >> b) & 1))
        for p in range(4):
            w[f"xdec.ph{p}"].ramp(s + 0.5 * NS, vdd * (p == addr >> 2))
        w["xdec.a0b"].ramp(s + 0.5 * NS, vdd * (1 - (addr & 1)))
        w["xdec.a1b"].ramp(s + 0.5 * NS, vdd * (1 - ((addr >> 1) & 1)))
        if me:
            w[top + "wlen"].ramp(s + 1.0 * NS, vdd)
            w[f"{top}wl{addr}"].ramp(s + 1.5 * NS, vdd)
        if me and we:
            w[top + "wde"].ramp(s + 1.0 * NS, vdd)
            w[top + "kick"].ramp(s + 2.2 * NS, vdd)
            for i, col in enumerate(columns):
                side = "blb" if bit_of(data, i) else "bl"
                w[f"{col}.{side}"].ramp(s + 1.2 * NS, 0.0, 0.3 * NS)
                w[f"{col}.xwd.fg"].ramp(fg_at + s, 0.0)
                w[f"{col}.xwd.kickb"].ramp(kick_at + s, 0.0)
                dip = depth_blb if side == "blb" and depth_blb is not None else depth
                w[f"{col}.{side}"].ramp(kick_at + s + EDGE / 10, dip)
                w[f"{col}.{side}"].ramp(f - 0.5 * NS, 0.0, 0.5 * NS)
                w[f"{col}.xwd.fg"].ramp(f + 0.5 * NS, vdd)
                w[f"{col}.xwd.kickb"].ramp(f + 0.6 * NS, vdd)
                if i == 0 and mem[(addr, 0)] != bit_of(data, 0):
                    q, qb = cells[addr]
                    q.ramp(s + 2.0 * NS, vdd * bit_of(data, 0))
                    qb.ramp(s + 2.0 * NS, vdd * (1 - bit_of(data, 0)))
                mem[(addr, i)] = bit_of(data, i)
        elif me:
            reads_at = next(accesses)
            for i, col in enumerate(columns):
                bit = mem.get((addr, i), 0)
                low = f"{col}.blb" if bit else f"{col}.bl"
                w[low].ramp(s + 1.5 * NS + EDGE / 2, vdd - rate * 2 * NS, 2 * NS)
                q_nodes[i].ramp(s + reads_at + EDGE / 2 - EDGE / 2, vdd * bit)
            w[top + "sae"].ramp(s + 2.5 * NS, vdd)
        clk.ramp(f, 0.0)
        if me:
            w[top + "wlen"].ramp(f + 0.2 * NS, 0.0)
            w[f"{top}wl{addr}"].ramp(f + 0.3 * NS, 0.0)
            if we:
                w[top + "kick"].ramp(f + 0.4 * NS, 0.0)
                w[top + "wde"].ramp(f + 1.2 * NS, 0.0)
            else:
                w[top + "sae"].ramp(f + 0.3 * NS, 0.0)
        pre_b.ramp(f + 1.6 * NS, 0.0)
        latch_open.ramp(f + open_at, vdd)
        for col in columns:
            for side in ("bl", "blb"):
                w[f"{col}.{side}"].ramp(f + 1.6 * NS, vdd, 0.4 * NS)
    out = {f"v({name})": wv.sample(time) for name, wv in w.items()}
    out["time"] = time
    return out


def write_table(path, waves, names):
    """Writes the named columns as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    with open(path, "w") as table:
        table.write(" ".join(names) + "\n")
        for row in zip(*(waves[name] for name in names)):
            table.write(" ".join(f"{x:.9e}" for x in row) + "\n")

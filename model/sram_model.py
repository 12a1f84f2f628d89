"""Statistical model of sram16x16: Gaussian fits of the cell's margins and the sense offset, their lines in
VDD, bit-failure probability, macro yield, Vmin, and the negative-bitline depth by charge sharing.

Pure functions on numbers and arrays (numpy, scipy); no simulator is called here. model/run_model.py runs the
decks, measures with model/measure.py and feeds these functions. Voltages in volts, capacitances in farads.
Each function raises ValueError on an input that cannot carry its answer (too few samples, a value that is
not finite, a sigma that is not positive, two fits at the same supply), so that a bad input never becomes a
number.
"""

import math
from collections import namedtuple

import numpy as np
from scipy.optimize import brentq
from scipy.stats import norm

BITS = 256             # 16 words x 16 bits
COLUMNS = 16           # one sense amplifier a column
YIELD_TARGET = 0.999   # Vmin: the least VDD with a macro yield of at least 99.9%

# A Gaussian N(mu, sigma) of one figure at one supply.
Gaussian = namedtuple("Gaussian", "mu sigma")
# One figure fitted at two supplies: (vdd, Gaussian) each.
SupplyFit = namedtuple("SupplyFit", "low high")


def fit_gaussian(samples):
    """Maximum-likelihood mean and the unbiased sigma of the samples:
        mu = sum(x) / n,   sigma = sqrt(sum((x - mu)^2) / (n - 1))."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 3:
        raise ValueError(f"fit_gaussian: needs at least 3 samples, got {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError("fit_gaussian: a sample is not finite")
    sigma = float(np.std(x, ddof=1))
    if not sigma > 0:
        raise ValueError("fit_gaussian: the samples do not spread (sigma = 0)")
    return Gaussian(float(np.mean(x)), sigma)


def linear_in_vdd(vdd, point_a, point_b):
    """The straight line through (v_a, y_a) and (v_b, y_b), at vdd (either order of the two points):
        y(vdd) = y_a + (y_b - y_a) (vdd - v_a) / (v_b - v_a)."""
    (va, ya), (vb, yb) = point_a, point_b
    if not all(math.isfinite(z) for z in (va, ya, vb, yb)):
        raise ValueError("linear_in_vdd: a point is not finite")
    if va == vb:
        raise ValueError("linear_in_vdd: both points are at the same supply")
    return ya + (yb - ya) * (np.asarray(vdd, dtype=float) - va) / (vb - va)


def gaussian_at(fit, vdd):
    """Mean and sigma of a figure at vdd, each linear in VDD between its two fits (the specification's model).
    Raises ValueError where the sigma's line is not positive."""
    (va, ga), (vb, gb) = fit.low, fit.high
    mu = float(linear_in_vdd(vdd, (va, ga.mu), (vb, gb.mu)))
    sigma = float(linear_in_vdd(vdd, (va, ga.sigma), (vb, gb.sigma)))
    if not sigma > 0:
        raise ValueError(f"gaussian_at: sigma's line is {sigma:g} at {vdd} V")
    return Gaussian(mu, sigma)


def p_below_zero(g):
    """Probability that a Gaussian figure is negative: Phi(-mu/sigma) (the upper tail by norm.sf, exact far
    out where 1 - cdf would round to zero)."""
    if not g.sigma > 0:
        raise ValueError("p_below_zero: sigma must be positive")
    return float(norm.sf(g.mu / g.sigma))


def p_bit(rsnm, wm):
    """Bit-failure probability from the read margin and the write margin (independent):
        P_bit = 1 - (1 - Phi(-mu_R/s_R)) (1 - Phi(-mu_W/s_W)) = P_R + P_W - P_R P_W."""
    pr, pw = p_below_zero(rsnm), p_below_zero(wm)
    return pr + pw - pr * pw


def p_sense(offset, split):
    """A column misreads where its sense offset exceeds the bitline split at SAE: a 1 (BL above BLB by split)
    is misread where offset > split, a 0 where offset < -split:
        P_sense = Phi((-split - mu_o)/s_o) + Phi((mu_o - split)/s_o)."""
    if not split > 0:
        raise ValueError("p_sense: the split must be positive")
    if not offset.sigma > 0:
        raise ValueError("p_sense: sigma must be positive")
    return float(norm.cdf((-split - offset.mu) / offset.sigma) + norm.sf((split - offset.mu) / offset.sigma))


def macro_yield(pbit, psense, bits=BITS, columns=COLUMNS):
    """Y = (1 - P_bit)^bits (1 - P_sense)^columns (as exp of log1p, exact for the tiny P of a good design)."""
    for p in (pbit, psense):
        if not 0 <= p <= 1:
            raise ValueError(f"macro_yield: {p} is not a probability")
    if pbit == 1 or psense == 1:
        return 0.0
    return float(math.exp(bits * math.log1p(-pbit) + columns * math.log1p(-psense)))


def vmin(yield_at, v_floor, v_top, target=YIELD_TARGET, step=1e-3):
    """The least VDD in [v_floor, v_top] from which the yield holds target all the way up to v_top: the grid
    (step apart) is walked down from v_top while yield_at(v) >= target, and the crossing below the last grid
    point that held is found by Brent's method. Returns (vmin, at_floor); at_floor is True when the yield
    still holds at v_floor (the answer is then 'v_floor or lower'). Raises ValueError when it fails at v_top."""
    if not v_top > v_floor:
        raise ValueError("vmin: v_top must lie above v_floor")
    if yield_at(v_top) < target:
        raise ValueError(f"vmin: the yield is below {target} at {v_top} V, the top of the range")
    grid = np.arange(v_top, v_floor - step / 2, -step)
    held = v_top
    for v in grid[1:]:
        if yield_at(v) < target:
            return float(brentq(lambda x: yield_at(x) - target, v, held, xtol=1e-6)), False
        held = v
    return float(v_floor), True


def mim_capacitance(w_um, l_um, ca, dw):
    """The kit's cap_mim_m3_1 (libs.tech/combined/continuous/models_capacitors.spice), mismatch off:
        C = ca (w + dw) (l + dw),   ca in F/um^2 (sw_cap_mim_ca), dw in m (sw_cap_mim_dw), w and l in um."""
    if not (w_um > 0 and l_um > 0 and ca > 0):
        raise ValueError("mim_capacitance: w, l and ca must be positive")
    return ca * (w_um + dw * 1e6) * (l_um + dw * 1e6)


def capacitance_from_step(charge, step):
    """C = dQ / dV of a node set that a known charge moved by a measured step (both of one sign)."""
    if not (charge != 0 and step != 0 and (charge > 0) == (step > 0)):
        raise ValueError(f"capacitance_from_step: charge {charge:g} C and step {step:g} V")
    return charge / step


def nbl_depth(vdd, c_kick, c_reservoir, c_x):
    """Depth of the negative bitline by charge sharing: the kick takes the bottom plate of C_kick from VDD to 0
    while VNEG and the driven bitline float (footer off) at 0 V with C_reservoir (MIMs to VSS) and C_x (the
    bitline's and VNEG's own capacitance); the charge of the floating node set is conserved:
        before: C_kick (0 - VDD);  after: C_kick (dV - 0) + (C_reservoir + C_x) dV
        depth = dV = -VDD C_kick / (C_kick + C_reservoir + C_x).
    The selected cell's current during the kick and the footer's pre-kick are left out (the block simulation
    prints the depth with them, beside this)."""
    if not (c_kick > 0 and c_reservoir >= 0 and c_x >= 0 and vdd > 0):
        raise ValueError("nbl_depth: needs C_kick > 0, C_reservoir, C_x >= 0 and VDD > 0")
    return -vdd * c_kick / (c_kick + c_reservoir + c_x)

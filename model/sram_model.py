# ------------------------------------------------------------------------------------------------------------
# sram_model.py: equations of the statistical model and the Vmin search
# ------------------------------------------------------------------------------------------------------------
# Pure functions on numbers (volts, farads); each raises ValueError on an input that cannot carry its answer.

import math
from collections import namedtuple

import numpy as np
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


def fit_pair(first, second):
    """Two figures that differ only in their mean (the offset after a 0 and after a 1): each mean apart and
    one pooled sigma,
        s^2 = (sum (a - mu_a)^2 + sum (b - mu_b)^2) / (n_a + n_b - 2)."""
    a, b = fit_gaussian(first), fit_gaussian(second)
    na, nb = len(first), len(second)
    sigma = math.sqrt(((na - 1) * a.sigma ** 2 + (nb - 1) * b.sigma ** 2) / (na + nb - 2))
    return Gaussian(a.mu, sigma), Gaussian(b.mu, sigma)


def write_margin(flip, v_low):
    """WM = flip - V_low: positive where the driven bitline goes below the level at which the cell flips."""
    flip, v_low = np.asarray(flip, dtype=float), float(v_low)
    if not (np.all(np.isfinite(flip)) and math.isfinite(v_low)):
        raise ValueError("write_margin: a level is not finite")
    return flip - v_low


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


def p_sense(after_zero, after_one, split_one, split_zero):
    """A column misreads a 1 (BL above BLB by split_one) where its offset after a held 0 exceeds that split, and
    a 0 where its offset after a held 1 lies below minus split_zero:
        P_sense = Phi((mu_0 - s_1)/sigma_0) + Phi((-s_0 - mu_1)/sigma_1)."""
    if not (split_one > 0 and split_zero > 0):
        raise ValueError("p_sense: the splits must be positive")
    if not (after_zero.sigma > 0 and after_one.sigma > 0):
        raise ValueError("p_sense: sigma must be positive")
    return float(norm.sf((split_one - after_zero.mu) / after_zero.sigma)
                 + norm.cdf((-split_zero - after_one.mu) / after_one.sigma))


def macro_yield(pbit, psense, bits=BITS, columns=COLUMNS):
    """Y = (1 - P_bit)^bits (1 - P_sense)^columns (as exp of log1p, exact for the tiny P of a good design)."""
    for p in (pbit, psense):
        if not 0 <= p <= 1:
            raise ValueError(f"macro_yield: {p} is not a probability")
    if pbit == 1 or psense == 1:
        return 0.0
    return float(math.exp(bits * math.log1p(-pbit) + columns * math.log1p(-psense)))


def supply_grid(v_floor, v_top, step):
    """Supplies from v_floor to v_top, step apart, in mV-rounded volts; v_top - v_floor a whole number of steps."""
    count = round((v_top - v_floor) / step)
    if not (v_top > v_floor and step > 0 and abs(v_floor + count * step - v_top) < 1e-9):
        raise ValueError(f"supply_grid: {v_floor} to {v_top} V is not a whole number of {step} V steps")
    return [round(v_floor + k * step, 3) for k in range(count + 1)]


def vmin_on_grid(grid, works, holds):
    """Vmin on an ascending grid whose last supply holds. Bisection on works(v), the cheap functional check,
    finds the lowest supply that works (all above it taken to work); from there up, the first supply where
    holds(v), the full check, is true is Vmin. Returns (vmin, at_floor, failed_below): at_floor when the
    grid's first supply holds (Vmin is that or lower), failed_below the supply a step down (None at the floor)."""
    if not holds(grid[-1]):
        raise ValueError(f"vmin_on_grid: the top of the grid, {grid[-1]} V, does not hold")
    lo, hi = -1, len(grid) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if works(grid[mid]):
            hi = mid
        else:
            lo = mid
    k = hi
    while not holds(grid[k]):
        k += 1
    return grid[k], k == 0, (grid[k - 1] if k > 0 else None)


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

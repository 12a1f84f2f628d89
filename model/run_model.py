#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# run_model.py: the model bench's command at one corner
# ------------------------------------------------------------------------------------------------------------
# Exits non-zero, printing no figure, when a deck at a fit supply fails or a table is missing or garbled.

import collections
import concurrent.futures
import csv
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches.model_gen import GROUP, N_CELLS, N_SA, SA_BRACKET, SA_HALVINGS  # noqa: E402
from model import sram_model as sm  # noqa: E402
from model.measure import (ACCESS_COLUMNS, access_figures, butterfly_rsnm, flip_point, read_columns,  # noqa: E402
                           write_figures)

FIT_LOW, CHECK, FIT_HIGH = 1.4, 1.6, 1.98
SUPPLIES = (FIT_LOW, CHECK, FIT_HIGH)
# the table's P_sense: the split that row split_at_sae holds at every corner from 1.4 V up
SPLIT_AT_SAE = 0.240
# the search: 50 mV steps from the floor to the lower fit, at the corners where row vmin_model is judged
V_FLOOR       = 1.0
SEARCH_STEP   = 0.05
SEARCH_CORNERS = ("tt",)
# an amplifier decides within 2 ns at the fit supplies, where the timing block gives SAE 8 ns or more
FIT_WINDOW    = 2e-9
# below 1.4 V the window is SAE's pulse in the access deck, cut to 5 ns to bound the deck (conservative)
MAX_WINDOW    = 5e-9
RAMP_START    = 1e-9
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


class ModelError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def tag(vdd):
    return f"{vdd:g}".replace(".", "v")


# ---------------------------------------------------------------- runs

def deck_text(body_path, vdd, mismatch, header, netlist, stdcells, params=()):
    with open(body_path) as body:
        lines = body.read().splitlines()
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {stdcells}", f".param vdd={vdd}"]
    head += [f".param {name}={value:.6g}" for name, value in params]
    if mismatch:
        head.append(".param mc_mm_switch=1")
    return "\n".join(head + lines[1:]) + "\n"


def run_deck(job):
    """One ngspice run in its own folder; fails on a non-zero exit, an error line or a time-out."""
    name, folder, text = job
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write(SPICEINIT)
    with open(os.path.join(folder, f"{name}.sp"), "w") as deck:
        deck.write(text)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=900, env={**os.environ, "OMP_NUM_THREADS": "1"})
    with open(log_path) as log:
        text = log.read()
    bad = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode != 0 or bad:
        raise ModelError(f"{folder}: ngspice exit {done.returncode}; " + "; ".join(bad[:3]))
    return folder


class Decks:
    """The model's decks at one corner, each run once a supply in $SIGNOFF_DIR/<deck>_<mV>."""

    MISMATCH = {"model_cells": True, "model_sa": True, "model_column": False, "model_access": False}

    def __init__(self, folder, header, netlist, stdcells):
        self.folder, self.header, self.netlist, self.stdcells = folder, header, netlist, stdcells
        self.benches = os.path.join(ROOT, "benches")

    def where(self, deck, vdd):
        return os.path.join(self.folder, f"{deck.removeprefix('model_')}_{round(vdd * 1000)}")

    def job(self, deck, vdd, params=()):
        text = deck_text(os.path.join(self.benches, f"{deck}.sp"), vdd, self.MISMATCH[deck], self.header,
                         self.netlist, self.stdcells, params)
        return deck, self.where(deck, vdd), text

    def run(self, jobs):
        workers = max(1, min(3, int(os.environ.get("MODEL_JOBS", "1"))))
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            list(pool.map(run_deck, jobs))


# ---------------------------------------------------------------- measurements

def after_ramp_start(table, names):
    keep = table["time"] >= RAMP_START
    return {name: table[name][keep] for name in names}


def measure_cells(folder):
    """RSNM and flip point (V) of every instance of model_cells, in instance order."""
    rsnm, flip = [], []
    for k in range(1, math.ceil(N_CELLS / GROUP) + 1):
        ids = range((k - 1) * GROUP + 1, min(k * GROUP, N_CELLS) + 1)
        a = read_columns(os.path.join(folder, f"model_vtca_{k}"), ["time", "v(fq)"] + [f"v(xc{i}.qb)" for i in ids])
        b = read_columns(os.path.join(folder, f"model_vtcb_{k}"), ["time", "v(fqb)"] + [f"v(xc{i}.q)" for i in ids])
        f = read_columns(os.path.join(folder, f"model_flip_{k}"),
                         ["time", "v(bl)"] + [f"v(xc{i}.{n})" for i in ids for n in ("q", "qb")])
        a = after_ramp_start(a, a.keys())
        b = after_ramp_start(b, b.keys())
        f = after_ramp_start(f, f.keys())
        for i in ids:
            try:
                fly = butterfly_rsnm(a["v(fq)"], a[f"v(xc{i}.qb)"], b["v(fqb)"], b[f"v(xc{i}.q)"])
                rsnm.append(fly.rsnm)
                flip.append(flip_point(f["v(bl)"], f[f"v(xc{i}.q)"], f[f"v(xc{i}.qb)"]))
            except ValueError as error:
                raise ModelError(f"{folder}: instance xc{i}: {error}") from None
    return np.array(rsnm), np.array(flip)


def measure_sa(folder):
    """Offsets (V) of model_sa's instances after a held 0 (odd) and after a held 1 (even)."""
    with open(os.path.join(folder, "model_sa.log")) as log:
        found = dict(re.findall(r"^sa_offset (\d+) = (\S+)\s*$", log.read(), re.M))
    offsets = parse_offsets(found, N_SA, folder)
    return offsets[0::2], offsets[1::2]


def parse_offsets(found, count, where):
    values = []
    for i in range(1, count + 1):
        if str(i) not in found:
            raise ModelError(f"{where}: no offset for instance {i}")
        try:
            mv = float(found[str(i)])
        except ValueError:
            raise ModelError(f"{where}: offset of instance {i} is not a number: {found[str(i)]}") from None
        if not math.isfinite(mv) or abs(mv) > (SA_BRACKET - 2 * SA_BRACKET / 2 ** SA_HALVINGS) * 1e3:
            raise ModelError(f"{where}: offset of instance {i} ({mv} mV) is at the search's bracket")
        values.append(mv * 1e-3)
    return np.array(values)


def measure_column(folder, vdd):
    """Nominal driven low levels (with and without the assist, V) and the kick's total capacitance (F)."""
    assist = write_figures(os.path.join(folder, "model_col_assist"), vdd, True)
    plain = write_figures(os.path.join(folder, "model_col_noassist"), vdd, False)
    if assist["flipped"] != 1.0:
        raise ModelError(f"{folder}: the nominal cell was not written with the assist")
    with open(os.path.join(folder, "model_column.log")) as log:
        found = re.findall(r"^dq_b_c = (\S+)\s*$", log.read(), re.M)
    if len(found) != 1:
        raise ModelError(f"{folder}: no dq_b_c line")
    cap = read_columns(os.path.join(folder, "model_col_cap"), ["time", "v(xbwd.vneg)", "v(blk)"])
    t, vneg, bl = cap["time"], cap["v(xbwd.vneg)"], cap["v(blk)"]
    before, after = float(np.interp(0.9e-9, t, vneg)), float(np.interp(2.5e-9, t, vneg))
    if abs(float(np.interp(2.5e-9, t, bl)) - after) > 1e-3:
        raise ModelError(f"{folder}: the bitline did not follow VNEG in the capacitance step")
    c_total = sm.capacitance_from_step(-float(found[0]), after - before)
    return assist["vlow"], plain["vlow"], c_total


def measure_access(folder, vdd):
    return access_figures(read_columns(os.path.join(folder, "model_access"), ACCESS_COLUMNS), vdd)


# ---------------------------------------------------------------- the netlist's and the kit's capacitors

def mims_of_driver(netlist_text):
    """The MIMs of sram_wdrv as (kick, reservoir) lists of (w, l, mult) in um: top plate on VNEG, bottom plate
    on KICKB (C_kick) or VSS (reservoir). Any other wiring, or no kick MIM, fails."""
    lines, inside, joined = [], False, []
    for raw in netlist_text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "sram_wdrv"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    kick, reservoir = [], []
    for words in lines:
        if MIM_MODEL not in (w.lower() for w in words):
            continue
        at = [w.lower() for w in words].index(MIM_MODEL)
        nodes, params = [w.upper() for w in words[1:at]], {}
        for word in words[at + 1:]:
            key, _, value = word.partition("=")
            try:
                params[key.lower()] = float(value)
            except ValueError:
                raise ModelError(f"MIM {words[0]}: parameter {word} is not a number") from None
        if len(nodes) != 2 or "w" not in params or "l" not in params:
            raise ModelError(f"MIM {words[0]}: needs two terminals, w and l: {' '.join(words)}")
        mult = params.get("mult", 1.0) * params.get("m", 1.0)
        if nodes[0] != "VNEG":
            raise ModelError(f"MIM {words[0]}: top plate on {nodes[0]}, not VNEG")
        if nodes[1] == "KICKB":
            kick.append((params["w"], params["l"], mult))
        elif nodes[1] == "VSS":
            reservoir.append((params["w"], params["l"], mult))
        else:
            raise ModelError(f"MIM {words[0]}: bottom plate on {nodes[1]}, neither KICKB nor VSS")
    if not kick:
        raise ModelError("sram_wdrv has no MIM from VNEG to KICKB")
    return kick, reservoir


def mim_parameters(header_text):
    """sw_cap_mim_ca (F/um^2) and sw_cap_mim_dw (m) of the corner, from the header's parameters_cap file and
    corner_factor; process variation must be off (MC_PR_SWITCH=0)."""
    if not re.search(r"^\.param\s+MC_PR_SWITCH\s*=\s*0\s*$", header_text, re.M | re.I):
        raise ModelError("the header does not set MC_PR_SWITCH=0")
    factor = re.search(r"^\.param\s+corner_factor\s*=\s*(\S+)\s*$", header_text, re.M | re.I)
    files = re.findall(r"^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$", header_text, re.M | re.I)
    if not factor or len(files) != 1:
        raise ModelError("the header names no single parameters_cap file or no corner_factor")
    with open(files[0]) as kit:
        text = kit.read()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                          text, re.M)
        if not found:
            raise ModelError(f"{files[0]}: no {name} of the form {{A+corner_factor*B}}")
        values[name] = float(found.group(1)) + float(factor.group(1)) * float(found.group(2))
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"]


def bank(mims, ca, dw):
    return sum(mult * sm.mim_capacitance(w, l, ca, dw) for w, l, mult in mims)


# ---------------------------------------------------------------- candidate supplies

# works: every deck ran and held its checks; reason: the first that did not (empty when all did)
Candidate = collections.namedtuple("Candidate", "vdd works reason split sae_width v_low rsnm wm after_zero "
                                                "after_one p_bit p_sense yield_")


def failed(vdd, reason, access=None):
    """A supply where a deck failed: its yield counts as 0."""
    split = sae_width = v_low = None
    if access is not None:
        splits = [x for x in (access.split_one, access.split_zero) if x is not None]
        split, sae_width, v_low = (min(splits) if splits else None), access.sae_width, access.v_low
    return Candidate(vdd, False, reason, split, sae_width, v_low, None, None, None, None, None, None, 0.0)


class Search:
    """A supply's decks and its yield: the access deck first (a supply where the macro does not read and write
    fails there), then the mismatch decks. A deck that fails counts as a failing supply, except at the fit
    supplies, where it fails the run."""

    def __init__(self, decks):
        self.decks = decks
        self.access, self.candidates, self.ran = {}, {}, set()

    def ensure(self, deck, vdd, params=()):
        if (deck, vdd) not in self.ran:
            self.decks.run([self.decks.job(deck, vdd, params)])
            self.ran.add((deck, vdd))
        return self.decks.where(deck, vdd)

    def access_at(self, vdd):
        if vdd not in self.access:
            try:
                self.access[vdd] = measure_access(self.ensure("model_access", vdd), vdd)
            except (ModelError, ValueError, OSError, subprocess.SubprocessError) as error:
                self.access[vdd] = error
        return self.access[vdd]

    def works(self, vdd):
        found = self.access_at(vdd)
        return not isinstance(found, Exception) and not found.faults

    def candidate(self, vdd):
        if vdd not in self.candidates:
            self.candidates[vdd] = self.evaluate(vdd)
        return self.candidates[vdd]

    def holds(self, vdd):
        found = self.candidate(vdd)
        return found.works and found.yield_ >= sm.YIELD_TARGET

    def evaluate(self, vdd):
        found = self.access_at(vdd)
        if isinstance(found, Exception):
            return failed(vdd, f"access: {found}")
        if found.faults:
            return failed(vdd, "access: " + found.faults[0], found)
        window = FIT_WINDOW if vdd >= FIT_LOW else min(found.sae_width, MAX_WINDOW)
        try:
            rsnm, flip = measure_cells(self.ensure("model_cells", vdd))
            after_zero, after_one = measure_sa(self.ensure("model_sa", vdd, [("sa_window", window)]))
        except (ModelError, ValueError, OSError, subprocess.SubprocessError) as error:
            return failed(vdd, str(error), found)
        return self.yield_of(vdd, found, rsnm, flip, after_zero, after_one)

    @staticmethod
    def yield_of(vdd, access, rsnm, flip, after_zero, after_one):
        g_r = sm.fit_gaussian(rsnm)
        g_w = sm.fit_gaussian(sm.write_margin(flip, access.v_low))
        g_0, g_1 = sm.fit_pair(after_zero, after_one)
        pb = sm.p_bit(g_r, g_w)
        ps = sm.p_sense(g_0, g_1, access.split_one, access.split_zero)
        return Candidate(vdd, True, "", min(access.split_one, access.split_zero), access.sae_width, access.v_low,
                         g_r, g_w, g_0, g_1, pb, ps, sm.macro_yield(pb, ps))


def access_at_fit(search):
    """The access deck at the lower fit: it must work, with SAE high at least the offset deck's window."""
    found = search.access_at(FIT_LOW)
    if isinstance(found, Exception):
        raise ModelError(f"access deck at {FIT_LOW} V: {found}")
    if found.faults:
        raise ModelError(f"access deck at {FIT_LOW} V: " + "; ".join(found.faults))
    if not found.sae_width >= FIT_WINDOW:
        raise ModelError(f"access deck at {FIT_LOW} V: SAE is high {found.sae_width * 1e9:.2f} ns, less than the"
                         f" offset deck's window")
    return found


def vmin_search(search):
    """Vmin on the 50 mV grid from V_FLOOR to 1.4 V, or above 1.4 V where the yield fails there."""
    if search.holds(FIT_LOW):
        return sm.vmin_on_grid(sm.supply_grid(V_FLOOR, FIT_LOW, SEARCH_STEP), search.works, search.holds)
    below = FIT_LOW
    for vdd in sm.supply_grid(FIT_LOW, 1.95, SEARCH_STEP)[1:] + [FIT_HIGH]:
        if search.holds(vdd):
            return vdd, False, below
        below = vdd
    raise ModelError(f"the yield is below {sm.YIELD_TARGET} at every supply up to {FIT_HIGH} V")


# ---------------------------------------------------------------- the model

def main():
    folder, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner = env("SIGNOFF_CORNER")
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    with open(header) as f:
        header_text = f.read()
    with open(netlist) as f:
        netlist_text = f.read()
    ca, dw = mim_parameters(header_text)
    kick, reservoir = mims_of_driver(netlist_text)
    c_kick, c_res = bank(kick, ca, dw), bank(reservoir, ca, dw)
    decks = Decks(folder, header, netlist, stdcells)

    if "--nbl" in sys.argv[1:]:
        decks.run([decks.job("model_column", vdd) for vdd in (FIT_LOW, FIT_HIGH)])
        return print_nbl(decks, c_kick, c_res)

    for cell in ("sram_timing", "sram_decoder"):
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist_text, re.M | re.I):
            raise ModelError(f"$SIGNOFF_NETLIST has no {cell}: the access deck needs it on the bench's cell list")

    # the fit supplies: any failure here fails the run
    search = Search(decks)
    plan = [("model_access", FIT_LOW, ())]
    for vdd in SUPPLIES:
        plan += [("model_column", vdd, ()), ("model_cells", vdd, ())]
        if vdd != CHECK:
            plan.append(("model_sa", vdd, [("sa_window", FIT_WINDOW)]))
    decks.run([decks.job(*step) for step in plan])
    search.ran.update((deck, vdd) for deck, vdd, _ in plan)

    rsnm, flip, wm, wm_plain, offsets, vlow, vlow_plain, c_x = {}, {}, {}, {}, {}, {}, {}, {}
    for vdd in SUPPLIES:
        rsnm[vdd], flip[vdd] = measure_cells(decks.where("model_cells", vdd))
        va, vn, c_total = measure_column(decks.where("model_column", vdd), vdd)
        wm[vdd], wm_plain[vdd] = sm.write_margin(flip[vdd], va), sm.write_margin(flip[vdd], vn)
        vlow[vdd], vlow_plain[vdd] = va, vn
        c_x[vdd] = c_total - c_kick - c_res
        if not c_x[vdd] > 0:
            raise ModelError(f"C_x at {vdd} V is {c_x[vdd]:g} F: the measured total is below the MIMs'")
        if vdd != CHECK:
            offsets[vdd] = measure_sa(decks.where("model_sa", vdd))
    access = access_at_fit(search)
    search.candidates[FIT_LOW] = Search.yield_of(FIT_LOW, access, rsnm[FIT_LOW], flip[FIT_LOW], *offsets[FIT_LOW])

    def line(samples):
        return sm.SupplyFit((FIT_LOW, sm.fit_gaussian(samples[FIT_LOW])), (FIT_HIGH, sm.fit_gaussian(samples[FIT_HIGH])))

    fit_r, fit_w, fit_wp = line(rsnm), line(wm), line(wm_plain)
    pairs = {vdd: sm.fit_pair(*offsets[vdd]) for vdd in (FIT_LOW, FIT_HIGH)}
    fit_0 = sm.SupplyFit((FIT_LOW, pairs[FIT_LOW][0]), (FIT_HIGH, pairs[FIT_HIGH][0]))
    fit_1 = sm.SupplyFit((FIT_LOW, pairs[FIT_LOW][1]), (FIT_HIGH, pairs[FIT_HIGH][1]))

    def on_lines(vdd):
        pb = sm.p_bit(sm.gaussian_at(fit_r, vdd), sm.gaussian_at(fit_w, vdd))
        ps = sm.p_sense(sm.gaussian_at(fit_0, vdd), sm.gaussian_at(fit_1, vdd), SPLIT_AT_SAE, SPLIT_AT_SAE)
        return pb, ps, sm.macro_yield(pb, ps)

    with open(os.path.join(folder, "model_pbit.csv"), "w", newline="") as table:
        out = csv.writer(table)
        out.writerow(["vdd_v", "p_bit", "p_sense", "yield"])
        for vdd in np.round(np.arange(FIT_LOW, FIT_HIGH + 1e-9, 0.01), 3):
            pb, ps, y = on_lines(float(vdd))
            out.writerow([f"{vdd:.3f}", f"{pb:.6e}", f"{ps:.6e}", f"{y:.9f}"])

    searched = corner in SEARCH_CORNERS
    if searched:
        v_min, at_floor, failed_below = vmin_search(search)
    write_candidates(os.path.join(folder, "model_vmin.csv"), search)

    # the check: the model's WM mean at 1.6 V against the 100 transistor samples at 1.6 V (same draws)
    wm_model = sm.gaussian_at(fit_w, CHECK).mu
    wm_sim = float(np.mean(wm[CHECK]))

    mv, ff = 1e3, 1e15
    lines = [("wm_1v6_error_mv", (wm_model - wm_sim) * mv),
             ("wm_1v6_model_mv", wm_model * mv),
             ("wm_1v6_sim_mv", wm_sim * mv),
             ("wm_noassist_1v6_error_mv", (sm.gaussian_at(fit_wp, CHECK).mu - np.mean(wm_plain[CHECK])) * mv),
             ("rsnm_1v6_error_mv", (sm.gaussian_at(fit_r, CHECK).mu - np.mean(rsnm[CHECK])) * mv),
             ("wm_1v6_sigma_error_mv", (sm.gaussian_at(fit_w, CHECK).sigma - np.std(wm[CHECK], ddof=1)) * mv)]
    for name, fit in (("rsnm", fit_r), ("wm_assist", fit_w), ("wm_noassist", fit_wp)):
        for vdd, g in fit:
            lines += [(f"{name}_mu_{tag(vdd)}_mv", g.mu * mv), (f"{name}_sigma_{tag(vdd)}_mv", g.sigma * mv)]
    for vdd in (FIT_LOW, FIT_HIGH):
        after_zero, after_one = pairs[vdd]
        lines += [(f"sa_offset_after0_mu_{tag(vdd)}_mv", after_zero.mu * mv),
                  (f"sa_offset_after1_mu_{tag(vdd)}_mv", after_one.mu * mv),
                  (f"sa_offset_sigma_{tag(vdd)}_mv", after_zero.sigma * mv)]
    for vdd in (FIT_LOW, CHECK, 1.8, FIT_HIGH):
        pb, ps, _ = on_lines(vdd)
        lines += [(f"pbit_{tag(vdd)}_log10", log10(pb)), (f"psense_{tag(vdd)}_log10", log10(ps))]
    for vdd in (FIT_LOW, FIT_HIGH):
        lines += [(f"vlow_assist_{tag(vdd)}_mv", vlow[vdd] * mv),
                  (f"vlow_noassist_{tag(vdd)}_mv", vlow_plain[vdd] * mv), (f"cx_{tag(vdd)}_ff", c_x[vdd] * ff)]
    lines += [("c_kick_ff", c_kick * ff), ("c_reservoir_ff", c_res * ff)]
    for vdd in sorted(search.candidates):
        lines += candidate_lines(search.candidates[vdd])
    lines.append(("vmin_searched", float(searched)))
    if searched:
        lines += [("vmin_v", v_min), ("vmin_at_floor", float(at_floor)), ("vmin_step_mv", SEARCH_STEP * mv),
                  ("vmin_fails_below_v", failed_below if failed_below is not None else 0.0)]
    emit(lines)
    for vdd in sorted(search.candidates):
        found = search.candidates[vdd]
        if not found.works:
            print(f"  search: {found.vdd:g} V fails: {found.reason}")
    for vdd in sorted(v for v in search.access if v not in search.candidates):
        print(f"  search: {vdd:g} V, access deck only: " + access_note(search.access[vdd]))
    if not searched:
        print(f"  search: not run at {corner} (row vmin_model is judged at {', '.join(SEARCH_CORNERS)} only)")


def log10(p):
    return math.log10(max(p, 1e-300))


def candidate_lines(found):
    head = f"search_{tag(found.vdd)}"
    lines = [(f"{head}_works", float(found.works))]
    if found.split is not None:
        lines.append((f"{head}_split_mv", found.split * 1e3))
    if found.works:
        lines += [(f"{head}_pbit_log10", log10(found.p_bit)), (f"{head}_psense_log10", log10(found.p_sense)),
                  (f"{head}_yield_pct", found.yield_ * 100), (f"{head}_vlow_mv", found.v_low * 1e3)]
    return lines


def access_note(found):
    if isinstance(found, Exception):
        return f"fails: {found}"
    return "fails: " + found.faults[0] if found.faults else "works"


def write_candidates(path, search):
    """model_vmin.csv: each supply the search simulated; blank where a deck failed first or was not run."""
    def number(x, scale=1.0, form=".6g"):
        return "" if x is None else format(x * scale, form)

    with open(path, "w", newline="") as table:
        out = csv.writer(table)
        out.writerow(["vdd_v", "works", "split_mv", "sae_ns", "vlow_mv", "rsnm_mu_mv", "rsnm_sigma_mv", "wm_mu_mv",
                      "wm_sigma_mv", "offset_after0_mu_mv", "offset_after1_mu_mv", "offset_sigma_mv", "p_bit",
                      "p_sense", "yield", "reason"])
        rows = dict(search.candidates)
        for vdd, found in search.access.items():
            if vdd not in rows:
                reason = access_note(found)
                rows[vdd] = failed(vdd, reason, None if isinstance(found, Exception) else found)._replace(
                    works=None, reason="access deck only; " + reason, yield_=None)
        for vdd in sorted(rows):
            c = rows[vdd]
            g = [c.rsnm, c.wm, c.after_zero, c.after_one]
            out.writerow([f"{vdd:.3f}", "" if c.works is None else int(c.works), number(c.split, 1e3), number(c.sae_width, 1e9),
                          number(c.v_low, 1e3), number(g[0] and g[0].mu, 1e3), number(g[0] and g[0].sigma, 1e3),
                          number(g[1] and g[1].mu, 1e3), number(g[1] and g[1].sigma, 1e3),
                          number(g[2] and g[2].mu, 1e3), number(g[3] and g[3].mu, 1e3),
                          number(g[2] and g[2].sigma, 1e3), number(c.p_bit, form=".6e"),
                          number(c.p_sense, form=".6e"), number(c.yield_, form=".9f"), c.reason])


def emit(lines):
    """Prints the figures and the run's CPU seconds; refuses a figure that is not finite."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    lines = lines + [("cpu_s", sum(u.ru_utime + u.ru_stime for u in usage))]
    for name, value in lines:
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def print_nbl(decks, c_kick, c_res):
    """nblmodel: depth = -VDD Ck / (Ck + Cg + Cx) at 1.4 and 1.98 V, Cx from the nominal column deck."""
    lines = [("c_kick_ff", c_kick * 1e15), ("c_reservoir_ff", c_res * 1e15)]
    for vdd in (FIT_LOW, FIT_HIGH):
        _, _, c_total = measure_column(decks.where("model_column", vdd), vdd)
        c_x = c_total - c_kick - c_res
        if not c_x > 0:
            raise ModelError(f"C_x at {vdd} V is {c_x:g} F: the measured total is below the MIMs'")
        lines += [(f"cx_{tag(vdd)}_ff", c_x * 1e15),
                  (f"nbl_{tag(vdd)}_mv", sm.nbl_depth(vdd, c_kick, c_res, c_x) * 1e3)]
    emit(lines)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, ModelError, subprocess.SubprocessError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)

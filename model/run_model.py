#!/usr/bin/env python3
"""The command of signoff's bench model: simulates the model's blocks at one corner, fits, predicts, prints.

Run by signoff from the project's root with SIGNOFF_DIR, SIGNOFF_HEADER (the corner's models, .temp, seed,
.param vdd), SIGNOFF_NETLIST (sram_cell, sram_sa, sram_wdrv, sram_precharge) and SIGNOFF_CORNER set:

    signoff sim signoff/sram16x16.toml model --corner tt        (the statistical model)
    signoff sim signoff/sram16x16.toml nblmodel --corner tt     (run_model.py --nbl: the depth by charge sharing)

At each of the supplies 1.4, 1.6 and 1.98 V (the corner's process and temperature), in $SIGNOFF_DIR/<deck>_<mV>/:
  benches/model_cells.sp   100 cells, mismatch on: RSNM (butterfly) and flip point of each;
  benches/model_column.sp  mismatch off: the driven low level of a write with and without the assist, and the
                           capacitance C_x that the kick shares its charge with;
  benches/model_sa.sp      40 sense amplifiers, mismatch on: the offset of each (1.4 and 1.98 V only).
One ngspice a run, one thread (num_threads=1), MODEL_JOBS runs at a time (default 1). Each deck's title line
is followed by .include of $SIGNOFF_HEADER, of $SIGNOFF_NETLIST and of the kit's standard cells, then
.param vdd (which overrides the header's) and, for the mismatch decks, .param mc_mm_switch=1. The seed is the
header's (.option seed=1): a deck differs between its runs only in vdd, so instance i draws the same
mismatch at every supply.

What the model takes per instance and what as one level:
  RSNM_i and WM_i = flip_i - V_low, with flip_i per instance and V_low the nominal write's driven low level at
  that supply (one level: the lowest BL while the nominal driver writes the nominal cell, which flips). The
  driver's own mismatch and the flipping cell's pull on the bitline move V_low by a few mV at most, against
  the flip points' ~50 mV sigma; the check compares model and transistors with the same V_low at 1.6 V, so
  what it tests is how straight the flip point's mean and V_low are in VDD between 1.4 and 1.98 V.
Fits: Gaussians at 1.4 and 1.98 V; each mean and sigma linear in VDD between them (model/sram_model.py).
Check (row model_wm): wm_1v6_error_mv = the model's WM mean at 1.6 V less the mean of the 100 transistor
samples at 1.6 V (same draws).

Negative-bitline depth (--nbl, the bench nblmodel): depth = -VDD Ck / (Ck + Cg + Cx) at 1.4 and 1.98 V, Ck
and Cg the driver's MIMs read from $SIGNOFF_NETLIST at the corner's capacitance, Cx from model_column.sp;
only the two column runs are made.

Prints 'name = number' lines (signoff prefixes the bench's name), writes model_pbit.csv (VDD, P_bit, P_sense, yield)
in $SIGNOFF_DIR, and exits non-zero, printing no figure, when a run fails, a table is missing or garbled,
a cell does not flip, or an offset lies outside the search's bracket.
"""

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
from benches.model_gen import GROUP, N_CELLS, N_SA  # noqa: E402
from benches.margins_post import write_figures  # noqa: E402
from model import sram_model as sm  # noqa: E402
from model.measure import butterfly_rsnm, flip_point, read_columns  # noqa: E402

SUPPLIES = (1.4, 1.6, 1.98)      # fit at the ends, check at 1.6 V
FIT_LOW, FIT_HIGH, CHECK = 1.4, 1.98, 1.6
# The bitline split at SAE that P_sense takes: the project's row split_at_sae holds the macro's split to at
# least 240 mV at every corner, supply and temperature (its worst measured is 705 mV), so 240 mV is the
# split the model may count on.
SPLIT_AT_SAE = 0.240
V_FLOOR = 1.0                    # lowest supply of the P_bit table and of the Vmin search (lines extrapolated)
RAMP_START = 1e-9                # the decks' ramps start after 1 ns held
SA_BRACKET_MV = 150.0            # the offset search's bracket (benches/model_gen.py)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"


class ModelError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


# ---------------------------------------------------------------- runs

def deck_text(body_path, vdd, mismatch, header, netlist, stdcells):
    with open(body_path) as body:
        lines = body.read().splitlines()
    head = [lines[0], f".include {header}", f".include {netlist}", f".include {stdcells}", f".param vdd={vdd}"]
    if mismatch:
        head.append(".param mc_mm_switch=1")
    return "\n".join(head + lines[1:]) + "\n"


def run_deck(job):
    """One ngspice run in its own folder; returns the folder. Fails on a non-zero exit, an error line in the
    log, or a time-out."""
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
    """Offsets (V) of every instance of model_sa, from its 'sa_offset <i> = <mV>' lines."""
    with open(os.path.join(folder, "model_sa.log")) as log:
        found = dict(re.findall(r"^sa_offset (\d+) = (\S+)\s*$", log.read(), re.M))
    return parse_offsets(found, N_SA, folder)


def parse_offsets(found, count, where):
    values = []
    for i in range(1, count + 1):
        if str(i) not in found:
            raise ModelError(f"{where}: no offset for instance {i}")
        try:
            mv = float(found[str(i)])
        except ValueError:
            raise ModelError(f"{where}: offset of instance {i} is not a number: {found[str(i)]}") from None
        if not math.isfinite(mv) or abs(mv) >= SA_BRACKET_MV - 1:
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


# ---------------------------------------------------------------- the netlist's and the kit's capacitors

def mims_of_driver(netlist_text):
    """The MIMs of sram_wdrv in a netlist, as (kick, reservoir) lists of (w, l, mult) in um. A MIM's top plate
    (first terminal) must be VNEG; its bottom plate on KICKB makes it part of C_kick, on VSS of the
    reservoir. Any other wiring, or no kick MIM, fails."""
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
    """sw_cap_mim_ca (F/um^2) and sw_cap_mim_dw (m) of the corner: from the parameters_cap_*.spice file that
    the header includes, with the header's corner_factor (process variation must be off: MC_PR_SWITCH=0)."""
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


# ---------------------------------------------------------------- the model

def main():
    folder, header, netlist = env("SIGNOFF_DIR"), env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    stdcells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                            "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    with open(header) as f:
        header_text = f.read()
    with open(netlist) as f:
        netlist_text = f.read()
    ca, dw = mim_parameters(header_text)
    kick, reservoir = mims_of_driver(netlist_text)
    c_kick, c_res = bank(kick, ca, dw), bank(reservoir, ca, dw)

    benches = os.path.join(ROOT, "benches")
    nbl_only = "--nbl" in sys.argv[1:]
    jobs = []
    for vdd in (FIT_LOW, FIT_HIGH) if nbl_only else SUPPLIES:
        tag = f"{round(vdd * 1000)}"
        jobs.append(("model_column", os.path.join(folder, f"column_{tag}"),
                     deck_text(os.path.join(benches, "model_column.sp"), vdd, False, header, netlist, stdcells)))
        if nbl_only:
            continue
        jobs.append(("model_cells", os.path.join(folder, f"cells_{tag}"),
                     deck_text(os.path.join(benches, "model_cells.sp"), vdd, True, header, netlist, stdcells)))
        if vdd in (FIT_LOW, FIT_HIGH):
            jobs.append(("model_sa", os.path.join(folder, f"sa_{tag}"),
                         deck_text(os.path.join(benches, "model_sa.sp"), vdd, True, header, netlist, stdcells)))
    workers = int(os.environ.get("MODEL_JOBS", "1"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(3, workers))) as pool:
        list(pool.map(run_deck, jobs))
    if nbl_only:
        return print_nbl(folder, c_kick, c_res)

    rsnm, wm, wm_plain, offset, vlow, vlow_plain, c_x = {}, {}, {}, {}, {}, {}, {}
    for vdd in SUPPLIES:
        tag = f"{round(vdd * 1000)}"
        r, flip = measure_cells(os.path.join(folder, f"cells_{tag}"))
        va, vn, c_total = measure_column(os.path.join(folder, f"column_{tag}"), vdd)
        rsnm[vdd], wm[vdd], wm_plain[vdd] = r, flip - va, flip - vn
        vlow[vdd], vlow_plain[vdd] = va, vn
        c_x[vdd] = c_total - c_kick - c_res
        if not c_x[vdd] > 0:
            raise ModelError(f"C_x at {vdd} V is {c_x[vdd]:g} F: the measured total is below the MIMs'")
        if vdd in (FIT_LOW, FIT_HIGH):
            offset[vdd] = measure_sa(os.path.join(folder, f"sa_{tag}"))

    def fitted(samples):
        return sm.SupplyFit((FIT_LOW, sm.fit_gaussian(samples[FIT_LOW])), (FIT_HIGH, sm.fit_gaussian(samples[FIT_HIGH])))

    fit_r, fit_w, fit_wp, fit_o = fitted(rsnm), fitted(wm), fitted(wm_plain), fitted(offset)

    def predict(vdd):
        pb = sm.p_bit(sm.gaussian_at(fit_r, vdd), sm.gaussian_at(fit_w, vdd))
        ps = sm.p_sense(sm.gaussian_at(fit_o, vdd), SPLIT_AT_SAE)
        return pb, ps, sm.macro_yield(pb, ps)

    v_min, at_floor = sm.vmin(lambda v: predict(v)[2], V_FLOOR, FIT_HIGH)
    with open(os.path.join(folder, "model_pbit.csv"), "w", newline="") as table:
        out = csv.writer(table)
        out.writerow(["vdd_v", "p_bit", "p_sense", "yield"])
        for vdd in np.round(np.arange(V_FLOOR, FIT_HIGH + 1e-9, 0.01), 3):
            pb, ps, y = predict(float(vdd))
            out.writerow([f"{vdd:.3f}", f"{pb:.6e}", f"{ps:.6e}", f"{y:.9f}"])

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
    for name, fit in (("rsnm", fit_r), ("wm_assist", fit_w), ("wm_noassist", fit_wp), ("sa_offset", fit_o)):
        for vdd, g in fit:
            tag = "1v4" if vdd == FIT_LOW else "1v98"
            lines += [(f"{name}_mu_{tag}_mv", g.mu * mv), (f"{name}_sigma_{tag}_mv", g.sigma * mv)]
    for vdd in (FIT_LOW, FIT_HIGH):
        tag = "1v4" if vdd == FIT_LOW else "1v98"
        pb, ps, y = predict(vdd)
        lines += [(f"pbit_{tag}_log10", math.log10(max(pb, 1e-300))),
                  (f"psense_{tag}_log10", math.log10(max(ps, 1e-300))),
                  (f"vlow_assist_{tag}_mv", vlow[vdd] * mv), (f"vlow_noassist_{tag}_mv", vlow_plain[vdd] * mv),
                  (f"cx_{tag}_ff", c_x[vdd] * ff)]
    lines += [("yield_1v4_pct", predict(FIT_LOW)[2] * 100),
              ("vmin_v", v_min), ("vmin_at_floor", float(at_floor)),
              ("c_kick_ff", c_kick * ff), ("c_reservoir_ff", c_res * ff)]
    emit(lines)


def emit(lines):
    """Prints the figures and the run's CPU seconds; refuses a figure that is not finite."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    lines = lines + [("cpu_s", sum(u.ru_utime + u.ru_stime for u in usage))]
    for name, value in lines:
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def print_nbl(folder, c_kick, c_res):
    """The bench nblmodel (run_model.py --nbl): the negative-bitline depth by charge sharing,
    depth = -VDD Ck / (Ck + Cg + Cx), at 1.4 and 1.98 V, with Ck and Cg the MIMs read from the netlist at the
    corner's capacitance and Cx from the nominal column deck at that supply. Kept apart from the statistical
    runs so that a planted circuit fault reruns only these two short runs."""
    lines = [("c_kick_ff", c_kick * 1e15), ("c_reservoir_ff", c_res * 1e15)]
    for vdd in (FIT_LOW, FIT_HIGH):
        tag = "1v4" if vdd == FIT_LOW else "1v98"
        _, _, c_total = measure_column(os.path.join(folder, f"column_{round(vdd * 1000)}"), vdd)
        c_x = c_total - c_kick - c_res
        if not c_x > 0:
            raise ModelError(f"C_x at {vdd} V is {c_x:g} F: the measured total is below the MIMs'")
        lines += [(f"cx_{tag}_ff", c_x * 1e15), (f"nbl_{tag}_mv", sm.nbl_depth(vdd, c_kick, c_res, c_x) * 1e3)]
    emit(lines)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, ModelError, subprocess.SubprocessError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        sys.exit(1)

# ---------------------------------------------------------------------------------------------------------
# test_ctrl_spice.py: build/sram_ctrl.spice and rtl/spice_ports.py
# ---------------------------------------------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "sram_ctrl.spice"
KIT = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
       / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

PORTS = (["OPEN", "ME", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]
         + [f"A_L{i}" for i in range(4)] + [f"D_L{i}" for i in range(16)] + ["RD", "WR", "VDD", "VSS"])
LATCH = "sky130_fd_sc_hd__dlxtp"
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def cards(path):
    """SPICE cards with continuation lines joined and comments dropped."""
    text = path.read_text().replace("\n+", " ")
    return [line.split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing: run `make ctrl` first (this test builds nothing)")
    body, inside, ports = [], False, None
    for f in cards(NETLIST):
        if f[0].lower() == ".subckt" and f[1] == "sram_ctrl":
            inside, ports = True, f[2:]
        elif f[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(f)
    assert ports is not None, "no .subckt sram_ctrl in the netlist"
    return ports, body


@pytest.fixture(scope="module")
def kit():
    assert KIT.exists(), f"kit cells' SPICE not found: {KIT}"
    return {f[1]: [p for p in f[2:] if "=" not in p] for f in cards(KIT) if f[0].lower() == ".subckt"}


def test_ports_in_order(netlist):
    ports, _ = netlist
    assert ports == PORTS


def test_generated_header(netlist):
    head = NETLIST.read_text().splitlines()[:4]
    assert any("GENERATED" in line for line in head), "the file does not say it is generated"
    assert any("routed netlist" in line for line in head), "the file does not say that it is the routed netlist"


def test_22_latches_and_no_flip_flop(netlist):
    _, body = netlist
    latches = [f for f in body if f[-1].startswith(LATCH)]
    assert len(latches) == 22
    assert not [f for f in body if f[-1].startswith("sky130_fd_sc_hd__df")], "a flip-flop in the netlist"


def test_instances_match_kit_ports(netlist, kit):
    _, body = netlist
    assert body, "the subcircuit is empty"
    for f in body:
        assert f[0][0].upper() == "X", f"not a subcircuit instance: {' '.join(f)}"
        cell, nodes = f[-1], f[1:-1]
        assert cell in kit, f"{f[0]}: {cell} is not a kit cell"
        assert not any(k in cell for k in ("fill", "tap")), f"{f[0]}: {cell} is a fill or tap cell"
        assert len(nodes) == len(kit[cell]), f"{f[0]}: {len(nodes)} connections, {cell} has {len(kit[cell])} ports"
        for port, node in zip(kit[cell], nodes):
            if port in SUPPLY:
                assert node == SUPPLY[port], f"{f[0]}: {port} on {node}, expected {SUPPLY[port]}"
            else:
                assert node not in ("VDD", "VSS"), f"{f[0]}: signal pin {port} tied to {node}"


def test_one_clock_buffer_level(netlist, kit):
    _, body = netlist

    def pins(f):
        return dict(zip(kit[f[-1]], f[1:-1]))

    on_open = [f for f in body if "OPEN" in pins(f).values()]
    assert len(on_open) == 1, f"OPEN drives {len(on_open)} cells; one clock buffer expected"
    root = on_open[0]
    assert "clkbuf" in root[-1], f"OPEN drives {root[-1]}, not a clock buffer"
    tree = pins(root)["X"]
    latches = [f for f in body if f[-1].startswith(LATCH)]
    assert all(pins(f)["GATE"] == tree for f in latches), "a latch is enabled from another net than the buffer's"
    users = [f[0] for f in body if tree in pins(f).values()]
    assert sorted(users) == sorted([root[0]] + [f[0] for f in latches]), "the clock net reaches other cells"


def test_outputs_from_latches(netlist, kit):
    _, body = netlist
    drivers = {}
    for f in body:
        for port, node in zip(kit[f[-1]], f[1:-1]):
            if port in ("Q", "X", "Y"):
                drivers[node] = f[-1]
    outputs = PORTS[23:-2]
    assert all(drivers.get(o, "").startswith(LATCH) for o in outputs), \
        f"outputs not driven straight by a latch: {[o for o in outputs if not drivers.get(o, '').startswith(LATCH)]}"


SCRIPT = ROOT / "rtl" / "spice_ports.py"
WIDTHS = [("OPEN", 1), ("ME", 1), ("WE", 1), ("A", 4), ("D", 16), ("A_L", 4), ("D_L", 16), ("RD", 1), ("WR", 1)]


def small_netlist(cells):
    """A Yosys-JSON module sram_ctrl with the macro's ports (bits 2, 3, ...) and the given cells."""
    ports, bit = {}, 2
    for name, width in WIDTHS:
        direction = "output" if name in ("A_L", "D_L", "RD", "WR") else "input"
        ports[name] = {"direction": direction, "bits": list(range(bit, bit + width))}
        bit += width
    return {"modules": {"sram_ctrl": {"ports": ports, "cells": cells}}}


def run_script(tmp_path, cells):
    src, out = tmp_path / "n.json", tmp_path / "n.spice"
    src.write_text(json.dumps(small_netlist(cells)))
    done = subprocess.run([sys.executable, str(SCRIPT), str(src), str(KIT), str(out), "a test netlist"],
                          capture_output=True, text=True)
    return done, out


def test_script_drops_fill_and_tap_keeps_decap(tmp_path):
    # OPEN is bit 2, A[0] bit 5, A_L[0] bit 25
    cells = {
        "latch": {"type": "sky130_fd_sc_hd__dlxtp_1", "connections": {"GATE": [2], "D": [5], "Q": [25]}},
        "fill": {"type": "sky130_fd_sc_hd__fill_1", "connections": {}},
        "tap": {"type": "sky130_fd_sc_hd__tapvpwrvgnd_1", "connections": {}},
        "decap": {"type": "sky130_fd_sc_hd__decap_4", "connections": {}},
    }
    done, out = run_script(tmp_path, cells)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "a test netlist" in text.splitlines()[1]
    assert "1 x sky130_fd_sc_hd__fill_1 left out" in text
    assert "1 x sky130_fd_sc_hd__tapvpwrvgnd_1 left out" in text
    body = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [f[-1] for f in body] == ["sky130_fd_sc_hd__decap_4", "sky130_fd_sc_hd__dlxtp_1"]
    decap = body[0]
    assert decap[1:-1] == ["VSS", "VSS", "VDD", "VDD"]      # VGND VNB VPB VPWR
    assert body[1][0] == "Xlatch_A_L0"


def test_script_stops_on_a_pin_mismatch(tmp_path):
    cells = {"latch": {"type": "sky130_fd_sc_hd__dlxtp_1", "connections": {"GATE": [2], "D": [5]}}}
    done, out = run_script(tmp_path, cells)
    assert done.returncode != 0 and "differ from kit ports" in done.stderr

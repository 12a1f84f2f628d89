"""Checks of the generated build/sram_ctrl.spice (made by `make ctrl`; these tests build nothing) and of
rtl/spice_ports.py, which writes it.

- the subcircuit sram_ctrl has the macro's ports, in order, and says that it is the routed netlist;
- it holds 22 flip-flops, clocked through one buffer level: CLK drives one clock buffer, which drives every
  flip-flop's clock (the tree that the timing block's replica stands for, T1);
- every instance is a kit cell of sky130_fd_sc_hd, with as many connections as the kit subcircuit has ports,
  its supply pins on VDD (VPWR, VPB) and VSS (VGND, VNB), and no fill or tap cell;
- spice_ports.py on a small netlist of its own: fill and tap cells are left out and counted in the header,
  a decap cell stays with its supplies, and a cell whose pins differ from the kit's stops the script.
"""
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

PORTS = (["CLK", "ME", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(16)]
         + [f"A_Q{i}" for i in range(4)] + [f"D_Q{i}" for i in range(16)] + ["RD", "WR", "VDD", "VSS"])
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


def test_22_flip_flops(netlist):
    _, body = netlist
    flops = [f for f in body if f[-1].startswith("sky130_fd_sc_hd__df")]
    assert len(flops) == 22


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

    on_clk = [f for f in body if "CLK" in pins(f).values()]
    assert len(on_clk) == 1, f"CLK drives {len(on_clk)} cells; one clock buffer expected"
    root = on_clk[0]
    assert "clkbuf" in root[-1], f"CLK drives {root[-1]}, not a clock buffer"
    tree = pins(root)["X"]
    flops = [f for f in body if f[-1].startswith("sky130_fd_sc_hd__df")]
    assert all(pins(f)["CLK"] == tree for f in flops), "a flip-flop is clocked from another net than the buffer's"
    users = [f[0] for f in body if tree in pins(f).values()]
    assert sorted(users) == sorted([root[0]] + [f[0] for f in flops]), "the clock net reaches other cells"


SCRIPT = ROOT / "rtl" / "spice_ports.py"
WIDTHS = [("CLK", 1), ("ME", 1), ("WE", 1), ("A", 4), ("D", 16), ("A_Q", 4), ("D_Q", 16), ("RD", 1), ("WR", 1)]


def small_netlist(cells):
    """A Yosys-JSON module sram_ctrl with the macro's ports (bits 2, 3, ...) and the given cells."""
    ports, bit = {}, 2
    for name, width in WIDTHS:
        direction = "output" if name in ("A_Q", "D_Q", "RD", "WR") else "input"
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
    # CLK is bit 2, A[0] bit 5, A_Q[0] bit 25
    cells = {
        "ff": {"type": "sky130_fd_sc_hd__dfxtp_1", "connections": {"CLK": [2], "D": [5], "Q": [25]}},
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
    assert [f[-1] for f in body] == ["sky130_fd_sc_hd__decap_4", "sky130_fd_sc_hd__dfxtp_1"]
    decap = body[0]
    assert decap[1:-1] == ["VSS", "VSS", "VDD", "VDD"]      # VGND VNB VPB VPWR
    assert body[1][0] == "Xreg_A_Q0"


def test_script_stops_on_a_pin_mismatch(tmp_path):
    cells = {"ff": {"type": "sky130_fd_sc_hd__dfxtp_1", "connections": {"CLK": [2], "D": [5]}}}
    done, out = run_script(tmp_path, cells)
    assert done.returncode != 0 and "differ from kit ports" in done.stderr

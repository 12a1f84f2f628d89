"""Checks of the generated build/sram_ctrl.spice (made by `make ctrl`; this test builds nothing).

- the subcircuit sram_ctrl has the macro's ports, in order;
- it holds 22 flip-flops;
- every instance is a kit cell of sky130_fd_sc_hd, with as many connections as the kit subcircuit has ports,
  its supply pins on VDD (VPWR, VPB) and VSS (VGND, VNB), and no fill, tap or decap cell.
"""
import os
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
        assert not any(k in cell for k in ("fill", "tap", "decap")), f"{f[0]}: {cell} is a fill/tap/decap cell"
        assert len(nodes) == len(kit[cell]), f"{f[0]}: {len(nodes)} connections, {cell} has {len(kit[cell])} ports"
        for port, node in zip(kit[cell], nodes):
            if port in SUPPLY:
                assert node == SUPPLY[port], f"{f[0]}: {port} on {node}, expected {SUPPLY[port]}"
            else:
                assert node not in ("VDD", "VSS"), f"{f[0]}: signal pin {port} tied to {node}"

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------------------
# spice_ports.py: the logic's kit-cell netlist as a SPICE subcircuit
# ------------------------------------------------------------------------------------------------------------
"""Write sram_ctrl's netlist of kit cells (Yosys JSON) as a SPICE subcircuit.

Usage: spice_ports.py NETLIST.json KIT_CELLS.spice OUT.spice [SOURCE]

NETLIST.json is Yosys's JSON of a netlist of sky130_fd_sc_hd cells: the routed netlist of the stock flow
(`make ctrl`: flow/run_flow.sh, then Yosys reads its 6_final.v) or Yosys's own mapping (rtl/synth.tcl).
SOURCE, a line of text, names it in the file's header.
Each instance connects in the port order of its cell's .subckt line in the kit's sky130_fd_sc_hd.spice
(the orders differ from cell to cell), with VPWR and VPB on VDD and VGND and VNB on VSS. A cell whose
signal pins are not exactly the kit subcircuit's pins less the four supplies, or a constant net, stops the
script: nothing is guessed. Fill and tap cells (physical only: their kit subcircuits hold no device) are
left out and counted in the header; decap cells hold transistors and stay, like every other cell.
"""
import json
import sys

# The macro's interface, in the subcircuit's port order.
BUSES = [("OPEN", 1), ("ME", 1), ("WE", 1), ("A", 4), ("D", 16),
         ("A_L", 4), ("D_L", 16), ("RD", 1), ("WR", 1)]
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
# Physical-only cells of sky130_fd_sc_hd: no device in their kit subcircuits.
PHYSICAL_ONLY = ("sky130_fd_sc_hd__fill_", "sky130_fd_sc_hd__tapvpwrvgnd_")


def kit_ports(path):
    """Port list of every .subckt in the kit's SPICE, continuation lines joined."""
    ports, lines = {}, open(path).read().replace("\n+", " ").splitlines()
    for line in lines:
        f = line.split()
        if f and f[0].lower() == ".subckt":
            ports[f[1]] = [p for p in f[2:] if "=" not in p]
    return ports


def main(json_path, kit_path, out_path, source="Yosys (rtl/synth.tcl) maps rtl/sram_ctrl.sv to sky130_fd_sc_hd"):
    mod = json.load(open(json_path))["modules"]["sram_ctrl"]
    kit = kit_ports(kit_path)

    # Port bits get the flat pin names (A[2] -> A2); all other nets get n<bit>.
    name, order = {}, []
    for bus, width in BUSES:
        bits = mod["ports"][bus]["bits"]
        if len(bits) != width:
            sys.exit(f"spice_ports: port {bus} has {len(bits)} bits, expected {width}")
        for i, b in enumerate(bits):
            pin = bus if width == 1 else f"{bus}{i}"
            name[b] = pin
            order.append(pin)
    if set(mod["ports"]) != {b for b, _ in BUSES}:
        sys.exit(f"spice_ports: ports {sorted(mod['ports'])} differ from the macro's")

    def net(b):
        if isinstance(b, str):
            sys.exit(f"spice_ports: constant '{b}' in the netlist; tie cells are needed first")
        return name.get(b, f"n{b}")

    lines, count, left_out = [], {}, {}
    for idx, (cname, cell) in enumerate(sorted(mod["cells"].items())):
        ctype = cell["type"]
        if ctype.startswith(PHYSICAL_ONLY):
            left_out[ctype] = left_out.get(ctype, 0) + 1
            continue
        if ctype not in kit:
            sys.exit(f"spice_ports: {ctype} is not in {kit_path}")
        conn = cell["connections"]
        signal = [p for p in kit[ctype] if p not in SUPPLY]
        if sorted(signal) != sorted(conn) or set(kit[ctype]) - set(signal) != set(SUPPLY):
            sys.exit(f"spice_ports: {ctype} pins {sorted(conn)} differ from kit ports {kit[ctype]}")
        nodes = [SUPPLY[p] if p in SUPPLY else net(conn[p][0]) for p in kit[ctype]]
        count[ctype] = count.get(ctype, 0) + 1
        short = ctype.replace("sky130_fd_sc_hd__", "")
        # Latches are named after the output they drive; the rest by their type and a number.
        inst = f"Xlatch_{net(conn['Q'][0])}" if "Q" in conn else f"X{short}_{idx}"
        lines.append(f"{inst} {' '.join(nodes)} {ctype}")

    with open(out_path, "w") as out:
        out.write("* sram_ctrl: GENERATED, do not edit.\n"
                  f"* Netlist: {source};\n* rtl/spice_ports.py wrote this subcircuit from its JSON.\n"
                  "* Instances connect in the kit subcircuits' port order (sky130_fd_sc_hd.spice);\n"
                  "* VPWR, VPB on VDD; VGND, VNB on VSS. Include the kit cells' SPICE before this file.\n")
        for ctype in sorted(count):
            out.write(f"*   {count[ctype]:3d} x {ctype}\n")
        for ctype in sorted(left_out):
            out.write(f"*   {left_out[ctype]:3d} x {ctype} left out: physical only, no device\n")
        out.write(".subckt sram_ctrl " + " ".join(order) + " VDD VSS\n")
        out.write("\n".join(lines) + "\n.ends sram_ctrl\n")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit(__doc__)
    main(*sys.argv[1:])

#!/usr/bin/env python3
"""Gate netlist to SPICE"""
import re
import sys
from pathlib import Path

PORTS = ["rst_n", "cfg_clk", "cfg_in", "cfg_out", "hit", "hit_out", "inject", "inject_n"]
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}
CONSTANTS = {"1'b0": "vss", "1'h0": "vss", "1'b1": "vddd", "1'h1": "vddd"}
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "reg"}


def fail(message):
    print(f"to_spice: {message}", file=sys.stderr)
    sys.exit(1)


def kit_pins(path):
    pins = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        fail(f"no subcircuits in {path}")
    return pins


def node(name, nets):
    """Map a Verilog net or constant to a SPICE node."""
    name = name.strip()
    if name in CONSTANTS:
        return CONSTANTS[name]
    if name.startswith("\\"):
        name = name[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$\[\].]*", name):
        fail(f"cannot map net '{name}'")
    spice = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if nets.setdefault(spice, name) != name:
        fail(f"nets '{nets[spice]}' and '{name}' map to one node {spice}")
    return spice


def statements(text):
    # drop comments and attributes, then split at semicolons
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [" ".join(part.split()) for part in text.split(";") if part.strip()]


def convert(verilog, pins):
    nets = {}
    lines = []
    module = None
    declared = []
    sources = 0

    for statement in statements(Path(verilog).read_text()):
        words = statement.split()
        keyword = words[0]

        # module header and declarations
        if keyword == "module":
            match = re.fullmatch(r"module (\S+) ?\((.*)\)", statement)
            if not match or module is not None:
                fail(f"cannot read '{statement}'")
            module = match.group(1)
            declared = [port.strip() for port in match.group(2).split(",")]
            if module != "pixel_logic" or declared != PORTS:
                fail(f"module {module} ({', '.join(declared)}) is not pixel_logic ({', '.join(PORTS)})")
            for port in declared:
                node(port, nets)
            continue
        if keyword == "endmodule" and len(words) > 1:
            statement = " ".join(words[1:])
            words = words[1:]
            keyword = words[0]
        if keyword == "endmodule":
            continue
        if keyword in ("input", "output", "inout", "wire"):
            if "[" in statement:
                fail(f"vector declaration '{statement}' is not handled")
            continue

        # Alias an assigned net with a 0 V source, because SPICE has no other
        # way to join two ports.
        if keyword == "assign":
            match = re.fullmatch(r"assign (\S+) = (\S+)", statement)
            if not match:
                fail(f"cannot read '{statement}'")
            sources += 1
            lines.append(f"Vassign{sources} {node(match.group(1), nets)} {node(match.group(2), nets)} 0")
            continue

        # cell instance
        match = re.fullmatch(r"(\S+) (\\\S+|\S+) ?\((.*)\)", statement)
        if not match or keyword in KEYWORDS:
            fail(f"cannot read '{statement}'")
        cell, name, body = match.groups()
        if cell not in pins:
            fail(f"cell {cell} is not in the kit's SPICE netlist")
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", body):
            connections[pin] = net.strip()
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
        terminals = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                terminals.append(SUPPLIES[pin])
            elif connections.get(pin):
                terminals.append(node(connections.pop(pin), nets))
            else:
                fail(f"pin {pin} of {name} ({cell}) is not connected")
        if connections:
            fail(f"{name} ({cell}) has no pins {', '.join(connections)}")
        lines.append(f"{instance} {' '.join(terminals)} {cell}")

    if module is None:
        fail(f"no module in {verilog}")
    return lines


def main():
    if len(sys.argv) != 4:
        fail("usage: to_spice.py NETLIST.v KIT_CELLS.spice OUT.spice")
    verilog, kit, out = sys.argv[1:]
    lines = convert(verilog, kit_pins(kit))
    header = [
        f"* pixel_logic from {Path(verilog).name}",
        ".subckt pixel_logic " + " ".join(PORTS + ["vddd", "vss"]),
    ]
    Path(out).write_text("\n".join(header + lines + [".ends pixel_logic", ""]))
    print(f"to_spice: {len(lines)} instances into {out}")


if __name__ == "__main__":
    main()

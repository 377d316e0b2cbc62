# Channel wiring from the extraction

import re
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*$", re.IGNORECASE)

# floating nodes of the comparator, as the channel and the block name them
FLOATING = {"xcomparator_a": "a", "xcomparator_b": "b"}

# deck nodes that hold still during a crossing
STATIC = {"0", "vdda", "vddd", "vbp", "vbn", "vkt", "vbl", "vth"}

# nets of each block's ports in the channel, in port order
CHANNEL_NETS = {
    "bias": "vbp vbn vkt vbl vdda vss",
    "csa": "in out vbp vdda vss",
    "feedback": "in out in vbl vkt vdda vss",
    "follower": "out sf vbn vdda vss",
    "comparator": "sf vth az1 az1_n az2 az2_n step step_n decision vbp vbn vdda vddd vss",
    "phase_gen": "clk clk_ff az1 az1_n az2 az2_n step step_n vddd vss",
    "sg13g2_dfrbpq_1": "hit clk_ff decision rst_n vddd vss",
}


class ExtractionError(ValueError):
    pass


def parse_value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def subcircuit_capacitors(path, name):
    """Capacitors of one subcircuit as {(net, net): farads}, nets in sorted order."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such netlist")
    inside = False
    found = False
    capacitors = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = found = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c") or len(fields) < 4:
            continue
        try:
            value = parse_value(fields[3])
        except ValueError:
            raise ExtractionError(f"{path}, line {number}: unreadable capacitor '{line.strip()}'") from None
        pair = tuple(sorted(node.lower() for node in fields[1:3]))
        capacitors[pair] = capacitors.get(pair, 0.0) + value
    if not found:
        raise ExtractionError(f"{path}: no subcircuit {name}")
    return capacitors


def instantiates(path, name, cell):
    """Whether subcircuit name holds an instance of cell, as a schematic does."""
    inside = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            inside = fields[1] == name
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and cell in [field for field in fields[1:] if "=" not in field][-1:]:
            return True
    return False


def has_subcircuit(path, name):
    return any([field.lower() for field in line.split()[:2]] == [".subckt", name.lower()]
               for line in Path(path).read_text().splitlines())


def subcircuit_ports(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field.lower() for field in fields[2:] if "=" not in field]
    raise ExtractionError(f"{path}: no subcircuit {name}")


def check_floating(channel, block):
    """Fail unless both netlists name the comparator's floating nodes as expected."""
    for channel_node, block_node in FLOATING.items():
        for capacitors, node, where in ((channel, channel_node, "channel"), (block, block_node, "comparator")):
            if not any(node in pair for pair in capacitors):
                raise ExtractionError(f"the {where} netlist has no capacitor on its floating node {node}")


def deck_node(net, nets, instances):
    """Where a net of the flat channel sits in a deck, with ground for the rest."""
    if net == "vss":
        return "0"
    if net in nets:
        return net
    for instance in instances:
        if net.startswith(instance + "_"):
            return f"{instance}.{net[len(instance) + 1:]}"
    return "0"


def channel_wiring(channel, blocks, nets, instances):
    """Capacitors that the channel's wiring adds to the blocks' own, as
    (node, node, farads) between the deck's nodes. blocks maps an instance of
    the deck to its block's (name, ports, capacitors), nets lists the deck's
    top-level nets and instances every instance whose inner nodes the deck has.
    A node that the deck lacks is taken as ground, and capacitors between nodes
    that hold still are left out."""
    extra = {}

    def add(first, second, farads):
        if first != second and not (first in STATIC and second in STATIC):
            pair = tuple(sorted((first, second)))
            extra[pair] = extra.get(pair, 0.0) + farads

    for (first, second), farads in channel.items():
        add(deck_node(first, nets, instances), deck_node(second, nets, instances), farads)

    for instance, (name, ports, capacitors) in blocks.items():
        connections = CHANNEL_NETS[name].split()
        if len(connections) != len(ports):
            raise ExtractionError(f"block {name} has {len(ports)} ports where the channel connects {len(connections)}")
        outside = {port: deck_node(net, nets, instances) for port, net in zip(ports, connections)}
        for (first, second), farads in capacitors.items():
            add(outside.get(first, f"{instance}.{first}"), outside.get(second, f"{instance}.{second}"), -farads)

    # below a zeptofarad the sums only differ by rounding
    return [(first, second, farads) for (first, second), farads in sorted(extra.items()) if abs(farads) > 1e-21]


def wiring_lines(wiring):
    """Capacitor lines for a deck."""
    lines = [f"Cwiring{index} {first} {second} {farads:.6g}"
             for index, (first, second, farads) in enumerate(wiring, start=1)]
    return "\n".join(lines) if lines else "* none"


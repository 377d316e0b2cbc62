# Comparator phase generator

from kit import label, place, rect, via, wire

# Cells from left to right. The step pair sits under the comparator's
# threshold switches and the flip-flop clock at the right end beside the
# flip-flop. This order keeps the wiring inside the row short, which sets the
# generator's share of the channel power.
ROW = [
    ("step", "sg13g2_nor2_1"),
    ("step_n", "sg13g2_nand2_1"),
    ("az2_n", "sg13g2_inv_1"),
    ("az1", "sg13g2_inv_1"),
    ("az2", "sg13g2_nand2_1"),
    ("slow2", "sg13g2_nand4_1"),
    ("slow1", "sg13g2_nor4_1"),
    ("clk_b", "sg13g2_inv_1"),
    ("clk_ff", "sg13g2_inv_1"),
]

# pins of each cell and their nets
PINS = {
    "step": {"A": "az2", "B": "step_n", "Y": "step"},
    "step_n": {"B": "az2_n", "Y": "step_n"},
    "az2_n": {"A": "az2", "Y": "az2_n"},
    "az1": {"A": "az1_n", "Y": "az1"},
    "az2": {"B": "az1_n", "Y": "az2"},
    "slow2": {"D": "slow1", "Y": "az1_n"},
    "slow1": {"A": "clk_b", "Y": "slow1"},
    "clk_b": {"A": "clk", "Y": "clk_b"},
    "clk_ff": {"A": "clk_b", "Y": "clk_ff"},
}

# where a via sits on a tall output pin, in the cell's own um
OUTPUT_Y = {"clk_b": 1.0, "slow1": 2.7, "az2": 2.6, "az2_n": 2.6}
PIN_Y = 2.9

OUTPUTS = ["step", "step_n", "az1", "az1_n", "az2", "az2_n", "clk_ff"]
TRACKS = {"az2": -0.75, "clk_b": -0.75, "az2_n": -1.25, "slow1": -1.25, "az1_n": -1.75}
# step_n runs inside the row between the input and output pin vias
ROW_TRACK = 2.3
RAIL_VDD = 3.78
TOP = 4.5
BOTTOM = -2.1
LEFT = -0.6


def snap(value):
    return round(value / 0.005) * 0.005


def pins_of(drawing, cell):
    """Pin boxes of a kit cell by name, from its Metal1 pin shapes and labels."""
    shapes = list(cell.shapes(drawing.layer("Metal1.pin")).each())
    boxes = {}
    for text in cell.shapes(drawing.layer("Metal1.text")).each():
        if not text.is_text():
            continue
        point = text.text.trans.disp
        for shape in shapes:
            if shape.polygon.inside(point):
                boxes[text.text.string] = shape.polygon.bbox()
    return boxes


def pin_via(drawing, cell, x, y):
    """Via1 onto a kit cell pin, which itself encloses the cut."""
    rect(drawing, cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(drawing, cell, "Metal2", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def track_via(drawing, cell, x, y):
    rect(drawing, cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(drawing, cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    rect(drawing, cell, "Metal2", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def draw(drawing):
    cell = drawing.new_cell("phase_gen")

    # abut the cells on shared rails
    x = 0.0
    origins = {}
    for name, kind in ROW:
        kit_cell = drawing.standard_cell(kind)
        place(cell, kit_cell, x, 0)
        origins[name] = (x, kit_cell)
        x += kit_cell.bbox().width() / 1000 - 0.48

    # lift the outputs to the top edge, drop inputs and fanout to the tracks
    ends = {}
    vias = {}
    for name, _ in ROW:
        left, kit_cell = origins[name]
        boxes = pins_of(drawing, kit_cell)
        for pin, net in PINS[name].items():
            box = boxes[pin]
            px = snap(left + (box.left + box.right) / 2000)
            if pin == "Y":
                py = OUTPUT_Y.get(name, PIN_Y)
            else:
                py = snap((box.bottom + box.top) / 2000)
            pin_via(drawing, cell, px, py)
            top = TOP if net in OUTPUTS and pin == "Y" else py
            bottom = TRACKS[net] if net in TRACKS else py
            if net == "clk":
                bottom = BOTTOM + 0.1
            wire(drawing, cell, "Metal2", [(px, bottom), (px, top)])
            vias.setdefault(net, []).append((px, py, pin))
            if net in TRACKS:
                track_via(drawing, cell, px, TRACKS[net])
                ends.setdefault(net, []).append(px)
            if net in OUTPUTS and pin == "Y":
                label(drawing, cell, "Metal2", net, px, TOP - 0.15, size=0.2)
            if net == "clk":
                label(drawing, cell, "Metal2", net, px, BOTTOM + 0.15, size=0.2)

    # run the tracks under the vss rail
    for net, xs in ends.items():
        wire(drawing, cell, "Metal1", [(min(xs), TRACKS[net]), (max(xs), TRACKS[net])], width=0.2)

    # run step_n from its output across to the nor2 inside the row
    (out_x, out_y, _), (in_x, in_y, _) = sorted(vias["step_n"], key=lambda v: v[2] != "Y")
    wire(drawing, cell, "Metal2", [(out_x, out_y), (out_x, ROW_TRACK), (in_x, ROW_TRACK), (in_x, in_y)])

    # tie the nand2 inputs high on Metal1 to a VDD strap
    for name in ("step_n", "az2"):
        left, _ = origins[name]
        rect(drawing, cell, "Metal1", left + 1.34, 1.9, left + 1.6, 2.08)

    # Join the nand4's tied inputs with a Metal1 bar, filling the notches it
    # leaves, and lift it to VDD on Metal2, because the output runs between
    # those pins and the VDD straps.
    left, _ = origins["slow2"]
    rect(drawing, cell, "Metal1", left + 0.84, 1.59, left + 2.24, 1.85)
    rect(drawing, cell, "Metal1", left + 1.84, 1.43, left + 1.965, 1.59)
    pin_via(drawing, cell, left + 1.3, 1.72)
    wire(drawing, cell, "Metal2", [(left + 1.3, 1.72), (left + 1.3, RAIL_VDD)])
    pin_via(drawing, cell, left + 1.3, RAIL_VDD)

    # tie the nor4 inputs low the same way, down to VSS
    left, _ = origins["slow1"]
    rect(drawing, cell, "Metal1", left + 0.835, 1.455, left + 2.32, 1.735)
    rect(drawing, cell, "Metal1", left + 1.3, 1.735, left + 1.41, 1.905)
    pin_via(drawing, cell, left + 1.5, 1.595)
    wire(drawing, cell, "Metal2", [(left + 1.5, 1.595), (left + 1.5, 0.0)])
    pin_via(drawing, cell, left + 1.5, 0.0)

    # run the rails on to the left edge for the supply ports
    rect(drawing, cell, "Metal1", LEFT, -0.22, 0.0, 0.22)
    rect(drawing, cell, "Metal1", LEFT, RAIL_VDD - 0.22, 0.0, RAIL_VDD + 0.22)
    for net, y in (("vss", 0.0), ("vddd", RAIL_VDD)):
        via(drawing, cell, "Metal2", LEFT + 0.2, y)
        label(drawing, cell, "Metal2", net, LEFT + 0.2, y)
    return cell

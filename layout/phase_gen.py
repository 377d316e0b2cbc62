# Comparator phase generator

from kit import label, place, rect, via, wire

# Cells from left to right: the six stacked gates in their chain order, then
# the gates that take az1_n, so that every net inside the row runs to a
# neighbour. Only clk spans the row, from the first gate to the strobe.
ROW = [
    ("slow1", "sg13g2_nand4_1"),
    ("slow2", "sg13g2_nor4_1"),
    ("slow3", "sg13g2_nand4_1"),
    ("slow4", "sg13g2_nor4_1"),
    ("slow5", "sg13g2_nand4_1"),
    ("slow6", "sg13g2_nor4_1"),
    ("az1_n", "sg13g2_inv_1"),
    ("clk_ff", "sg13g2_inv_1"),
    ("az2", "sg13g2_nand2_1"),
    ("az2_n", "sg13g2_inv_1"),
    ("strobe", "sg13g2_nand2_1"),
]

# pins of each cell and their nets
PINS = {
    "slow1": {"D": "clk", "Y": "slow1_n"},
    "slow2": {"A": "slow1_n", "Y": "slow2"},
    "slow3": {"D": "slow2", "Y": "slow3_n"},
    "slow4": {"A": "slow3_n", "Y": "slow4"},
    "slow5": {"D": "slow4", "Y": "slow5_n"},
    "slow6": {"A": "slow5_n", "Y": "az1"},
    "az1_n": {"A": "az1", "Y": "az1_n"},
    "clk_ff": {"A": "az1_n", "Y": "clk_ff"},
    "az2": {"B": "az1_n", "Y": "az2"},
    "az2_n": {"A": "az2", "Y": "az2_n"},
    "strobe": {"A": "clk", "B": "az2_n", "Y": "strobe_n"},
}

# where a via sits on a tall output pin, in the cell's own um
OUTPUT_Y = {"sg13g2_nor4_1": 2.7, "sg13g2_nand2_1": 2.6, "sg13g2_inv_1": 2.6}
PIN_Y = 2.9

OUTPUTS = ["az1", "az1_n", "az2", "az2_n", "strobe_n", "clk_ff"]
TRACKS = {
    "slow1_n": -0.75, "slow3_n": -0.75, "slow5_n": -0.75, "az1_n": -0.75, "az2_n": -0.75,
    "slow2": -1.25, "slow4": -1.25, "az1": -1.25, "az2": -1.25,
    "clk": -1.75,
}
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
    for name, kind in ROW:
        left, kit_cell = origins[name]
        boxes = pins_of(drawing, kit_cell)
        for pin, net in PINS[name].items():
            box = boxes[pin]
            px = snap(left + (box.left + box.right) / 2000)
            if pin == "Y":
                py = OUTPUT_Y.get(kind, PIN_Y)
            else:
                py = snap((box.bottom + box.top) / 2000)
            pin_via(drawing, cell, px, py)
            top = TOP if net in OUTPUTS and pin == "Y" else py
            bottom = BOTTOM + 0.1 if (net == "clk" and name == "slow1") else TRACKS.get(net, py)
            wire(drawing, cell, "Metal2", [(px, bottom), (px, top)])
            if net in TRACKS:
                track_via(drawing, cell, px, TRACKS[net])
                ends.setdefault(net, []).append(px)
            if net in OUTPUTS and pin == "Y":
                label(drawing, cell, "Metal2", net, px, TOP - 0.15, size=0.2)
            if net == "clk" and name == "slow1":
                label(drawing, cell, "Metal2", net, px, BOTTOM + 0.15, size=0.2)

    # run the tracks under the vss rail, each net on its own stretch
    for net, xs in ends.items():
        if len(xs) > 1:
            wire(drawing, cell, "Metal1", [(min(xs), TRACKS[net]), (max(xs), TRACKS[net])], width=0.2)

    # tie the az2 nand2's A input high on Metal1 to a VDD strap
    left, _ = origins["az2"]
    rect(drawing, cell, "Metal1", left + 1.34, 1.9, left + 1.6, 2.08)

    # Join each nand4's tied inputs with a Metal1 bar, filling the notches it
    # leaves, and lift it to VDD on Metal2, because the output runs between
    # those pins and the VDD straps.
    for name in ("slow1", "slow3", "slow5"):
        left, _ = origins[name]
        rect(drawing, cell, "Metal1", left + 0.84, 1.59, left + 2.24, 1.85)
        rect(drawing, cell, "Metal1", left + 1.84, 1.43, left + 1.965, 1.59)
        pin_via(drawing, cell, left + 1.3, 1.72)
        wire(drawing, cell, "Metal2", [(left + 1.3, 1.72), (left + 1.3, RAIL_VDD)])
        pin_via(drawing, cell, left + 1.3, RAIL_VDD)

    # tie each nor4's inputs low the same way, down to VSS
    for name in ("slow2", "slow4", "slow6"):
        left, _ = origins[name]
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

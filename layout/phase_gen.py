# Comparator phase generator

from kit import label, place, rect, shapes_of, via, wire

# Cells from left to right: the nand2 that takes the delayed clock, then the
# gates that take az1_n, so that every net inside the row runs to a
# neighbour. Only clk spans the row, from the first gate to the strobe.
ROW = [
    ("az1_n", "sg13g2_nand2_1"),
    ("az1", "sg13g2_inv_1"),
    ("clk_ff", "sg13g2_inv_1"),
    ("az2", "sg13g2_nand2_1"),
    ("az2_n", "sg13g2_inv_1"),
    ("strobe", "sg13g2_nand2_1"),
]

# pins of each cell and their nets
PINS = {
    "az1_n": {"A": "clk", "B": "clk_late", "Y": "az1_n"},
    "az1": {"A": "az1_n", "Y": "az1"},
    "clk_ff": {"A": "az1_n", "Y": "clk_ff"},
    "az2": {"B": "az1_n", "Y": "az2"},
    "az2_n": {"A": "az2", "Y": "az2_n"},
    "strobe": {"A": "clk", "B": "az2_n", "Y": "strobe_n"},
}

# where a via sits on a tall output pin, in the cell's own um
OUTPUT_Y = {"sg13g2_nor4_1": 2.7, "sg13g2_nand2_1": 2.6, "sg13g2_inv_1": 2.6}
PIN_Y = 2.9

OUTPUTS = ["az1", "az1_n", "az2", "az2_n", "strobe_n", "clk_ff"]
TRACKS = {"az1_n": -0.75, "az2_n": -0.75, "az2": -1.25, "clk": -1.75}

# delay resistor under the tracks, turned so that both ends face left
RESISTOR_X = 0.3
RESISTOR_Y = -2.6
LATE_Y = -2.2
CLK_X = -0.4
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
    ends = {"clk": [CLK_X]}
    late_pin = None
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
            if net == "clk_late":
                late_pin = (px, py)
                continue
            top = TOP if net in OUTPUTS and pin == "Y" else py
            bottom = TRACKS.get(net, py)
            wire(drawing, cell, "Metal2", [(px, bottom), (px, top)])
            if net in TRACKS:
                track_via(drawing, cell, px, TRACKS[net])
                ends.setdefault(net, []).append(px)
            if net in OUTPUTS and pin == "Y":
                label(drawing, cell, "Metal2", net, px, TOP - 0.15, size=0.2)

    # place the delay resistor, its ends at the left
    resistor = place(cell, drawing.pcell("rhigh", w="0.5u", l="8u", b=5), RESISTOR_X, RESISTOR_Y, rotation=3)
    contacts = sorted((shape.bbox() for shape in shapes_of(drawing, resistor, "Metal1")), key=lambda box: -box.top)
    late_end, clk_end = [(box.center().x / 1000, box.center().y / 1000) for box in contacts]

    # join the upper end to the nand2's B input under the tracks
    px, py = late_pin
    wire(drawing, cell, "Metal1", [(late_end[0], late_end[1]), (late_end[0], LATE_Y), (px, LATE_Y)], width=0.2)
    track_via(drawing, cell, px, LATE_Y)
    wire(drawing, cell, "Metal2", [(px, LATE_Y), (px, py)])

    # take the lower end left and up to the clock track
    rect(drawing, cell, "Metal1", CLK_X - 0.155, clk_end[1] - 0.155, clk_end[0], clk_end[1] + 0.155)
    track_via(drawing, cell, CLK_X, clk_end[1])
    wire(drawing, cell, "Metal2", [(CLK_X, clk_end[1]), (CLK_X, TRACKS["clk"])])
    track_via(drawing, cell, CLK_X, TRACKS["clk"])
    label(drawing, cell, "Metal2", "clk", CLK_X, clk_end[1], size=0.2)

    # run the tracks under the vss rail, each net on its own stretch
    for net, xs in ends.items():
        if len(xs) > 1:
            wire(drawing, cell, "Metal1", [(min(xs), TRACKS[net]), (max(xs), TRACKS[net])], width=0.2)

    # tie the az2 nand2's A input high on Metal1 to a VDD strap
    left, _ = origins["az2"]
    rect(drawing, cell, "Metal1", left + 1.34, 1.9, left + 1.6, 2.08)

    # run the rails on to the left edge for the supply ports
    rect(drawing, cell, "Metal1", LEFT, -0.22, 0.0, 0.22)
    rect(drawing, cell, "Metal1", LEFT, RAIL_VDD - 0.22, 0.0, RAIL_VDD + 0.22)
    for net, y in (("vss", 0.0), ("vddd", RAIL_VDD)):
        via(drawing, cell, "Metal2", LEFT + 0.2, y)
        label(drawing, cell, "Metal2", net, LEFT + 0.2, y)
    return cell

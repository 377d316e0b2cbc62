# Pixel readout channel

import importlib

import pya

from kit import label, place, rect, um, via, via_stack, wire

TRACK_WIDTH = 0.3

# block origins; a mirrored block has its local x running to the left
PLACEMENT = {
    "feedback": (26.6, 0.0, True),
    "csa": (29.4, 0.0, False),
    "follower": (53.0, 6.0, False),
    "comparator": (62.0, -14.0, True),
    "bias": (44.6, 19.5, True),
    "phase_gen": (52.66, -26.0, True),
}


def block_ports(drawing, cell):
    """Port labels of a drawn block, in its own um."""
    ports = {}
    for layer in ("Metal1.text", "Metal2.text"):
        for shape in cell.shapes(drawing.layer(layer)).each():
            if shape.is_text():
                ports[shape.text.string] = (shape.text.trans.disp.x / 1000, shape.text.trans.disp.y / 1000)
    return ports


def route(drawing, cell, points, drop=(True, True)):
    """A wire through the points, Metal3 where it runs across and Metal4 where it runs along y.

    Both ends and every corner get the vias between the two layers. An end
    drops to the Metal2 port beneath it unless drop says otherwise.
    """
    for start, end in zip(points, points[1:]):
        layer = "Metal3" if abs(end[1] - start[1]) < 1e-6 else "Metal4"
        wire(drawing, cell, layer, [start, end], width=TRACK_WIDTH)
    for x, y in points[1:-1]:
        via(drawing, cell, "Metal4", x, y)
    for (x, y), down in zip((points[0], points[-1]), drop):
        if down:
            via(drawing, cell, "Metal3", x, y)
        via(drawing, cell, "Metal4", x, y)


def pin_via(drawing, cell, x, y):
    """Via onto a standard-cell Metal1 pin, with no Metal1 of its own."""
    rect(drawing, cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(drawing, cell, "Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def draw(drawing):
    cell = drawing.new_cell("pixel_channel")

    # place the blocks
    ports = {}
    for name, (x, y, mirrored) in PLACEMENT.items():
        block = importlib.import_module(name).draw(drawing)
        place(cell, block, x, y, rotation=2 if mirrored else 0, mirror=mirrored)
        for port, (px, py) in block_ports(drawing, block).items():
            ports[name, port] = (x - px if mirrored else x + px, y + py)

    def at(name, port):
        return ports[name, port]

    # in: feedback input and mirror output to the CSA gate, on Metal2 in the gap
    gap_x = 27.6
    for port in ("in", "comp"):
        x, y = at("feedback", port)
        wire(drawing, cell, "Metal2", [(x, y), (gap_x, y)], width=TRACK_WIDTH)
    x, y = at("csa", "in")
    wire(drawing, cell, "Metal2", [(gap_x, at("feedback", "in")[1]), (gap_x, y), (x, y)], width=TRACK_WIDTH)
    label(drawing, cell, "Metal2", "in", gap_x, 5.0)

    # Cinj over the CSA input corner, bottom plate on in, top plate on cal
    place(cell, drawing.pcell("cmim", w="2.66u", l="2.66u"), 29.6, 4.0)
    via_stack(drawing, cell, "Metal2", "Metal5", gap_x, 6.3)
    rect(drawing, cell, "Metal5", gap_x - 0.2, 6.0, 29.4, 6.6)
    rect(drawing, cell, "TopMetal1", 29.92, 0.2, 31.94, 4.4)
    via_stack(drawing, cell, "Metal5", "TopMetal1", 30.93, 1.0)
    via_stack(drawing, cell, "Metal3", "Metal5", 30.93, 1.0)
    route(drawing, cell, [(30.93, 1.0), (30.93, -2.5), (-3.0, -2.5)], drop=(False, True))
    label(drawing, cell, "Metal3", "cal", -3.0, -2.5)

    # out: CSA to follower on Metal2, and back over the CSA to Cf
    x, y = at("csa", "out")
    wire(drawing, cell, "Metal2", [(x, y), (at("follower", "in")[0], y)], width=TRACK_WIDTH)
    route(drawing, cell, [at("csa", "out"), (x, 16.45), (27.9, 16.45), (27.9, at("feedback", "out")[1]), at("feedback", "out")])

    # sf: follower to comparator, outside both blocks
    route(drawing, cell, [at("follower", "out"), (63.0, at("follower", "out")[1]), (63.0, at("comparator", "in")[1]), at("comparator", "in")])

    # threshold input
    x, y = at("comparator", "vth")
    route(drawing, cell, [(x, y), (64.0, y)])
    label(drawing, cell, "Metal3", "vth", 64.0, y)

    # bias lines
    route(drawing, cell, [at("bias", "vbp"), (47.0, at("bias", "vbp")[1]), (47.0, -3.9), (at("comparator", "vbp")[0], -3.9), at("comparator", "vbp")])
    route(drawing, cell, [(47.0, 14.9), (at("csa", "vbp")[0], 14.9), at("csa", "vbp")])
    route(drawing, cell, [at("bias", "vbn"), (47.8, at("bias", "vbn")[1]), (47.8, -3.2), (at("comparator", "vbn")[0], -3.2), at("comparator", "vbn")])
    route(drawing, cell, [(47.8, -3.2), (at("follower", "vbn")[0], -3.2), at("follower", "vbn")])
    route(drawing, cell, [at("bias", "vbl"), (1.0, at("bias", "vbl")[1]), (1.0, 13.0), (at("feedback", "vbl")[0], 13.0), at("feedback", "vbl")])
    route(drawing, cell, [at("bias", "vkt"), (0.4, at("bias", "vkt")[1]), (0.4, 12.3), (at("feedback", "vkt")[0], 12.3), at("feedback", "vkt")])

    # vdda trunks left and right, joined over the bias
    left, right, top = -0.6, 64.6, 64.4
    route(drawing, cell, [(left, -5.8), (left, top), (right, top), (right, 9.2)])
    route(drawing, cell, [at("bias", "vdda"), (at("bias", "vdda")[0], top)])
    route(drawing, cell, [at("feedback", "vdda"), (left, at("feedback", "vdda")[1])])
    route(drawing, cell, [at("csa", "vdda"), (at("csa", "vdda")[0], 14.2), (right, 14.2)])
    route(drawing, cell, [at("follower", "vdda"), (right, at("follower", "vdda")[1])])
    route(drawing, cell, [at("comparator", "vdda"), (left, at("comparator", "vdda")[1])])
    label(drawing, cell, "Metal3", "vdda", 10.0, top)

    # vss line under the amplifier row, with a trunk on the left
    vss_y, vss_x = -4.6, -2.2
    route(drawing, cell, [(vss_x, at("comparator", "vss")[1]), (vss_x, vss_y), (at("follower", "vss")[0], vss_y), at("follower", "vss")])
    for name in ("csa", "feedback", "bias"):
        x, y = at(name, "vss")
        route(drawing, cell, [(x, y), (x, vss_y)])
    route(drawing, cell, [at("comparator", "vss"), (vss_x, at("comparator", "vss")[1])])
    label(drawing, cell, "Metal3", "vss", 10.0, vss_y)

    # decision flip-flop at the left end of the phase generator's row
    latch_x, latch_y = 22.42, -26.0
    place(cell, drawing.standard_cell("sg13g2_dfrbpq_1"), latch_x, latch_y)
    pins = {"D": (0.43, 1.48), "CLK": (6.72, 1.68), "RESET_B": (2.45, 1.74), "Q": (12.5, 2.625)}
    latch = {name: (latch_x + x, latch_y + y) for name, (x, y) in pins.items()}
    for x, y in latch.values():
        pin_via(drawing, cell, x, y)

    # phase lines, each on its own track between the row and the comparator
    tracks = {"step": -16.6, "step_n": -17.3, "az1": -18.0, "az1_n": -18.7, "az2": -19.4, "az2_n": -20.1}
    for net, track in tracks.items():
        start, end = at("phase_gen", net), at("comparator", net)
        route(drawing, cell, [start, (start[0], track), (end[0], track), end])
    start = at("phase_gen", "clk_ff")
    route(drawing, cell, [start, (start[0], -20.8), (latch["CLK"][0], -20.8), latch["CLK"]], drop=(True, True))

    # decision down to D on Metal2
    x, y = at("comparator", "out")
    d_x, d_y = latch["D"]
    wire(drawing, cell, "Metal2", [(x, y), (x, d_y + 1.0), (d_x, d_y + 1.0), (d_x, d_y)], width=TRACK_WIDTH)

    # clock, reset and hit ports
    x, y = at("phase_gen", "clk")
    rect(drawing, cell, "Metal2.pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    cell.shapes(drawing.layer("Metal2.text")).insert(pya.Text("clk", pya.Trans(um(x), um(y))))
    x, y = latch["RESET_B"]
    route(drawing, cell, [(x, y), (-3.0, y)])
    label(drawing, cell, "Metal3", "rst_n", -3.0, y)
    x, y = latch["Q"]
    route(drawing, cell, [(x, y), (x, -28.5)])
    label(drawing, cell, "Metal3", "hit", x, -28.5)

    # logic supply and ground of the row, on its rails under the flip-flop
    rail_x = latch_x + 4.5
    vddd_y, vss_row_y = latch_y + 3.78, latch_y
    pin_via(drawing, cell, rail_x, vddd_y)
    pin_via(drawing, cell, rail_x, vss_row_y)
    x, y = at("comparator", "vddd")
    route(drawing, cell, [(x, y), (20.5, y), (20.5, vddd_y), (rail_x, vddd_y)])
    label(drawing, cell, "Metal3", "vddd", 21.0, y)
    route(drawing, cell, [(rail_x, vss_row_y), (-2.2, vss_row_y), (-2.2, at("comparator", "vss")[1])])
    return cell

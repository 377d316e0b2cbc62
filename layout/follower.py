# Source follower

from kit import gate_contact, label, place, rect, shapes_of, via, via_stack, wire


def draw(drawing):
    cell = drawing.new_cell("follower")

    # follower over sink, sources and drains in one column
    follow = place(cell, drawing.pcell("nmos", w="4u", l="1u", ng=2), 0, 0)
    sink = place(cell, drawing.pcell("nmos", w="3u", l="2u", ng=1), 0, -6)

    # out joins both follower sources under the device and the sink drain
    wire(drawing, cell, "Metal1", [(0.15, 1.0), (0.15, -1.0), (2.91, -1.0), (2.91, 1.0)])
    wire(drawing, cell, "Metal1", [(2.53, -6), (2.53, -1.0)])

    # rails
    rect(drawing, cell, "Metal1", -2.2, 3.0, 9.0, 3.4)
    rect(drawing, cell, "Metal1", -2.2, -7.6, 9.0, -7.2)
    wire(drawing, cell, "Metal1", [(1.53, 1.0), (1.53, 3.2)])
    wire(drawing, cell, "Metal1", [(0.15, -5.0), (0.15, -7.4)])

    # gates, the two follower fingers strapped in poly above the device
    fingers = shapes_of(drawing, follow, "GatPoly")
    rect(drawing, cell, "GatPoly", fingers[0].bbox().left / 1000, 2.13, fingers[-1].bbox().right / 1000, 2.43)
    in_x, in_y = gate_contact(drawing, cell, fingers[0], "top")
    via(drawing, cell, "Metal2", in_x, in_y)
    wire(drawing, cell, "Metal2", [(in_x, in_y), (in_x, 4.2)])
    bias_x, bias_y = gate_contact(drawing, cell, shapes_of(drawing, sink, "GatPoly")[0], "bottom")
    via(drawing, cell, "Metal2", bias_x, bias_y)
    wire(drawing, cell, "Metal2", [(bias_x, bias_y), (bias_x, -8.4)])

    # substrate tie beside the sink
    place(cell, drawing.pcell("ptap1", w="1u", l="1u"), -2.0, -6.6)
    wire(drawing, cell, "Metal1", [(-1.5, -6.1), (-1.5, -7.4)], width=0.3)

    # output filter, top plate on out, bottom plate on vss
    place(cell, drawing.pcell("cmim", w="4.7u", l="4.7u"), 4.2, -5.2)
    via_stack(drawing, cell, "Metal1", "Metal5", 3.8, -6.6)
    rect(drawing, cell, "Metal5", 3.6, -6.8, 4.0, -4.6)
    wire(drawing, cell, "Metal1", [(3.8, -6.6), (3.8, -7.4)], width=0.3)
    via_stack(drawing, cell, "Metal5", "TopMetal1", 6.4, 1.4)
    rect(drawing, cell, "TopMetal1", 5.5, -1.6, 7.3, 1.4)
    via_stack(drawing, cell, "Metal1", "Metal5", 6.4, 1.4)
    wire(drawing, cell, "Metal1", [(2.91, 1.4), (6.4, 1.4)])

    # ports
    label(drawing, cell, "Metal2", "in", in_x, 4.0)
    label(drawing, cell, "Metal2", "vbn", bias_x, -8.2)
    via(drawing, cell, "Metal2", 2.53, -2.0)
    wire(drawing, cell, "Metal2", [(2.53, -2.0), (3.3, -2.0)])
    label(drawing, cell, "Metal2", "out", 3.2, -2.0)
    via(drawing, cell, "Metal2", -1.8, 3.2)
    label(drawing, cell, "Metal2", "vdda", -1.8, 3.2)
    via(drawing, cell, "Metal2", -1.8, -7.4)
    label(drawing, cell, "Metal2", "vss", -1.8, -7.4)
    return cell

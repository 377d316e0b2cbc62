# Krummenacher feedback

from kit import gate_contact, label, place, rect, shapes_of, via, via_stack, wire

TAIL_UNITS = 10

# one unit pitch lets neighbouring tail units share a source/drain strip
TAIL_PITCH = 1.38


def middle(shape):
    b = shape.bbox()
    return (b.left + b.right) / 2000, (b.bottom + b.top) / 2000


def draw(drawing):
    cell = drawing.new_cell("feedback")

    # slow mirror rows between two dummies, drains on the left
    mirror_x = 1.2
    rows = {}
    for name, y in (("dummy_low", 2.0), ("mirror", 3.2), ("diode", 4.4), ("dummy_high", 5.6)):
        rows[name] = place(cell, drawing.pcell("nmos", w="0.3u", l="20u", ng=1), mirror_x, y)
    left_x = mirror_x + 0.15
    right_x = mirror_x + 20.53

    # vss rail with substrate ties
    rect(drawing, cell, "Metal1", 0, 0, 22.2, 1.0)
    for x in (2.0, 8.0, 14.0, 20.0):
        place(cell, drawing.pcell("ptap1", w="1u", l="1u"), x, 0)

    # sources and dummies to vss
    wire(drawing, cell, "Metal1", [(right_x, 0.5), (right_x, 6.22)])
    wire(drawing, cell, "Metal1", [(left_x, 2.15), (left_x, 0.5)])
    low_x, low_y = gate_contact(drawing, cell, shapes_of(drawing, rows["dummy_low"], "GatPoly")[0], "bottom")
    wire(drawing, cell, "Metal1", [(low_x, low_y), (low_x, 0.5)])
    gate_contact(drawing, cell, shapes_of(drawing, rows["dummy_high"], "GatPoly")[0], "top")
    wire(drawing, cell, "Metal1", [(left_x, 6.22), (right_x, 6.22)], width=0.31)
    wire(drawing, cell, "Metal1", [(left_x, 5.75), (left_x, 6.22)])

    # Join the mirror and diode gates with one poly bridge, contacted between the rows.
    slow_x, slow_y = 3.95, 3.95
    rect(drawing, cell, "GatPoly", slow_x - 0.15, 3.63, slow_x + 0.15, 4.27)
    rect(drawing, cell, "Cont", slow_x - 0.08, slow_y - 0.08, slow_x + 0.08, slow_y + 0.08)
    via(drawing, cell, "Metal2", slow_x, slow_y)
    wire(drawing, cell, "Metal1", [(slow_x, slow_y), (left_x, slow_y), (left_x, 4.55)])

    # comp, mirror drain out to the left edge
    wire(drawing, cell, "Metal1", [(left_x, 3.35), (0.3, 3.35)])
    via(drawing, cell, "Metal2", 0.3, 3.35)
    wire(drawing, cell, "Metal2", [(0.3, 3.35), (0.3, 7.0)])

    # Krummenacher pair, one orientation, drains on the left
    pair_y = 8.0
    return_device = place(cell, drawing.pcell("pmos", w="0.5u", l="1u", ng=1), 1.6, pair_y)
    sense_device = place(cell, drawing.pcell("pmos", w="0.5u", l="1u", ng=1), 3.8, pair_y)
    in_strip, return_tail = shapes_of(drawing, return_device, "Metal1")
    slow_strip, sense_tail = shapes_of(drawing, sense_device, "Metal1")
    place(cell, drawing.pcell("ntap1", w="1u", l="1u"), 6.2, 7.3)
    rect(drawing, cell, "NWell", 1.29, 7.06, 7.44, 8.81)
    rect(drawing, cell, "pSD", 1.42, pair_y - 0.3, 5.66, pair_y + 0.8)

    # tail units in one row on their own well
    tail_x = 9.6
    units = [
        place(cell, drawing.pcell("pmos", w="1u", l="1u", ng=1), tail_x + index * TAIL_PITCH, pair_y)
        for index in range(TAIL_UNITS)
    ]
    first_strip = shapes_of(drawing, units[0], "Metal1")[0]
    last_strip = shapes_of(drawing, units[-1], "Metal1")[1]
    place(cell, drawing.pcell("ntap1", w="1u", l="1u"), 24.2, pair_y)
    rect(drawing, cell, "NWell", tail_x - 0.31, pair_y - 0.31, 25.44, pair_y + 1.31)

    # tail bar under the pair, up to the hold capacitor
    tail_y = 7.65
    for strip in (return_tail, sense_tail, first_strip):
        x, y = middle(strip)
        wire(drawing, cell, "Metal1", [(x, y), (x, tail_y)])
    wire(drawing, cell, "Metal1", [(middle(return_tail)[0], tail_y), (middle(first_strip)[0], tail_y)], width=0.2)
    hold_x, hold_y = 18.74, 10.0
    wire(drawing, cell, "Metal1", [(9.0, tail_y), (9.0, hold_y), (hold_x, hold_y)])

    # vkt bar over the tail gates
    vkt_y = 0
    gate_xs = []
    for unit in units:
        x, vkt_y = gate_contact(drawing, cell, shapes_of(drawing, unit, "GatPoly")[0], "top", extend=0.1)
        gate_xs.append(x)
    wire(drawing, cell, "Metal1", [(gate_xs[0], vkt_y), (gate_xs[-1], vkt_y)], width=0.31)
    via(drawing, cell, "Metal2", gate_xs[-2], vkt_y)
    top_y = 11.2
    wire(drawing, cell, "Metal2", [(gate_xs[-2], vkt_y), (gate_xs[-2], top_y)])

    # vdda, last tail source and well tap
    vdda_x = 25.9
    wire(drawing, cell, "Metal1", [(middle(last_strip)[0], 8.5), (vdda_x, 8.5)], width=0.3)

    # vbl to the top edge
    vbl_x, vbl_y = gate_contact(drawing, cell, shapes_of(drawing, return_device, "GatPoly")[0], "top")
    via(drawing, cell, "Metal2", vbl_x, vbl_y)
    wire(drawing, cell, "Metal2", [(vbl_x, vbl_y), (vbl_x, top_y)])

    # out, sense gate over to the left edge
    out_x, out_y = gate_contact(drawing, cell, shapes_of(drawing, sense_device, "GatPoly")[0], "top")
    out_run = 9.4
    wire(drawing, cell, "Metal1", [(out_x, out_y), (out_x, out_run)])
    wire(drawing, cell, "Metal1", [(out_x, out_run), (0.3, out_run)], width=0.3)
    via(drawing, cell, "Metal2", 0.3, out_run)

    # in, return drain to the left edge
    x, y = middle(in_strip)
    wire(drawing, cell, "Metal1", [(x, y), (x, tail_y), (0.3, tail_y)])

    # slow, sense drain down to the mirror gates
    x, y = middle(slow_strip)
    via(drawing, cell, "Metal2", x, y)
    wire(drawing, cell, "Metal2", [(x, y), (slow_x, slow_y)])

    # Cf over the pair, bottom plate on in at its margin
    place(cell, drawing.pcell("cmim", w="2.53u", l="2.53u"), 0.6, 7.95)
    via_stack(drawing, cell, "Metal1", "Metal5", 0.3, tail_y)
    cf_x = 4.3
    via_stack(drawing, cell, "Metal5", "TopMetal1", cf_x, out_run)
    via_stack(drawing, cell, "Metal1", "Metal5", cf_x, out_run)
    rect(drawing, cell, "TopMetal1", 2.5, out_run - 0.82, cf_x + 0.82, out_run + 0.82)

    # Ck over the mirror, bottom plate on the vss rail
    place(cell, drawing.pcell("cmim", w="9.95u", l="9.95u"), 6.3, 0.6)
    for x in (9.0, 14.0):
        via_stack(drawing, cell, "Metal1", "Metal5", x, 0.3)
    ck_y = 5.0
    via_stack(drawing, cell, "Metal5", "TopMetal1", slow_x, ck_y)
    via_stack(drawing, cell, "Metal2", "Metal5", slow_x, ck_y)
    rect(drawing, cell, "TopMetal1", slow_x - 0.82, ck_y - 0.82, 7.5, ck_y + 0.82)

    # Ctail_hold over the tail units, bottom plate on vdda
    place(cell, drawing.pcell("cmim", w="8u", l="8u"), 17.7, 0.6)
    via_stack(drawing, cell, "Metal1", "Metal5", vdda_x, 8.5)
    via_stack(drawing, cell, "Metal5", "TopMetal1", hold_x, hold_y)
    via_stack(drawing, cell, "Metal1", "Metal5", hold_x, hold_y)
    rect(drawing, cell, "TopMetal1", hold_x - 0.82, 7.8, hold_x + 0.82, hold_y + 0.82)

    # ports
    label(drawing, cell, "Metal2", "in", 0.3, tail_y)
    label(drawing, cell, "Metal2", "out", 0.3, out_run)
    label(drawing, cell, "Metal2", "comp", 0.3, 7.0)
    label(drawing, cell, "Metal2", "vbl", vbl_x, top_y)
    label(drawing, cell, "Metal2", "vkt", gate_xs[-2], top_y)
    label(drawing, cell, "Metal2", "vdda", vdda_x, 8.5)
    via(drawing, cell, "Metal2", 0.3, 0.5)
    label(drawing, cell, "Metal2", "vss", 0.3, 0.5)
    return cell

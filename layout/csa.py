# Charge-sensitive amplifier

from kit import gate_contact, label, place, rect, shapes_of, via, wire

# load rows, three parallel devices of 6, 6 and 4 fingers
LOAD_FINGERS = (6, 6, 4)


def draw(drawing):
    cell = drawing.new_cell("csa")

    # input, cascode and booster on one baseline
    source = place(cell, drawing.pcell("nmos", w="10u", l="0.3u", ng=4), 0, 0)
    cascode = place(cell, drawing.pcell("nmos", w="4u", l="1u", ng=1), 3.6, 0)
    booster = place(cell, drawing.pcell("nmos", w="1u", l="2u", ng=1), 7.14, 0)
    source_strips = shapes_of(drawing, source, "Metal1")
    cascode_strips = shapes_of(drawing, cascode, "Metal1")
    booster_strips = shapes_of(drawing, booster, "Metal1")

    # booster load under the load rows, its gate in line with a load finger
    well_bottom = 5.0
    boost_load = place(cell, drawing.pcell("pmos", w="2u", l="2u", ng=1), 4.76, well_bottom)
    boost_load_strips = shapes_of(drawing, boost_load, "Metal1")

    # load rows, the middle one with its gates contacted on top
    row_bottom = well_bottom + 2.84
    row_y = [row_bottom, row_bottom + 1.8, row_bottom + 3.64]
    rows = [
        place(cell, drawing.pcell("pmos", w=f"{fingers}u", l="2u", ng=fingers), 0, y)
        for y, fingers in zip(row_y, LOAD_FINGERS)
    ]
    row_strips = [shapes_of(drawing, row, "Metal1") for row in rows]
    row_right = rows[0].bbox().right / 1000 - 0.31
    bias_low = row_y[0] - 0.42
    bias_high = row_y[1] + 1.42
    supply_middle = row_y[0] + 1.4
    supply_top = row_y[2] + 1.4

    # one well over the load rows and the booster load
    rect(drawing, cell, "NWell", -0.31, well_bottom - 0.31, row_right + 0.31, row_y[2] + 1.31)

    # close the pSD gaps between the rows
    rect(drawing, cell, "pSD", -0.18, row_y[0] - 0.3, row_right + 0.18, row_y[2] + 1.3)
    rect(drawing, cell, "pSD", 4.58, well_bottom - 0.3, 7.62, row_y[0])

    # vbp bars between the rows, joined on Metal2
    for row, side, bar_y in ((rows[0], "bottom", bias_low), (rows[1], "top", bias_high), (rows[2], "bottom", bias_high)):
        for gate in shapes_of(drawing, row, "GatPoly"):
            gate_contact(drawing, cell, gate, side, extend=0.1)
    boost_gate_x, _ = gate_contact(drawing, cell, shapes_of(drawing, boost_load, "GatPoly")[0], "top", extend=0.1)
    first_gate_x = rows[0].bbox().left / 1000 + 0.31 + 1.34
    last_gate_x = first_gate_x + (LOAD_FINGERS[0] - 1) * 2.38
    wire(drawing, cell, "Metal1", [(first_gate_x, bias_low), (last_gate_x, bias_low)], width=0.31)
    wire(drawing, cell, "Metal1", [(first_gate_x, bias_high), (last_gate_x, bias_high)], width=0.31)
    via(drawing, cell, "Metal2", first_gate_x, bias_low)
    via(drawing, cell, "Metal2", first_gate_x, bias_high)
    top_edge = supply_top + 1.2
    wire(drawing, cell, "Metal2", [(first_gate_x, bias_low), (first_gate_x, top_edge)])

    # vdda bars, source strips and the left edge strip
    rect(drawing, cell, "Metal1", 0.07, supply_middle - 0.2, row_right, supply_middle + 0.2)
    rect(drawing, cell, "Metal1", 0.07, supply_top - 0.2, row_right, supply_top + 0.2)
    for index, strips in enumerate(row_strips):
        bar = supply_top if index == 2 else supply_middle
        for strip in strips[0::2]:
            s = strip.bbox()
            x = (s.left + s.right) / 2000
            wire(drawing, cell, "Metal1", [(x, (s.bottom + s.top) / 2000), (x, bar)])
    edge_x = 0.15
    wire(drawing, cell, "Metal1", [(edge_x, well_bottom + 1.0), (edge_x, supply_top)])

    # booster load source to vdda, with the well tap beside it
    load_source = boost_load_strips[0].bbox()
    load_source_x = (load_source.left + load_source.right) / 2000
    wire(drawing, cell, "Metal1", [(edge_x, well_bottom + 1.0), (load_source_x, well_bottom + 1.0)], width=0.3)
    place(cell, drawing.pcell("ntap1", w="1u", l="1u"), 1.2, well_bottom + 0.5)

    # out, drain strips of every row on Metal2 down to the cascode drain
    out_x = 5.13
    for y, strips in zip(row_y, row_strips):
        middle = y + 0.5
        for strip in strips[1::2]:
            s = strip.bbox()
            via(drawing, cell, "Metal2", (s.left + s.right) / 2000, middle)
        left = strips[1].bbox()
        right = strips[-2].bbox()
        wire(drawing, cell, "Metal2", [((left.left + left.right) / 2000, middle), ((right.left + right.right) / 2000, middle)])
    out_right = row_right + 0.6
    wire(drawing, cell, "Metal2", [(out_x, row_y[2] + 0.5), (out_x, 3.0)])
    via(drawing, cell, "Metal2", out_x, 3.0)
    wire(drawing, cell, "Metal2", [(out_x, row_y[1] + 0.5), (out_right, row_y[1] + 0.5)])

    # cascode node on Metal2, input drains to cascode source and booster gate
    cascode_y = 1.32
    for strip in (source_strips[1], source_strips[3], cascode_strips[0]):
        s = strip.bbox()
        via(drawing, cell, "Metal2", (s.left + s.right) / 2000, cascode_y)
    sense_x, sense_y = gate_contact(drawing, cell, shapes_of(drawing, booster, "GatPoly")[0], "top")
    via(drawing, cell, "Metal2", sense_x, sense_y)
    wire(drawing, cell, "Metal2", [(0.83, cascode_y), (sense_x, cascode_y)])

    # boost, booster drain up to its load and over to the cascode gate
    boost_x = (booster_strips[0].bbox().left + booster_strips[0].bbox().right) / 2000
    cascode_gate_x, cascode_gate_y = gate_contact(drawing, cell, shapes_of(drawing, cascode, "GatPoly")[0], "bottom", extend=0.1)
    wire(drawing, cell, "Metal1", [(cascode_gate_x, cascode_gate_y), (boost_x, cascode_gate_y), (boost_x, well_bottom + 1.0)])

    # vss rail with substrate ties
    rail_top = -0.8
    rail_bottom = -1.8
    rect(drawing, cell, "Metal1", -0.8, rail_bottom, 10.4, rail_top)
    for strip in source_strips[0::2] + [booster_strips[1]]:
        s = strip.bbox()
        x = (s.left + s.right) / 2000
        wire(drawing, cell, "Metal1", [(x, 0.5), (x, rail_top - 0.1)])
    for x in (0.0, 3.3, 8.0):
        place(cell, drawing.pcell("ptap1", w="1u", l="1u"), x, rail_bottom)

    # input gates, joined and brought out to the left edge
    in_y = 0
    for gate in shapes_of(drawing, source, "GatPoly"):
        _, in_y = gate_contact(drawing, cell, gate, "top", extend=0.1)
    wire(drawing, cell, "Metal1", [(-0.6, in_y), (2.53, in_y)], width=0.31)
    via(drawing, cell, "Metal2", -0.6, in_y)

    # ports
    label(drawing, cell, "Metal2", "in", -0.6, in_y)
    label(drawing, cell, "Metal2", "vbp", first_gate_x, top_edge - 0.15)
    label(drawing, cell, "Metal2", "out", out_right - 0.15, row_y[1] + 0.5)
    via(drawing, cell, "Metal2", 10.0, supply_top)
    label(drawing, cell, "Metal2", "vdda", 10.0, supply_top)
    via(drawing, cell, "Metal2", -0.4, -1.3)
    label(drawing, cell, "Metal2", "vss", -0.4, -1.3)
    return cell

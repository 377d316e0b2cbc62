# Auto-zeroed comparator

from kit import gate_contact, label, place, rect, shapes_of, via, via_stack, wire

# rows and tracks, in um
BUS = {"near": -0.9, "far": -1.4}
BOTTOM = -1.75
VSS_Y = 0.0
PAD_Y = 0.75
ROW_Y = 1.4
UPPER_Y = 3.2
L2_Y = 3.55
NODE_Y = 2.0
OUT_Y = 2.95
VTH_Y = 1.95
PLATE_Y = 2.5
WELL_Y = 2.89
VDDA_Y = 8.2
TIE_Y = 5.5
TOP = 8.9

# capacitor array: unit size, the unit's Metal5 bottom plate (0.6 um beyond
# the MIM on each side), and a pitch that leaves 0.24 um between Cth's plate
# and the Cc plates beside it, both wider than 0.39 um (rule Mn.e)
UNIT = 1.58
PLATE = UNIT + 1.2
PITCH = PLATE + 0.24
COLUMNS = 4
ROWS = 3
CTH_SLOT = (3, 0)
EMPTY_SLOT = (0, 2)

# left edges of the device groups
THRESHOLD_X = 12.4
STAGE1_X = THRESHOLD_X + 4.18
M1_X = STAGE1_X + 7.3
C2_X = M1_X + 2.6
STAGE2_X = C2_X + 3.0
M2_X = STAGE2_X + 5.35
GATE_X = M2_X + 2.4
RIGHT = GATE_X + 2.9


def centre_x(shape):
    return (shape.bbox().left + shape.bbox().right) / 2000


def strip_x(drawing, instance):
    return [centre_x(strip) for strip in shapes_of(drawing, instance, "Metal1")]


def gate_of(drawing, instance):
    return shapes_of(drawing, instance, "GatPoly")[0]


def small_via(drawing, cell, x, y):
    """Via1 with 0.31 um pads, for gate pads next to device strips."""
    rect(drawing, cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(drawing, cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    rect(drawing, cell, "Metal2", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def pad_below(drawing, cell, instance):
    """Gate pad at PAD_Y below the row, reached by a gate-wide poly neck."""
    # Keep the pad clear of the wide contact ends of a 0.15 um device.
    gate = gate_of(drawing, instance).bbox()
    x = (gate.left + gate.right) / 2000
    rect(drawing, cell, "GatPoly", gate.left / 1000, PAD_Y, gate.right / 1000, gate.bottom / 1000 + 0.05)
    rect(drawing, cell, "GatPoly", x - 0.15, PAD_Y - 0.15, x + 0.15, PAD_Y + 0.15)
    rect(drawing, cell, "Cont", x - 0.08, PAD_Y - 0.08, x + 0.08, PAD_Y + 0.08)
    small_via(drawing, cell, x, PAD_Y)
    return x


def pad_left(drawing, cell, instance):
    """Gate pad beyond the left end of a gate turned horizontal."""
    gate = gate_of(drawing, instance).bbox()
    x = gate.left / 1000 - 0.14
    y = (gate.bottom + gate.top) / 2000
    rect(drawing, cell, "GatPoly", x - 0.15, y - 0.15, gate.left / 1000 + 0.05, y + 0.15)
    rect(drawing, cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    small_via(drawing, cell, x, y)
    return x, y


def phase(drawing, cell, x, track, edge):
    """Metal2 drop from a gate pad to its bus track, and on to the edge for the port."""
    end = BOTTOM + 0.1 if edge else BUS[track]
    wire(drawing, cell, "Metal2", [(x, PAD_Y + 0.05), (x, end)])
    via(drawing, cell, "Metal2", x, BUS[track])


def bus(drawing, cell, track, x1, x2):
    wire(drawing, cell, "Metal1", [(x1, BUS[track]), (x2, BUS[track])], width=0.2)


def to_vss(drawing, cell, x, y):
    wire(drawing, cell, "Metal1", [(x, y), (x, VSS_Y)])


def up_to(drawing, cell, x, y, top):
    wire(drawing, cell, "Metal1", [(x, y), (x, top)])


def switch_cluster(drawing, cell, left, dummy_n_width="0.15u"):
    """Zero switch pair and dummy pair at one floating node.

    Returns the x of the output strips, the node strips and the gate pads.
    """
    switch_n = drawing.pcell("nmos", w="0.3u", l="0.13u", ng=1)
    dummy_n = drawing.pcell("nmos", w=dummy_n_width, l="0.13u", ng=1)
    switch_p = drawing.pcell("pmos", w="0.3u", l="0.13u", ng=1)
    dummy_p = drawing.pcell("pmos", w="0.15u", l="0.13u", ng=1)

    # place switch and dummy, then dummy and switch in the well
    sn = place(cell, switch_n, left, ROW_Y)
    dn = place(cell, dummy_n, left + 1.11, ROW_Y)
    dp = place(cell, dummy_p, left + 2.68, ROW_Y)
    sp = place(cell, switch_p, left + 3.85, ROW_Y)
    rect(drawing, cell, "NWell", left + 2.37, ROW_Y - 0.31, left + 4.97, WELL_Y + 0.1)

    # join the node strips on the node line
    outer = [strip_x(drawing, sn)[0], strip_x(drawing, sp)[1]]
    inner = strip_x(drawing, sn)[1:] + strip_x(drawing, dn) + strip_x(drawing, dp) + strip_x(drawing, sp)[:1]
    for x in inner:
        up_to(drawing, cell, x, ROW_Y + 0.15, NODE_Y)
    wire(drawing, cell, "Metal1", [(inner[0], NODE_Y), (inner[-1], NODE_Y)])

    # lift the switch outputs to the out track
    for x in outer:
        up_to(drawing, cell, x, ROW_Y + 0.15, OUT_Y)
        via(drawing, cell, "Metal2", x, OUT_Y)

    # drop the gates to the phase bus, the switches' phases on to the edge
    xs = [pad_below(drawing, cell, device) for device in (sn, dn, dp, sp)]
    phase(drawing, cell, xs[0], "near", True)
    phase(drawing, cell, xs[2], "near", False)
    bus(drawing, cell, "near", xs[0], xs[2])
    phase(drawing, cell, xs[1], "far", False)
    phase(drawing, cell, xs[3], "far", True)
    bus(drawing, cell, "far", xs[1], xs[3])
    return outer, inner, xs


def capacitors(drawing, cell):
    unit = drawing.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    for column in range(COLUMNS):
        for row in range(ROWS):
            if (column, row) != EMPTY_SLOT:
                place(cell, unit, 0.6 + column * PITCH, 0.6 + row * PITCH)

    # join the Cc bottom plates around Cth and the empty corner
    rect(drawing, cell, "Metal5", 0, 0, 2 * PITCH + PLATE, PITCH + PLATE)
    rect(drawing, cell, "Metal5", PITCH, PITCH, 3 * PITCH + PLATE, 2 * PITCH + PLATE)

    # Cover every unit's top plate with one TopMetal1 sheet, so that each unit
    # sees the same stray capacitance to its bottom plate and the Cth to Cc
    # ratio holds.
    low, high = 0.6 - 0.03, 0.6 + UNIT + 0.03
    rect(drawing, cell, "TopMetal1", low, low, 3 * PITCH + high, PITCH + high)
    rect(drawing, cell, "TopMetal1", PITCH + low, low, 3 * PITCH + high, 2 * PITCH + high)
    return 3 * PITCH + high


def draw(drawing):
    cell = drawing.new_cell("comparator")

    # place Cc as ten units and Cth as one
    sheet_right = capacitors(drawing, cell)
    cth_right = CTH_SLOT[0] * PITCH + PLATE
    via_stack(drawing, cell, "Metal1", "Metal5", cth_right - 0.3, PLATE_Y)
    rect(drawing, cell, "Metal1", cth_right - 0.5, PLATE_Y - 0.155, cth_right - 0.1, PLATE_Y + 0.155)
    via_stack(drawing, cell, "Metal2", "Metal5", 0.3, 4.5)
    rect(drawing, cell, "Metal2", 0.0, 4.3, 0.6, 4.7)

    # place the threshold switches, Sth_p in a well of its own
    t = THRESHOLD_X
    nmos = drawing.pcell("nmos", w="0.3u", l="0.13u", ng=1)
    sgnd = place(cell, nmos, t, ROW_Y)
    sth_n = place(cell, nmos, t + 1.11, ROW_Y)
    sth_p = place(cell, drawing.pcell("pmos", w="0.3u", l="0.13u", ng=1), t + 2.62, ROW_Y)
    rect(drawing, cell, "NWell", t + 2.31, ROW_Y - 0.31, t + 3.74, WELL_Y + 0.1)
    ground, plate_a = strip_x(drawing, sgnd)
    plate_b, vth_a = strip_x(drawing, sth_n)
    vth_b, plate_c = strip_x(drawing, sth_p)

    # run the plate line from the Cth stack over the switches
    for x in (plate_a, plate_b, plate_c):
        up_to(drawing, cell, x, ROW_Y + 0.15, PLATE_Y)
    wire(drawing, cell, "Metal1", [(cth_right - 0.3, PLATE_Y), (plate_c, PLATE_Y)])

    # join vth under the plate line and take it to the left edge on Metal2
    for x in (vth_a, vth_b):
        up_to(drawing, cell, x, ROW_Y + 0.15, VTH_Y)
    wire(drawing, cell, "Metal1", [(vth_a, VTH_Y), (vth_b, VTH_Y)])
    vth_x = (vth_a + vth_b) / 2
    via(drawing, cell, "Metal2", vth_x, VTH_Y)
    wire(drawing, cell, "Metal2", [(vth_x, VTH_Y), (0.0, VTH_Y)])

    # jog the Sgnd source left to vss, clear of its gate pad
    wire(drawing, cell, "Metal1", [(ground, ROW_Y + 0.1), (ground, ROW_Y - 0.08), (t - 0.32, ROW_Y - 0.08), (t - 0.32, VSS_Y)])

    # drop step and step_n to the bus
    xs = [pad_below(drawing, cell, device) for device in (sgnd, sth_n, sth_p)]
    phase(drawing, cell, xs[0], "near", True)
    phase(drawing, cell, xs[2], "near", False)
    bus(drawing, cell, "near", xs[0], xs[2])
    phase(drawing, cell, xs[1], "far", True)
    step_x, step_n_x = xs[0], xs[1]

    # place the stage 1 switches at a, and stack a up to the top plates
    s1 = STAGE1_X
    out1_ends, a_strips, az1_xs = switch_cluster(drawing, cell, s1, dummy_n_width="0.22u")
    a_x = (a_strips[0] + a_strips[-1]) / 2
    via_stack(drawing, cell, "Metal1", "Metal5", a_x, NODE_Y)
    via_stack(drawing, cell, "Metal5", "TopMetal1", a_x, NODE_Y)
    rect(drawing, cell, "TopMetal1", sheet_right - 1.0, NODE_Y - 0.82, a_x + 0.82, NODE_Y + 0.82)

    # turn M1 on its side, gate on a from the left
    m1 = place(cell, drawing.pcell("nmos", w="2u", l="0.3u", ng=1), M1_X, ROW_Y, rotation=1)
    m1_gate_x, m1_gate_y = pad_left(drawing, cell, m1)
    via(drawing, cell, "Metal2", a_strips[-1], NODE_Y)
    wire(drawing, cell, "Metal2", [(a_strips[-1], NODE_Y), (m1_gate_x, NODE_Y), (m1_gate_x, m1_gate_y)])
    m1_strips = shapes_of(drawing, m1, "Metal1")
    m1_source_y = (m1_strips[0].bbox().bottom + m1_strips[0].bbox().top) / 2000
    m1_drain_y = (m1_strips[1].bbox().bottom + m1_strips[1].bbox().top) / 2000
    to_vss(drawing, cell, M1_X - 0.15, m1_source_y)

    # stand L1 over M1, its drain down onto the M1 drain strip
    load_x = M1_X - 3.53
    l1 = place(cell, drawing.pcell("pmos", w="8u", l="2u", ng=2), load_x, UPPER_Y)
    source_left, drain, source_right = strip_x(drawing, l1)
    up_to(drawing, cell, drain, UPPER_Y + 0.5, m1_drain_y)
    via(drawing, cell, "Metal2", drain, OUT_Y)
    for x in (source_left, source_right):
        up_to(drawing, cell, x, UPPER_Y + 3.8, VDDA_Y)
    bias_pads = [gate_contact(drawing, cell, gate, "top") for gate in shapes_of(drawing, l1, "GatPoly")]
    wire(drawing, cell, "Metal1", [bias_pads[0], bias_pads[1]])
    vbp_x, vbp_y = bias_pads[0]
    via(drawing, cell, "Metal2", vbp_x, vbp_y)
    wire(drawing, cell, "Metal2", [(vbp_x, vbp_y), (vbp_x, TOP)])

    # place the weak diode beside M1
    m1d = place(cell, drawing.pcell("nmos", w="0.15u", l="1u", ng=1), M1_X + 0.5, ROW_Y)
    m1d_source, m1d_drain = strip_x(drawing, m1d)
    to_vss(drawing, cell, m1d_source, ROW_Y + 0.15)
    diode_x, diode_y = gate_contact(drawing, cell, gate_of(drawing, m1d), "top")
    wire(drawing, cell, "Metal1", [(diode_x, diode_y), (m1d_drain, diode_y)])
    up_to(drawing, cell, m1d_drain, ROW_Y + 0.15, OUT_Y)
    via(drawing, cell, "Metal2", m1d_drain, OUT_Y)

    # place C2, bottom plate on the out1 track
    place(cell, drawing.pcell("cmim", w="3.6u", l="3.6u"), C2_X + 0.6, OUT_Y + 0.3)
    via_stack(drawing, cell, "Metal2", "Metal5", C2_X + 0.3, OUT_Y)
    wire(drawing, cell, "Metal2", [(out1_ends[0], OUT_Y), (C2_X + 0.3, OUT_Y)])

    # place the stage 2 switches at b, and stack b up to C2's top plate
    s2 = STAGE2_X
    out2_ends, b_strips, az2_xs = switch_cluster(drawing, cell, s2)
    b_x = s2 + 2.33
    via_stack(drawing, cell, "Metal1", "Metal5", b_x, NODE_Y)
    via_stack(drawing, cell, "Metal5", "TopMetal1", b_x, NODE_Y)
    rect(drawing, cell, "TopMetal1", C2_X + 1.14, NODE_Y - 0.82, b_x + 0.82, OUT_Y + 1.8)

    # Stand the stage 2 load above the out tracks, gate from below, so that its
    # gate pad on b stays clear of out2.
    l2 = place(cell, drawing.pcell("pmos", w="0.45u", l="1u", ng=1), s2 + 0.66, L2_Y)
    l2_source, l2_drain = strip_x(drawing, l2)
    l2_gate_x, l2_gate_y = gate_contact(drawing, cell, gate_of(drawing, l2), "bottom")
    wire(drawing, cell, "Metal1", [(l2_gate_x, NODE_Y), (l2_gate_x, l2_gate_y)])
    up_to(drawing, cell, l2_source, L2_Y + 0.2, VDDA_Y)
    up_to(drawing, cell, l2_drain, L2_Y + 0.2, OUT_Y)
    via(drawing, cell, "Metal2", l2_drain, OUT_Y)

    # place M2, gate on b over the out2 strip
    m2 = place(cell, drawing.pcell("nmos", w="0.2u", l="1u", ng=1), M2_X, ROW_Y)
    m2_source, m2_drain = strip_x(drawing, m2)
    to_vss(drawing, cell, m2_source, ROW_Y + 0.15)
    m2_gate_x, m2_gate_y = gate_contact(drawing, cell, gate_of(drawing, m2), "top")
    small_via(drawing, cell, m2_gate_x, m2_gate_y)
    via(drawing, cell, "Metal2", b_strips[-1], NODE_Y)
    wire(drawing, cell, "Metal2", [(b_strips[-1], NODE_Y), (m2_gate_x, NODE_Y), (m2_gate_x, m2_gate_y)])
    up_to(drawing, cell, m2_drain, ROW_Y + 0.15, OUT_Y)
    via(drawing, cell, "Metal2", m2_drain, OUT_Y)
    wire(drawing, cell, "Metal2", [(out2_ends[0], OUT_Y), (m2_drain, OUT_Y)])

    # stand the output gate on the vss rail, A from the M2 drain
    place(cell, drawing.standard_cell("sg13g2_and2_1"), GATE_X, 0)
    a_pin_y = 0.68
    wire(drawing, cell, "Metal1", [(m2_drain, ROW_Y + 0.1), (m2_drain, a_pin_y), (GATE_X + 0.45, a_pin_y)])

    # take the and2 B pin to az2_n on the far track
    b_pin_x, b_pin_y = GATE_X + 0.975, 1.65
    small_via(drawing, cell, b_pin_x, b_pin_y)
    wire(drawing, cell, "Metal2", [(b_pin_x, b_pin_y), (b_pin_x, BUS["far"])])
    via(drawing, cell, "Metal2", b_pin_x, BUS["far"])
    bus(drawing, cell, "far", az2_xs[3], b_pin_x)

    # take out from the and2 X pin to the bottom edge
    x_pin_x, x_pin_y = GATE_X + 2.025, 2.65
    small_via(drawing, cell, x_pin_x, x_pin_y)
    wire(drawing, cell, "Metal2", [(x_pin_x, x_pin_y), (x_pin_x, BOTTOM)])

    # cover the loads and the PMOS switches with one well
    rect(drawing, cell, "NWell", THRESHOLD_X + 2.31, WELL_Y, s2 + 4.97, VDDA_Y + 0.4)

    # Keep the well ties inside the buried layer that the deck derives from a
    # wide well, because a tie's own buried layer that sticks out of it makes a
    # sliver under 1 um.
    ntap = drawing.pcell("ntap1", w="1u", l="1u")
    for x in (STAGE1_X + 1.0, C2_X + 1.0, s2 + 2.5):
        place(cell, ntap, x, TIE_Y)
        wire(drawing, cell, "Metal1", [(x + 0.5, TIE_Y + 0.5), (x + 0.5, VDDA_Y)], width=0.3)

    # draw the rails and substrate ties
    rect(drawing, cell, "Metal1", 0.0, VSS_Y - 0.22, RIGHT, VSS_Y + 0.22)
    rect(drawing, cell, "Metal1", THRESHOLD_X, VDDA_Y - 0.2, RIGHT, VDDA_Y + 0.2)
    ptap = drawing.pcell("ptap1", w="1u", l="1u")
    for x in (1.0, 5.0, 9.0, M1_X - 1.6, C2_X + 1.0):
        place(cell, ptap, x, VSS_Y - 0.5)

    # run the and2 supply to the right edge
    rect(drawing, cell, "Metal1", GATE_X + 2.2, 3.56, RIGHT, 4.0)

    # label the phases and out on the bottom edge, in and vth on the left
    port_y = BOTTOM + 0.15
    for net, x in (("step", step_x), ("step_n", step_n_x), ("az1", az1_xs[0]), ("az1_n", az1_xs[3]),
                   ("az2", az2_xs[0]), ("az2_n", az2_xs[3]), ("out", x_pin_x)):
        label(drawing, cell, "Metal2", net, x, port_y, size=0.2)
    label(drawing, cell, "Metal2", "in", 0.3, 4.5, size=0.2)
    label(drawing, cell, "Metal2", "vth", 0.3, VTH_Y, size=0.2)
    label(drawing, cell, "Metal2", "vbp", vbp_x, TOP - 0.15, size=0.2)

    # Give vbn a bare stub for its port, because no device here uses it.
    wire(drawing, cell, "Metal2", [(vbp_x + 1.0, TOP - 0.8), (vbp_x + 1.0, TOP)])
    label(drawing, cell, "Metal2", "vbn", vbp_x + 1.0, TOP - 0.15, size=0.2)

    # label the supplies on the right edge
    for net, y in (("vss", VSS_Y), ("vddd", 3.78), ("vdda", VDDA_Y)):
        via(drawing, cell, "Metal2", RIGHT - 0.3, y)
        label(drawing, cell, "Metal2", net, RIGHT - 0.3, y)
    return cell

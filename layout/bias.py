# Self-biased reference

import pya

from kit import gate_contact, label, place, rect, shapes_of, um, via, via_stack, wire

# core grid, unit origins
CORE_X = [1.5, 4.9, 8.3]
CORE_Y = [27.0, 30.8, 34.6]

# channel tracks between the NMOS and PMOS rows
# vbl and vkt stay short and away from the long lines, because their wiring
# load slows the settling after a supply ramp.
TRACK = {"vbl": 36.8, "vkt": 37.8, "s": 38.8, "vbn": 39.8, "vbp": 40.8}

PMOS_Y = 42.0
LEFT = -1.5
RIGHT = 42.5
VDDA_Y = 44.1
VSS_Y = -2.1
VSS_EDGE = -0.6
CAP_VIA_Y = 24.0


def pad(drawing, cell, x, y, metal="Metal1"):
    rect(drawing, cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def strips(drawing, instance):
    left, right = shapes_of(drawing, instance, "Metal1")
    return (left.bbox().center().x / 1000, right.bbox().center().x / 1000)


def gate(drawing, cell, instance, side, extend=0.0):
    return gate_contact(drawing, cell, shapes_of(drawing, instance, "GatPoly")[0], side, extend)


def down_to_track(drawing, cell, x, y, net):
    wire(drawing, cell, "Metal1", [(x, y), (x, TRACK[net])])
    via(drawing, cell, "Metal2", x, TRACK[net])


def cap_top(drawing, cell, capacitor, x, y):
    """Top plate strip down to a Metal5 island at x, y, and a stack to Metal1."""
    plate = shapes_of(drawing, capacitor, "TopMetal1")[0].bbox()
    top = plate.top / 1000
    rect(drawing, cell, "TopMetal1", x - 0.85, top - 1.0, x + 0.85, y + 0.82)
    pad(drawing, cell, x, y)
    via_stack(drawing, cell, "Metal1", "Metal5", x, y)
    via_stack(drawing, cell, "Metal5", "TopMetal1", x, y)


def cap_bottom(drawing, cell, x, y):
    pad(drawing, cell, x, y)
    via_stack(drawing, cell, "Metal1", "Metal5", x, y)


def draw(drawing):
    cell = drawing.new_cell("bias")
    nmos = drawing.pcell("nmos", w="1u", l="2u", ng=1)

    # place the core, eight XMn2 units around XMn1 in one orientation
    for row, y in enumerate(CORE_Y):
        for column, x in enumerate(CORE_X):
            unit = place(cell, nmos, x, y)
            source, drain = strips(drawing, unit)
            gate_x, gate_y = gate(drawing, cell, unit, "top")
            if row == 1 and column == 1:
                wire(drawing, cell, "Metal1", [(source, y), (source, y - 1.75)])
                via(drawing, cell, "Metal2", source, y - 1.75)
                wire(drawing, cell, "Metal1", [(drain, y + 0.5), (drain, gate_y)])
            else:
                wire(drawing, cell, "Metal1", [(source, y), (source, y - 0.45)])
                via(drawing, cell, "Metal2", source, y - 0.45)
                wire(drawing, cell, "Metal1", [(drain, y), (drain, y - 1.1)])
                via(drawing, cell, "Metal2", drain, y - 1.1)

    # join each core row, gates on Metal1, sr and vbp on Metal2
    sr_x, vbp_x, vbn_x = CORE_X[2] + 3.3, CORE_X[2] + 4.0, 0.6
    for y in CORE_Y:
        wire(drawing, cell, "Metal1", [(vbn_x, y + 1.32), (CORE_X[2] + 1.34, y + 1.32)])
        wire(drawing, cell, "Metal2", [(CORE_X[0] + 0.15, y - 0.45), (sr_x, y - 0.45)])
        via(drawing, cell, "Metal2", sr_x, y - 0.45)
        wire(drawing, cell, "Metal2", [(CORE_X[0] + 2.53, y - 1.1), (vbp_x, y - 1.1)])
        via(drawing, cell, "Metal2", vbp_x, y - 1.1)
    wire(drawing, cell, "Metal2", [(CORE_X[1] + 0.15, CORE_Y[1] - 1.75), (VSS_EDGE, CORE_Y[1] - 1.75)])
    via(drawing, cell, "Metal2", VSS_EDGE, CORE_Y[1] - 1.75)

    # take the core nets to the tracks and to XR1
    wire(drawing, cell, "Metal1", [(vbn_x, CAP_VIA_Y), (vbn_x, TRACK["vbn"])])
    via(drawing, cell, "Metal2", vbn_x, TRACK["vbn"])
    wire(drawing, cell, "Metal1", [(vbp_x, CAP_VIA_Y), (vbp_x, TRACK["vbp"])])
    via(drawing, cell, "Metal2", vbp_x, TRACK["vbp"])
    wire(drawing, cell, "Metal1", [(sr_x, CORE_Y[2] - 0.45), (sr_x, 23.2), (20.65, 23.2), (20.65, 21.78)])

    # place the NMOS beside the core and tie their sources to vss
    kn = place(cell, drawing.pcell("nmos", w="0.3u", l="19u", ng=1), 18.7, 35.3)
    l1 = place(cell, drawing.pcell("nmos", w="0.75u", l="2u", ng=1), 39.1, 34.85)
    s2 = place(cell, drawing.pcell("nmos", w="4u", l="1u", ng=1), 13.6, 27.6)
    s5 = place(cell, drawing.pcell("nmos", w="1u", l="1u", ng=1), 16.0, 28.0)
    s3 = place(cell, drawing.pcell("nmos", w="0.3u", l="2u", ng=1), 14.2, 35.0)
    s6 = place(cell, drawing.pcell("nmos", w="0.3u", l="0.5u", ng=1), 17.2, 35.0)
    vss_line = 32.6
    for instance, grounded in ((kn, 0), (s2, 1), (s5, 1)):
        source = strips(drawing, instance)[grounded]
        wire(drawing, cell, "Metal1", [(source, instance.trans.disp.y / 1000), (source, vss_line)])
        via(drawing, cell, "Metal2", source, vss_line)
    wire(drawing, cell, "Metal2", [(15.0, vss_line), (22.0, vss_line)])
    via(drawing, cell, "Metal2", 22.0, vss_line)
    wire(drawing, cell, "Metal1", [(22.0, vss_line), (22.0, VSS_Y)])

    # place the sense mirror in a well of its own, tapped to the vdda plate of XCbp
    s4 = place(cell, drawing.pcell("pmos", w="0.5u", l="2u", ng=1), 16.0, 25.0)
    rect(drawing, cell, "NWell", 15.55, 24.4, 20.9, 26.2)
    place(cell, drawing.pcell("ntap1", w="1u", l="1u"), 19.5, 24.8)
    sn_x, source = strips(drawing, s4)
    wire(drawing, cell, "Metal1", [(source, 25.25), (20.0, 25.25)])
    via_stack(drawing, cell, "Metal1", "Metal5", 20.0, 25.3)
    x, y = gate(drawing, cell, s4, "bottom")
    wire(drawing, cell, "Metal1", [(x, y), (x, CAP_VIA_Y)])
    via(drawing, cell, "Metal2", x, CAP_VIA_Y)
    wire(drawing, cell, "Metal2", [(vbp_x, CAP_VIA_Y), (x, CAP_VIA_Y)])

    # join sn: mirror drain, diode XMs5 and the gate of XMs2
    wire(drawing, cell, "Metal1", [(sn_x, 25.25), (sn_x, 28.5)])
    x, y = gate(drawing, cell, s5, "bottom")
    wire(drawing, cell, "Metal1", [(x, y), (sn_x, y)])
    x, y = gate(drawing, cell, s2, "bottom", extend=0.2)
    wire(drawing, cell, "Metal1", [(x, y), (sn_x, y)])

    # wire the kick devices, gates on s, sources on vbn
    s_x = strips(drawing, s2)[0]
    down_to_track(drawing, cell, s_x, 27.6, "s")
    x, y = gate(drawing, cell, s6, "bottom", extend=0.2)
    wire(drawing, cell, "Metal1", [(s_x, y), (x, y)])
    gate(drawing, cell, s3, "bottom", extend=0.2)
    drain, source = strips(drawing, s3)
    down_to_track(drawing, cell, drain, 35.0, "vbp")
    down_to_track(drawing, cell, source, 35.0, "vbn")
    source, drain = strips(drawing, s6)
    down_to_track(drawing, cell, source, 35.0, "vbn")
    down_to_track(drawing, cell, drain, 35.0, "vkt")

    # wire the Krummenacher diode, its gate contact clear of the PMOS drops
    source, drain = strips(drawing, kn)
    down_to_track(drawing, cell, drain, 35.3, "vkt")
    finger = shapes_of(drawing, kn, "GatPoly")[0].bbox()
    contact = pya.Polygon(pya.Box(um(22.85), finger.bottom, um(23.15), finger.top))
    x, y = gate_contact(drawing, cell, contact, "top")
    down_to_track(drawing, cell, x, y, "vbn")

    # wire the baseline follower replica as a diode
    drain, source = strips(drawing, l1)
    x, y = gate(drawing, cell, l1, "top")
    wire(drawing, cell, "Metal1", [(drain, y), (x, y)])
    wire(drawing, cell, "Metal1", [(drain, 33.7), (drain, TRACK["vbl"])])
    via(drawing, cell, "Metal2", drain, TRACK["vbl"])
    wire(drawing, cell, "Metal1", [(source, 34.85), (source, -0.9), (40.25, -0.9), (40.25, -0.31)])

    # place the PMOS row in one well under the vdda rail
    ms1 = place(cell, drawing.pcell("pmos", w="0.15u", l="20u", ng=1), 1.0, PMOS_Y)
    lp = place(cell, drawing.pcell("pmos", w="0.5u", l="2u", ng=1), 23.0, PMOS_Y)
    diode = drawing.pcell("pmos", w="1u", l="2u", ng=1)
    p1 = place(cell, diode, 26.4, PMOS_Y)
    p2 = place(cell, diode, 29.8, PMOS_Y)
    kt = place(cell, drawing.pcell("pmos", w="1.4u", l="1u", ng=1), 32.95, PMOS_Y)
    rect(drawing, cell, "NWell", -0.8, PMOS_Y - 0.35, 36.8, PMOS_Y + 1.8)
    rect(drawing, cell, "pSD", 22.82, PMOS_Y - 0.3, 34.81, PMOS_Y + 1.7)
    ntap = drawing.pcell("ntap1", w="1u", l="1u")
    for x in (-0.5, 35.4):
        place(cell, ntap, x, PMOS_Y)
        wire(drawing, cell, "Metal1", [(x + 0.5, PMOS_Y + 0.5), (x + 0.5, VDDA_Y)], width=0.3)
    rect(drawing, cell, "Metal1", LEFT, VDDA_Y - 0.3, RIGHT, VDDA_Y + 0.3)

    # drop drains and gates to the tracks
    for instance, drain_net, gate_net in (
        (lp, "vbl", "vbp"),
        (p1, "vbp", "vbp"),
        (p2, "vbn", "vbp"),
        (kt, "vkt", "vkt"),
    ):
        source, drain = strips(drawing, instance)
        wire(drawing, cell, "Metal1", [(source, PMOS_Y + 0.5), (source, VDDA_Y)])
        down_to_track(drawing, cell, drain, PMOS_Y, drain_net)
        x, y = gate(drawing, cell, instance, "bottom")
        down_to_track(drawing, cell, x, y, gate_net)

    # wire the start-up pull-up, gate to vss at the left edge
    source, drain = strips(drawing, ms1)
    wire(drawing, cell, "Metal1", [(source, PMOS_Y + 0.15), (source, VDDA_Y)])
    down_to_track(drawing, cell, drain, PMOS_Y, "s")
    x, y = gate(drawing, cell, ms1, "bottom", extend=0.2)
    wire(drawing, cell, "Metal1", [(x, y), (VSS_EDGE, y), (VSS_EDGE, VSS_Y)])

    # draw the tracks
    wire(drawing, cell, "Metal2", [(LEFT, TRACK["vbp"]), (31.14, TRACK["vbp"])])
    wire(drawing, cell, "Metal2", [(LEFT, TRACK["vbn"]), (32.33, TRACK["vbn"])])
    wire(drawing, cell, "Metal2", [(25.53, TRACK["vbl"]), (RIGHT, TRACK["vbl"])])
    wire(drawing, cell, "Metal2", [(18.23, TRACK["vkt"]), (RIGHT, TRACK["vkt"])])
    wire(drawing, cell, "Metal2", [(13.75, TRACK["s"]), (21.59, TRACK["s"])])

    # place the resistors, vss ends down to the rail
    place(cell, drawing.pcell("rppd", w="0.5u", l="20u", b=30), 0.0, 0.0)
    place(cell, drawing.pcell("rhigh", w="0.5u", l="20u", b=25), 23.0, 0.0)
    wire(drawing, cell, "Metal1", [(0.25, -0.28), (0.25, VSS_Y)])
    wire(drawing, cell, "Metal1", [(23.25, -0.31), (23.25, VSS_Y)])

    # draw the vss rail and the substrate ties
    rect(drawing, cell, "Metal1", LEFT, VSS_Y - 0.3, RIGHT, VSS_Y + 0.3)
    ptap = drawing.pcell("ptap1", w="1u", l="1u")
    place(cell, ptap, -1.1, 27.0)
    place(cell, ptap, 21.5, 30.0)
    place(cell, ptap, 10.0, VSS_Y - 0.5)

    # put the vbp and vbn filters over the resistors
    cbp = place(cell, drawing.pcell("cmim", w="12u", l="12u"), 8.5, 9.5)
    cap_top(drawing, cell, cbp, vbp_x, CAP_VIA_Y)
    rect(drawing, cell, "Metal5", 19.5, 21.0, 20.5, VDDA_Y + 0.3)
    cap_bottom(drawing, cell, 20.0, VDDA_Y)

    cbn = place(cell, drawing.pcell("cmim", w="6u", l="6u"), 0.8, 14.5)
    cap_top(drawing, cell, cbn, 2.2, CAP_VIA_Y)
    wire(drawing, cell, "Metal1", [(vbn_x, CAP_VIA_Y), (2.2, CAP_VIA_Y)])
    rect(drawing, cell, "Metal5", -0.9, 16.6, 0.5, 17.4)
    cap_bottom(drawing, cell, VSS_EDGE, 17.0)

    # put the vbl filter next to XMl1
    cbl = place(cell, drawing.pcell("cmim", w="5u", l="5u"), 33.0, 27.0)
    cap_top(drawing, cell, cbl, 37.17, 33.7)
    wire(drawing, cell, "Metal1", [(37.17, 33.7), (39.25, 33.7)])
    rect(drawing, cell, "Metal5", 21.7, 26.6, 33.0, 27.4)
    cap_bottom(drawing, cell, 22.0, 27.0)

    # label the ports on Metal2, vbp and vbn left, vbl and vkt right
    for net in ("vbp", "vbn"):
        label(drawing, cell, "Metal2", net, LEFT + 0.2, TRACK[net])
    for net in ("vbl", "vkt"):
        label(drawing, cell, "Metal2", net, RIGHT - 0.2, TRACK[net])
    via(drawing, cell, "Metal2", LEFT + 0.3, VDDA_Y)
    label(drawing, cell, "Metal2", "vdda", LEFT + 0.3, VDDA_Y)
    via(drawing, cell, "Metal2", LEFT + 0.3, VSS_Y)
    label(drawing, cell, "Metal2", "vss", LEFT + 0.3, VSS_Y)
    return cell

# Auto-zeroed comparator with a clocked latch

import pya

from kit import label, place, rect, shapes_of, via, via_stack, wire

# NMOS row with its gates below, PMOS row flipped above with its gates on top,
# and the drains and sources meeting on Metal2 tracks in the channel between
ROW2_TOP = 12.1
PAD_OFFSET = 0.65
TRACK = {k: 2.6 + 0.65 * k for k in range(11)}
BOTTOM_BUS = {k: -1.4 - 0.65 * k for k in range(6)}
TOP_BUS = {k: ROW2_TOP + 1.4 + 0.65 * k for k in range(6)}
BOTTOM = BOTTOM_BUS[5] - 0.75
TOP = TOP_BUS[5] + 0.45

# capacitor array, unit pitch and the slot of Cth
UNIT = 1.58
PITCH = 3.0
ARRAY_Y = -1.0
CTH_SLOT = (3, 1)

# columns of the phase ports and of their jumpers to the top buses
PORT_X = {net: 13.5 + 0.7 * k for k, net in enumerate(["az1", "az1_n", "az2", "az2_n", "en", "en_n"])}
PHASE_BUS = {"az1": 0, "az1_n": 1, "az2": 2, "az2_n": 3, "en": 4, "en_n": 5}
KICK_RISER_X = 12.5

# left edges of the device groups, and the latch's axis
THRESHOLD_X = 18.0
SWITCH_PITCH = 1.31
STAGE1_X = 26.8
LOAD_X = 29.6
REFERENCE_X = 35.6
AXIS = 50.4
RIGHT = AXIS + 15.9


class Device:
    """A placed transistor: its Metal1 strips and gate fingers in the parent's um."""

    def __init__(self, drawing, instance, row):
        self.row = row
        self.strips = [strip.bbox() for strip in shapes_of(drawing, instance, "Metal1")]
        self.strips.sort(key=lambda b: b.left)
        self.gates = sorted((g.bbox() for g in shapes_of(drawing, instance, "GatPoly")), key=lambda b: b.left)

    def strip_x(self, index):
        b = self.strips[index]
        return (b.left + b.right) / 2000

    def strip_end(self, index):
        b = self.strips[index]
        return b.top / 1000 - 0.1 if self.row == 1 else b.bottom / 1000 + 0.1


class Wiring:
    """Channel tracks and gate buses, each drawn once across the points it serves."""

    def __init__(self, drawing, cell):
        self.drawing = drawing
        self.cell = cell
        self.lines = {}

    def reach(self, layer, net, y, x):
        self.lines.setdefault((layer, net, round(y, 3)), []).append(x)

    def draw(self):
        for (layer, net, y), xs in self.lines.items():
            if max(xs) - min(xs) > 1e-6:
                wire(self.drawing, self.cell, layer, [(min(xs), y), (max(xs), y)], width=0.4)


def device(drawing, cell, kind, w, l, x, row, ng=1, mirror=False):
    pcell = drawing.pcell(kind, w=w, l=l, ng=ng)
    width = pya.Region(pcell.begin_shapes_rec(drawing.layer("Activ"))).bbox().width() / 1000
    if row == 1:
        instance = place(cell, pcell, x + width, 0, rotation=2, mirror=True) if mirror else place(cell, pcell, x, 0)
    else:
        instance = place(cell, pcell, x + width, ROW2_TOP, rotation=2) if mirror else place(cell, pcell, x, ROW2_TOP, mirror=True)
    return Device(drawing, instance, row)


def small_via(drawing, cell, x, y):
    """Via1 with 0.31 um pads, for gate pads next to device strips."""
    rect(drawing, cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(drawing, cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    rect(drawing, cell, "Metal2", x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def gate_pad(drawing, cell, dev, finger=0):
    """Contacted poly pad beyond the outer end of a gate finger; returns its centre."""
    gate = dev.gates[finger]
    x = (gate.left + gate.right) / 2000
    left, right = gate.left / 1000, gate.right / 1000
    if dev.row == 1:
        y = -PAD_OFFSET
        rect(drawing, cell, "GatPoly", left, y, right, gate.bottom / 1000 + 0.05)
    else:
        y = ROW2_TOP + PAD_OFFSET
        rect(drawing, cell, "GatPoly", left, gate.top / 1000 - 0.05, right, y)
    rect(drawing, cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(drawing, cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    small_via(drawing, cell, x, y)
    return x, y


def gate_to_bus(drawing, cell, wiring, dev, net, bus_y, finger=0):
    x, y = gate_pad(drawing, cell, dev, finger)
    wire(drawing, cell, "Metal2", [(x, y), (x, bus_y)])
    via(drawing, cell, "Metal2", x, bus_y)
    wiring.reach("Metal1", net, bus_y, x)
    return x


def gate_drop(drawing, cell, dev, y):
    """A gate pad dropped to a bus level drawn by its caller; returns the pad's x."""
    x, pad_y = gate_pad(drawing, cell, dev)
    wire(drawing, cell, "Metal2", [(x, pad_y), (x, y)])
    via(drawing, cell, "Metal2", x, y)
    return x


def strip_to_track(drawing, cell, wiring, dev, index, net, k):
    x = dev.strip_x(index)
    wire(drawing, cell, "Metal1", [(x, dev.strip_end(index)), (x, TRACK[k])])
    via(drawing, cell, "Metal2", x, TRACK[k])
    wiring.reach("Metal2", net, TRACK[k], x)


def connect(drawing, cell, wiring, dev, nets, gate=None):
    """Strips to their channel tracks, given as (net, track) from left to right, and the gate to its bus."""
    for index, (net, k) in enumerate(nets):
        strip_to_track(drawing, cell, wiring, dev, index, net, k)

    # bridge the pads of a dummy whose strips share a net, to avoid a notch
    for index in range(len(nets) - 1):
        if nets[index] == nets[index + 1]:
            rect(drawing, cell, "Metal1", dev.strip_x(index), TRACK[nets[index][1]] - 0.2,
                 dev.strip_x(index + 1), TRACK[nets[index][1]] + 0.2)
    if gate:
        net, bus = gate
        bus_y = BOTTOM_BUS[bus] if dev.row == 1 else TOP_BUS[bus]
        for finger in range(len(dev.gates)):
            gate_to_bus(drawing, cell, wiring, dev, net, bus_y, finger)


def jumper(drawing, cell, wiring, x, ends):
    """A Metal3 riser at x through ends given as (layer, net, y), each with its vias."""
    ys = [y for _, _, y in ends]
    wire(drawing, cell, "Metal3", [(x, min(ys)), (x, max(ys))])
    for layer, net, y in ends:
        if layer == "Metal1":
            via(drawing, cell, "Metal2", x, y)
        if layer != "Metal3":
            via(drawing, cell, "Metal3", x, y)
        if net:
            wiring.reach(layer, net, y, x)


def capacitor_array(drawing, cell):
    """Fifteen Cc units and Cth on one unit pitch, with Ckick above; returns the sheet's right edge."""
    unit = drawing.pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    for column in range(4):
        for row in range(4):
            place(cell, unit, 0.6 + column * PITCH, ARRAY_Y + 0.6 + row * PITCH)

    # join the Cc bottom plates on in around Cth
    edge = PITCH - 0.22
    y0 = ARRAY_Y
    rect(drawing, cell, "Metal5", 0, y0, 2 * PITCH + edge, y0 + 3 * PITCH + edge)
    rect(drawing, cell, "Metal5", 2 * PITCH, y0, 3 * PITCH + edge, y0 + edge)
    rect(drawing, cell, "Metal5", 2 * PITCH, y0 + 2 * PITCH, 3 * PITCH + edge, y0 + 3 * PITCH + edge)

    # Cover every unit's top plate with one TopMetal1 sheet, so that each unit
    # sees the same stray capacitance to its bottom plate and the Cth to Cc
    # ratio holds.
    low, high = 0.6 - 0.03, 3 * PITCH + 0.6 + UNIT + 0.03
    rect(drawing, cell, "TopMetal1", low, y0 + low, high, y0 + high)
    return high


def kick_capacitor(drawing, cell, side):
    """Ckick above the array, top plate on in and bottom plate on plate_kick."""
    bottom = ARRAY_Y + 3 * PITCH + 0.6 + UNIT + 0.03 + 1.64 + 0.1
    left = 3 * PITCH + 0.6
    place(cell, drawing.pcell("cmim", w=f"{side}u", l=f"{side}u"), left, bottom)

    # join the top plate to the Cc bottom plates beside it, clear of the array's sheet
    cover = max(side + 0.06, 1.64)
    stack_x = left - 1.48
    rect(drawing, cell, "TopMetal1", stack_x - 0.6, bottom - 0.03, left - 0.03 + cover, bottom - 0.03 + cover)
    rect(drawing, cell, "Metal5", stack_x - 0.62, ARRAY_Y + 3 * PITCH, stack_x + 0.63, bottom + 1.0)
    via_stack(drawing, cell, "Metal5", "TopMetal1", stack_x, bottom + 0.8)

    # lead the bottom plate right to its riser
    plate_y = bottom + 0.3
    rect(drawing, cell, "Metal5", left, plate_y - 0.3, KICK_RISER_X + 0.3, plate_y + 0.3)
    via_stack(drawing, cell, "Metal3", "Metal5", KICK_RISER_X, plate_y)
    return plate_y


def shunt_capacitor(drawing, cell, wiring, side, left, bottom, riser_x, net, vss_x):
    """A MIM from net to vss over the devices, its top plate reached by the riser at riser_x."""
    place(cell, drawing.pcell("cmim", w=f"{side}u", l=f"{side}u"), left, bottom)

    # top plate up to a stack beyond the bottom plate, down the riser to the track
    stack_y = bottom + side + 0.6 + 0.21 + 0.45
    rect(drawing, cell, "TopMetal1", min(left - 0.03, riser_x - 0.82), bottom - 0.03,
         max(left + side + 0.03, riser_x + 0.82), stack_y + 0.82)
    via_stack(drawing, cell, "Metal3", "Metal5", riser_x, stack_y)
    via_stack(drawing, cell, "Metal5", "TopMetal1", riser_x, stack_y)

    # bottom plate down to the vss shield
    shield = TRACK[2]
    rect(drawing, cell, "Metal5", vss_x - 0.3, shield - 0.3, vss_x + 0.3, bottom - 0.3)
    via_stack(drawing, cell, "Metal2", "Metal5", vss_x, shield)
    wiring.reach("Metal2", "vss", shield, vss_x)
    return stack_y


def draw(drawing):
    cell = drawing.new_cell("comparator")
    wiring = Wiring(drawing, cell)
    nmos = lambda w, l, x, **kw: device(drawing, cell, "nmos", w, l, x, 1, **kw)
    pmos = lambda w, l, x, **kw: device(drawing, cell, "pmos", w, l, x, 2, **kw)
    link = lambda dev, nets, gate=None: connect(drawing, cell, wiring, dev, nets, gate)

    # place Cc, Cth and Ckick
    sheet_right = capacitor_array(drawing, cell)
    kick_y = kick_capacitor(drawing, cell, 2.1)

    # Cth's plate and Ckick's plate out to their tracks
    cth_right = CTH_SLOT[0] * PITCH + PITCH - 0.22
    via_stack(drawing, cell, "Metal2", "Metal5", cth_right - 0.3, TRACK[3])
    wiring.reach("Metal2", "plate", TRACK[3], cth_right - 0.3)
    jumper(drawing, cell, wiring, KICK_RISER_X, [("Metal2", "plate_kick", TRACK[4]), ("Metal3", None, kick_y)])

    # threshold line enable and plate switches, NMOS under PMOS of the same nets
    p = [THRESHOLD_X + SWITCH_PITCH * k for k in range(6)]
    link(nmos("0.3u", "0.13u", p[0]), [("vth", 1), ("vth_en", 2)], ("en", 4))
    link(pmos("0.3u", "0.13u", p[0]), [("vth", 1), ("vth_en", 2)], ("en_n", 4))
    link(nmos("0.3u", "0.13u", p[1]), [("vth_en", 2), ("vss", 0)], ("en_n", 5))
    link(nmos("0.3u", "0.13u", p[2]), [("vth_en", 2), ("plate", 3)], ("az2", 2))
    link(pmos("0.3u", "0.13u", p[2]), [("vth_en", 2), ("plate", 3)], ("az2_n", 3))
    link(nmos("0.3u", "0.13u", p[3]), [("plate", 3), ("vss", 0)], ("az2_n", 3))
    link(nmos("0.3u", "0.13u", p[4]), [("vth_en", 2), ("plate_kick", 4)], ("az2_n", 3))
    link(pmos("0.3u", "0.13u", p[4]), [("vth_en", 2), ("plate_kick", 4)], ("az2", 2))
    link(nmos("0.3u", "0.13u", p[5]), [("plate_kick", 4), ("vss", 0)], ("az2", 2))

    # zero switch and dummies at a, and the same at b
    for left, node, k, phase in ((STAGE1_X, "a", 2, "az1"), (REFERENCE_X, "b", 3, "az2")):
        phase_n = phase + "_n"
        dummy_x = left + SWITCH_PITCH
        link(nmos("0.3u", "0.13u", left), [("out1", 1), (node, k)], (phase, PHASE_BUS[phase]))
        link(pmos("0.3u", "0.13u", left), [("out1", 1), (node, k)], (phase_n, PHASE_BUS[phase_n]))
        link(nmos("0.15u", "0.13u", dummy_x), [(node, k), (node, k)], (phase_n, PHASE_BUS[phase_n]))
        link(pmos("0.15u", "0.13u", dummy_x), [(node, k), (node, k)], (phase, PHASE_BUS[phase]))

    # stage 1: L1 over M1, their out1 strips in line
    link(pmos("5u", "2u", LOAD_X, ng=2), [("vdda", 10), ("out1", 1), ("vdda", 10)], ("vbp", 5))
    m1 = nmos("2u", "0.5u", LOAD_X + 2.38)
    link(m1, [("out1", 1), ("vss", 0)])
    gate_x, gate_y = gate_pad(drawing, cell, m1)
    jumper(drawing, cell, wiring, gate_x, [("Metal2", None, gate_y), ("Metal2", "a", TRACK[2])])

    # a up to the Cc top plates
    a_x = STAGE1_X + 2.5
    via_stack(drawing, cell, "Metal2", "Metal5", a_x, TRACK[2])
    via_stack(drawing, cell, "Metal5", "TopMetal1", a_x, TRACK[2])
    wiring.reach("Metal2", "a", TRACK[2], a_x)
    rect(drawing, cell, "TopMetal1", sheet_right - 1.0, TRACK[2] - 0.82, a_x + 0.82, TRACK[2] + 0.82)

    # latch halves, mirror images about the axis
    halves = {}
    for side in (1, -1):
        mirror = side < 0
        own = "2" if side > 0 else "1"
        entry = "b" if side > 0 else "out1"
        entry_track = 3 if side > 0 else 1
        out = "out" if side > 0 else "dummy"

        def at(offset, width):
            return AXIS + offset if side > 0 else AXIS - offset - width

        def order(nets):
            return nets if side > 0 else list(reversed(nets))

        link(nmos("0.3u", "0.13u", at(1.2, 0.81), mirror=mirror), order([(entry, entry_track), ("g" + own, 4)]), ("strobe_n", 1))
        link(pmos("2u", "0.2u", at(1.2, 0.88), mirror=mirror), order([("tail", 8), ("x" + own, 5)]), ("g" + own, 0))
        link(nmos("0.15u", "0.13u", at(2.8, 0.87), mirror=mirror), order([("x" + own, 5), ("vss", 0)]), ("strobe_n", 1))
        link(nmos("0.15u", "0.13u", at(6.0, 0.87), mirror=mirror), order([("o" + own, 6), ("vss", 0)]), ("strobe_n", 1))
        devices = {
            "pair_p": pmos("0.5u", "0.2u", at(2.8, 0.88), mirror=mirror),
            "pair_n": nmos("0.5u", "0.2u", at(4.4, 0.88), mirror=mirror),
            "inverter_p": pmos("0.3u", "0.13u", at(7.6, 0.81), mirror=mirror),
            "inverter_n": nmos("0.6u", "0.13u", at(7.6, 0.81), mirror=mirror),
        }
        link(devices["pair_p"], order([("x" + own, 5), ("o" + own, 6)]))
        link(devices["pair_n"], order([("vss", 0), ("o" + own, 6)]))
        link(devices["inverter_p"], order([(out, 7), ("vddd", 9)]))
        link(devices["inverter_n"], order([(out, 7), ("vss", 0)]))
        halves[side] = devices

        # g up to the input gate and its capacitor
        g_x = AXIS + side * 2.44
        g_left = AXIS + 1.84 if side > 0 else AXIS - 1.84 - 2.2
        stack_y = shunt_capacitor(drawing, cell, wiring, 2.2, g_left, 4.7, g_x, "g" + own, AXIS + side * 4.34)
        jumper(drawing, cell, wiring, g_x, [("Metal2", "g" + own, TRACK[4]), ("Metal3", None, stack_y), ("Metal1", "g" + own, TOP_BUS[0])])

    # The outputs cross over on their own bus levels, so that o1 and o2 never
    # share a level where both span the axis. Each output rises beside the
    # axis, with a vss shield on the axis between the two risers.
    cross_levels = {1: (BOTTOM_BUS[2], TOP_BUS[2]), -1: (BOTTOM_BUS[0], TOP_BUS[4])}
    for side in (1, -1):
        net = "o2" if side > 0 else "o1"
        bottom_y, top_y = cross_levels[side]
        riser_x = AXIS + side * 0.9
        jumper(drawing, cell, wiring, riser_x, [("Metal1", None, bottom_y), ("Metal2", net, TRACK[6]), ("Metal1", None, top_y)])
        for name, y in (("pair_n", bottom_y), ("pair_p", top_y)):
            gate_x = gate_drop(drawing, cell, halves[-side][name], y)
            wire(drawing, cell, "Metal1", [(riser_x, y), (gate_x, y)], width=0.4)

        # feed its own inverter from a second riser on short stubs
        stub_x = AXIS + side * 7.2
        jumper(drawing, cell, wiring, stub_x, [("Metal1", None, BOTTOM_BUS[0]), ("Metal2", net, TRACK[6]), ("Metal1", None, TOP_BUS[0])])
        for name, y in (("inverter_n", BOTTOM_BUS[0]), ("inverter_p", TOP_BUS[0])):
            gate_x = gate_drop(drawing, cell, halves[side][name], y)
            wire(drawing, cell, "Metal1", [(stub_x, y), (gate_x, y)], width=0.4)

    # Run strobe_n and strobe_tail as far left as right of the crossing, so
    # that both outputs see the same length of each beside their buses.
    wiring.reach("Metal1", "strobe_n", BOTTOM_BUS[1], AXIS - 8.2)
    wiring.reach("Metal1", "strobe_tail", TOP_BUS[3], AXIS - 2.6)

    # shield b from the outputs' tracks with vss on both sides
    for side in (1, -1):
        strip_x = AXIS + side * 4.55
        wire(drawing, cell, "Metal1", [(strip_x, TRACK[0]), (strip_x, TRACK[5])])
        for k, inner in ((4, 3.15), (5, 3.6)):
            via(drawing, cell, "Metal2", strip_x, TRACK[k])
            wire(drawing, cell, "Metal2", [(AXIS + side * inner, TRACK[k]), (AXIS + side * 8.4, TRACK[k])], width=0.4)
    wiring.reach("Metal2", "vss", TRACK[2], AXIS + 8.6)

    # Carry b and out1 on past the right half, so that o2's drains cross them
    # as often as o1's do on the left and neither input takes more kick.
    wiring.reach("Metal2", "b", TRACK[3], AXIS + 7.6)
    wiring.reach("Metal2", "out1", TRACK[1], AXIS + 5.5)

    # shield the input gates' risers from the outputs' risers with vddd
    for side in (1, -1):
        wire(drawing, cell, "Metal3", [(AXIS + side * 1.5, TRACK[4] - 0.3), (AXIS + side * 1.5, TOP_BUS[0] + 0.3)])
        via(drawing, cell, "Metal3", AXIS + side * 1.5, TRACK[9])

    # shield the outputs' risers from each other with vss on the axis
    wire(drawing, cell, "Metal3", [(AXIS, BOTTOM_BUS[2]), (AXIS, TOP_BUS[4])])
    for k in (0, 2):
        via(drawing, cell, "Metal3", AXIS, TRACK[k])

    # tail device on the axis
    link(pmos("2u", "0.13u", AXIS - 0.405), [("tail", 8), ("vddd", 9)], ("strobe_tail", 3))

    # enable of the tail's gate, beyond the right half
    enable_x = AXIS + 10.0
    link(nmos("0.3u", "0.13u", enable_x), [("strobe_tail", 5), ("strobe_n", 4)], ("en", 4))
    link(pmos("0.3u", "0.13u", enable_x), [("strobe_tail", 5), ("strobe_n", 4)], ("en_n", 5))
    link(pmos("0.3u", "0.13u", enable_x + 1.6), [("strobe_tail", 5), ("vddd", 9)], ("en", 4))
    jumper(drawing, cell, wiring, enable_x - 0.55, [("Metal2", "strobe_tail", TRACK[5]), ("Metal1", "strobe_tail", TOP_BUS[3])])
    jumper(drawing, cell, wiring, enable_x - 0.4, [("Metal1", "strobe_n", BOTTOM_BUS[1]), ("Metal2", "strobe_n", TRACK[4])])
    jumper(drawing, cell, wiring, enable_x + 3.6, [("Metal1", "en", BOTTOM_BUS[4]), ("Metal1", "en", TOP_BUS[4])])
    jumper(drawing, cell, wiring, enable_x + 4.3, [("Metal1", "en_n", BOTTOM_BUS[5]), ("Metal1", "en_n", TOP_BUS[5])])

    # Cb over the reference switches, its bottom plate on the shield
    b_x = REFERENCE_X + 3.4
    stack_y = shunt_capacitor(drawing, cell, wiring, 3.6, REFERENCE_X + 0.2, 3.7 + 0.6, b_x, "b", REFERENCE_X - 0.3)
    jumper(drawing, cell, wiring, b_x, [("Metal2", "b", TRACK[3]), ("Metal3", None, stack_y)])

    # phases from their ports up to the PMOS buses
    for net, x in PORT_X.items():
        bus = PHASE_BUS[net]
        wire(drawing, cell, "Metal2", [(x, BOTTOM_BUS[bus]), (x, BOTTOM + 0.1)])
        via(drawing, cell, "Metal2", x, BOTTOM_BUS[bus])
        wiring.reach("Metal1", net, BOTTOM_BUS[bus], x)
        label(drawing, cell, "Metal2", net, x, BOTTOM + 0.15, size=0.2)
        top = {"az1": 0, "az1_n": 1, "az2": 2, "az2_n": 3, "en_n": 4}.get(net)
        if top is not None:
            jumper(drawing, cell, wiring, x, [("Metal1", net, BOTTOM_BUS[bus]), ("Metal1", net, TOP_BUS[top])])

        # Widen the short drop from the lowest bus on Metal2 and Metal3, so that
        # the via pads of the level above leave no notch against the bus via.
        if bus == 5:
            for metal in ("Metal2", "Metal3"):
                rect(drawing, cell, metal, x - 0.2, BOTTOM + 0.1, x + 0.2, BOTTOM_BUS[bus])

    # strobe_n and out on the bottom edge
    wire(drawing, cell, "Metal2", [(AXIS, BOTTOM_BUS[1]), (AXIS, BOTTOM + 0.1)])
    via(drawing, cell, "Metal2", AXIS, BOTTOM_BUS[1])
    wiring.reach("Metal1", "strobe_n", BOTTOM_BUS[1], AXIS)
    label(drawing, cell, "Metal2", "strobe_n", AXIS, BOTTOM + 0.15, size=0.2)
    out_x = AXIS + 8.85
    jumper(drawing, cell, wiring, out_x, [("Metal2", "out", TRACK[7]), ("Metal2", None, BOTTOM + 0.25)])
    label(drawing, cell, "Metal2", "out", out_x, BOTTOM + 0.25, size=0.2)

    # vbp up from the first L1 finger to the top edge, vbn a bare stub beside it
    vbp_x = LOAD_X + 1.34
    wire(drawing, cell, "Metal2", [(vbp_x, TOP_BUS[5]), (vbp_x, TOP)])
    label(drawing, cell, "Metal2", "vbp", vbp_x, TOP - 0.15, size=0.2)
    wire(drawing, cell, "Metal2", [(vbp_x + 1.0, TOP - 0.8), (vbp_x + 1.0, TOP)])
    label(drawing, cell, "Metal2", "vbn", vbp_x + 1.0, TOP - 0.15, size=0.2)

    # one well for each PMOS supply, with pSD over each PMOS group
    low = ROW2_TOP - 2.5 - 0.31
    vdda_right = REFERENCE_X + SWITCH_PITCH + 0.87 + 0.31
    vddd_left, vddd_right = AXIS - 8.41 - 0.31, AXIS + 12.41 + 0.31
    rect(drawing, cell, "NWell", THRESHOLD_X - 0.31, low, vdda_right, ROW2_TOP + 0.31)
    rect(drawing, cell, "NWell", vddd_left, low, vddd_right, ROW2_TOP + 0.31)
    for left, right in ((THRESHOLD_X, THRESHOLD_X + 4 * SWITCH_PITCH + 0.81), (STAGE1_X, REFERENCE_X + SWITCH_PITCH + 0.87),
                        (AXIS - 3.68, AXIS + 3.68), (AXIS + 10.0, AXIS + 12.41)):
        rect(drawing, cell, "pSD", left - 0.18, ROW2_TOP - 2.5 - 0.3, right + 0.18, ROW2_TOP + 0.3)

    # Give each well tie a square of well reaching 1.6 um past it, so that the
    # buried layer that the deck derives from a wide well holds the tie's own.
    ntap = drawing.pcell("ntap1", w="1u", l="1u")
    tie_y = ROW2_TOP - 1.2
    for x, net, k in ((STAGE1_X - 1.9, "vdda", 10), (AXIS + 5.14, "vddd", 9), (AXIS - 6.14, "vddd", 9)):
        place(cell, ntap, x, tie_y)
        rect(drawing, cell, "NWell", x - 1.6, min(low, tie_y - 1.6), x + 2.6, tie_y + 2.6)
        wire(drawing, cell, "Metal1", [(x + 0.5, tie_y + 0.2), (x + 0.5, TRACK[k])], width=0.3)
        via(drawing, cell, "Metal2", x + 0.5, TRACK[k])
        wiring.reach("Metal2", net, TRACK[k], x + 0.5)
    ptap = drawing.pcell("ptap1", w="1u", l="1u")
    for x in (PORT_X["az1"] - 0.2, REFERENCE_X + 3.0, RIGHT - 2.0):
        place(cell, ptap, x, 0.0)
        wire(drawing, cell, "Metal1", [(x + 0.5, 0.9), (x + 0.5, TRACK[0])], width=0.3)
        via(drawing, cell, "Metal2", x + 0.5, TRACK[0])
        wiring.reach("Metal2", "vss", TRACK[0], x + 0.5)

    # run the shield beside out1 and b, and the supplies, to the right edge
    shield_x = REFERENCE_X - 0.9
    wiring.reach("Metal2", "vss", TRACK[2], shield_x)
    wire(drawing, cell, "Metal1", [(shield_x, TRACK[2]), (shield_x, TRACK[0])])
    via(drawing, cell, "Metal2", shield_x, TRACK[2])
    via(drawing, cell, "Metal2", shield_x, TRACK[0])
    for net, k in (("vss", 0), ("vddd", 9), ("vdda", 10)):
        wiring.reach("Metal2", net, TRACK[k], RIGHT - 0.3)
        label(drawing, cell, "Metal2", net, RIGHT - 0.3, TRACK[k])

    # vth and in on the left edge
    wiring.reach("Metal2", "vth", TRACK[1], 0.3)
    label(drawing, cell, "Metal2", "vth", 0.3, TRACK[1], size=0.2)
    in_y = ARRAY_Y + 3 * PITCH + 1.5
    via_stack(drawing, cell, "Metal2", "Metal5", 0.3, in_y)
    rect(drawing, cell, "Metal2", 0.0, in_y - 0.2, 0.6, in_y + 0.2)
    label(drawing, cell, "Metal2", "in", 0.3, in_y, size=0.2)

    wiring.draw()
    return cell

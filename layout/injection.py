# Injection switch

from kit import label, place, rect, shapes_of, via, wire

# rows and columns, in um
ENABLE_Y = -0.5
HOLD_Y = 0.75
PMOS_Y = 1.0
TIE_Y = 1.6
ENABLE_N_Y = 1.75
PORT_Y = -0.85
ENABLE_X = -0.6


def gate_pad(drawing, cell, device, y):
    """Gate-wide poly neck to a contacted pad at y, with Via1 up to Metal2."""
    # Keep the wide pad clear of the contact ends of a 0.15 um device.
    gate = shapes_of(drawing, device, "GatPoly")[0].bbox()
    x = (gate.left + gate.right) / 2000
    if y > gate.top / 1000:
        end = gate.top / 1000 - 0.05
    else:
        end = gate.bottom / 1000 + 0.05
    rect(drawing, cell, "GatPoly", gate.left / 1000, end, gate.right / 1000, y)
    rect(drawing, cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(drawing, cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    via(drawing, cell, "Metal2", x, y)
    return x


def draw(drawing):
    cell = drawing.new_cell("injection")

    # transmission gate in one column, hold switch beside the NMOS
    pass_n = place(cell, drawing.pcell("nmos", w="0.3u", l="0.13u", ng=1), 0, 0)
    pass_p = place(cell, drawing.pcell("pmos", w="0.3u", l="0.13u", ng=1), 0, PMOS_Y)
    hold = place(cell, drawing.pcell("nmos", w="0.15u", l="0.13u", ng=1), 1.1, 0)

    # join cal_line on the left strips and cal on the right ones
    wire(drawing, cell, "Metal1", [(0.15, 0.15), (0.15, PMOS_Y + 0.15)])
    wire(drawing, cell, "Metal1", [(0.66, 0.15), (0.66, PMOS_Y + 0.15)])
    rect(drawing, cell, "Metal1", 0.58, -0.05, 1.33, 0.35)

    # well tie on vdda, joined to the PMOS well
    # Keep the tie above the PMOS, because its buried layer must stay 1 um from
    # the NMOS diffusion.
    place(cell, drawing.pcell("ntap1", w="1u", l="1u"), -1.6, TIE_Y)
    rect(drawing, cell, "NWell", -1.84, PMOS_Y - 0.01, 0.0, PMOS_Y + 0.61)

    # substrate tie on the hold source
    place(cell, drawing.pcell("ptap1", w="1u", l="1u"), 2.3, -0.35)
    rect(drawing, cell, "Metal1", 1.82, 0.04, 2.6, 0.26)

    # enable to the NMOS gate, enable_n to the PMOS and hold gates
    enable_x = gate_pad(drawing, cell, pass_n, ENABLE_Y)
    wire(drawing, cell, "Metal2", [(enable_x, ENABLE_Y), (ENABLE_X, ENABLE_Y)])
    p_x = gate_pad(drawing, cell, pass_p, ENABLE_N_Y)
    hold_x = gate_pad(drawing, cell, hold, HOLD_Y)
    wire(drawing, cell, "Metal2", [(hold_x, HOLD_Y), (hold_x, ENABLE_N_Y), (p_x, ENABLE_N_Y)])

    # ports
    via(drawing, cell, "Metal2", 0.15, 0.65)
    label(drawing, cell, "Metal2", "cal_line", 0.15, 0.65)
    via(drawing, cell, "Metal2", 0.95, 0.15)
    wire(drawing, cell, "Metal2", [(0.95, 0.15), (0.95, PORT_Y)])
    label(drawing, cell, "Metal2", "cal", 0.95, PORT_Y, size=0.2)
    label(drawing, cell, "Metal2", "enable", ENABLE_X, ENABLE_Y)
    label(drawing, cell, "Metal2", "enable_n", 1.0, ENABLE_N_Y)
    via(drawing, cell, "Metal2", -1.1, TIE_Y + 0.5)
    label(drawing, cell, "Metal2", "vdda", -1.1, TIE_Y + 0.5)
    via(drawing, cell, "Metal2", 2.8, 0.15)
    label(drawing, cell, "Metal2", "vss", 2.8, 0.15)
    return cell

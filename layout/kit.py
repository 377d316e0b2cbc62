# Drawing helpers on the SG13G2 kit

import os

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}

# metal widths and via sizes of the stack, in um
METAL_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2}
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}
METAL_BELOW = {"Metal2": "Metal1", "Metal3": "Metal2", "Metal4": "Metal3", "Metal5": "Metal4"}
STANDARD_CELLS = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
)


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Drawing:
    """One layout with the kit's PCell library and standard cells."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.indexes = {}
        self.cells = {}

    def layer(self, name):
        if name not in self.indexes:
            number, datatype = LAYERS[name]
            self.indexes[name] = self.layout.layer(number, datatype)
        return self.indexes[name]

    def new_cell(self, name):
        cell = self.layout.create_cell(name)
        self.cells[name] = cell
        return cell

    def pcell(self, name, **params):
        strings = {key: value if isinstance(value, int) else str(value) for key, value in params.items()}
        cell = self.layout.create_cell(name, "SG13_dev", strings)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        return cell

    def standard_cell(self, name):
        if name in self.cells:
            return self.cells[name]
        source = pya.Layout()
        source.read(STANDARD_CELLS)
        found = source.cell(name)
        if found is None:
            raise RuntimeError(f"the kit has no standard cell {name}")
        cell = self.layout.create_cell(name)
        cell.copy_tree(found)
        self.cells[name] = cell
        return cell

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


def place(parent, child, x, y, rotation=0, mirror=False):
    transform = pya.Trans(rotation, mirror, um(x), um(y))
    return parent.insert(pya.CellInstArray(child.cell_index(), transform))


def shapes_of(drawing, instance, layer):
    """Merged shapes of one layer of a placed instance, in the parent's units."""
    region = pya.Region(instance.cell.begin_shapes_rec(drawing.layer(layer)))
    region.transform(instance.trans)
    return sorted(region.merged().each(), key=lambda p: (p.bbox().left, p.bbox().bottom))


def rect(drawing, cell, layer, x1, y1, x2, y2):
    cell.shapes(drawing.layer(layer)).insert(box(x1, y1, x2, y2))


def wire(drawing, cell, layer, points, width=None):
    """A Manhattan path with square ends, given as um points."""
    width = width or METAL_WIDTH[layer]
    path = pya.Path([pya.Point(um(x), um(y)) for x, y in points], um(width), um(width / 2), um(width / 2))
    cell.shapes(drawing.layer(layer)).insert(path)


def via(drawing, cell, top, x, y, columns=1, rows=1):
    """A via array from the metal below up to top, centred on x, y."""
    below = METAL_BELOW[top]
    cut = VIA_BELOW[top]
    size, space = 0.19, 0.22
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    for column in range(columns):
        for row in range(rows):
            left = x - width / 2 + column * (size + space)
            bottom = y - height / 2 + row * (size + space)
            rect(drawing, cell, cut, left, bottom, left + size, bottom + size)
    # pads of 0.4 um meet the minimum metal areas
    half_x = max(width / 2 + 0.05, 0.2)
    half_y = max(height / 2 + 0.05, 0.2)
    rect(drawing, cell, below, x - half_x, y - half_y, x + half_x, y + half_y)
    rect(drawing, cell, top, x - half_x, y - half_y, x + half_x, y + half_y)


def label(drawing, cell, metal, text, x, y, size=0.3):
    """A port: a pin shape and its text on the metal at x, y."""
    rect(drawing, cell, metal + ".pin", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.shapes(drawing.layer(metal + ".text")).insert(pya.Text(text, pya.Trans(um(x), um(y))))
    rect(drawing, cell, metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def gate_contact(drawing, cell, gate, side="top", extend=0.0):
    """Poly pad with one contact beyond the end of a gate finger; returns its Metal1 box."""
    g = gate.bbox()
    x = (g.left + g.right) / 2000
    if side == "top":
        y = g.top / 1000 + 0.14 + extend
        poly = (x - 0.15, g.top / 1000 - 0.05, x + 0.15, y + 0.15)
    else:
        y = g.bottom / 1000 - 0.14 - extend
        poly = (x - 0.15, y - 0.15, x + 0.15, g.bottom / 1000 + 0.05)
    rect(drawing, cell, "GatPoly", *poly)
    rect(drawing, cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(drawing, cell, "Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    return x, y


def via_stack(drawing, cell, bottom, top, x, y, columns=1, rows=1):
    """The kit's via stack PCell from bottom to top metal, centred on x, y."""
    if top == "TopMetal1":
        params = {"b_layer": bottom, "t_layer": top, "vt1_columns": columns, "vt1_rows": rows}
    else:
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
    stack_cell = drawing.layout.create_cell("via_stack", "SG13_dev", params)
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
    for metal in order[order.index(bottom) + 1:order.index(top)]:
        if metal != "Metal5" or top != "TopMetal1":
            rect(drawing, cell, metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return place(cell, stack_cell, x, y)

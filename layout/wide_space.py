# Wide-metal space rules of the SG13G2 layout rules, on each drawn block
#
# The kit's DRC deck, as the sign-off runs it, checks these rules as a
# separation between a metal layer and its own wide part; that form reports
# nothing for two wide Metal5 plates 0.22 um apart, so this check stands in
# for them, as a space check whose edge pairs are kept where one side lies on
# the metal's wide part. It reads each GDS named in GDS (default: every file
# in build/gds), prints each finding under the rule's name, and exits 1 on any
# finding or on a file that it can't read.
#
#   M1.e  0.22 um beside Metal1 wider than 0.3 um, over a run of more than 1 um
#   Mn.e  0.24 um beside Metal2 to Metal5 wider than 0.39 um, run over 1 um
#   M1.f, Mn.f  0.6 um beside metal wider than 10 um, run over 10 um

import glob
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import LAYERS, um

# rule, layer, minimum space, width over which it applies, run over which it applies (um)
RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for n in range(2, 6):
    RULES += [(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0), (f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0)]


def findings(layout, cell):
    """(rule, text) for each edge pair that breaks a wide-metal space rule."""
    found = []
    for rule, name, space, width, run in RULES:
        metal = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
        metal.merge()
        # the wide part, as the kit's deck takes it: what survives an opening by the width
        wide_edges = metal.sized(-um(width) // 2).sized(um(width) // 2).edges()
        pairs = metal.space_check(um(space), False, pya.Region.Euclidian, None, um(run) + 1, None)
        for pair in pairs.each():
            sides = [pya.Edges([pair.first]) & wide_edges, pya.Edges([pair.second]) & wide_edges]
            if any(side.length() > 0 for side in sides):
                box = pair.bbox().to_dtype(layout.dbu)
                x, y = box.center().x, box.center().y
                found.append((rule, f"{space} um beside {name} wider than {width} um at ({x:.2f}, {y:.2f})"))
    return found


paths = os.environ.get("GDS", "").split() or sorted(glob.glob(os.path.join("build", "gds", "*.gds")))
if not paths:
    print("wide_space: no GDS to check", file=sys.stderr)
    sys.exit(1)
failed = False
for path in paths:
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"wide_space: can't read {path}: {error}", file=sys.stderr)
        sys.exit(1)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"wide_space: {path} has {len(tops)} top cells, not one", file=sys.stderr)
        sys.exit(1)
    top = tops[0]
    found = findings(layout, top)
    for rule, text in found:
        print(f"wide_space: {top.name}: {rule}: {text}")
    print(f"wide_space: {top.name}: {len(found)} findings of {len(RULES)} rules", flush=True)
    failed = failed or bool(found)
sys.exit(1 if failed else 0)

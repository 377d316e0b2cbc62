# Build the drawn blocks into build/gds

import importlib
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import Drawing

for block in sys.argv[1:] or os.environ.get("BLOCKS", "").split():
    print(f"layout: drawing {block}", flush=True)
    drawing = Drawing()
    module = importlib.import_module(block)
    top = module.draw(drawing)
    path = os.path.join("build", "gds", f"{block}.gds")
    for cell in list(drawing.layout.each_cell()):
        if cell.is_top() and cell.cell_index() != top.cell_index():
            cell.prune_cell()
    drawing.write(path)
    print(f"layout: wrote {path}, {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um", flush=True)

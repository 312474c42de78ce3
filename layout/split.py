"""Writes each named cell of a GDS, with everything below it, to its own file: split.py TOP.gds OUTDIR CELL ..."""
import sys
from pathlib import Path

import klayout.db as db

top, out, cells = sys.argv[1], Path(sys.argv[2]), sys.argv[3:]
layout = db.Layout()
layout.read(top)
for name in cells:
    cell = layout.cell(name)
    if cell is None:
        sys.exit(f"split.py: no cell {name} in {top}")
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(out / f"{name}.gds"), options)

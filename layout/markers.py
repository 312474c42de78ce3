# Device markers that Magic does not write, added to its GDS in place: markers.py BLOCK.gds ...
import sys

import klayout.db as db

POLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
NWELL, NBULAY, DIODE, TEXT, SUBTEXT = (31, 0), (32, 0), (99, 31), (63, 0), (40, 25)


def region(cell, layer):
    return db.Region(cell.shapes(cell.layout().layer(*layer))).merged()


def mark_cell(cell):
    """Markers for what this cell draws itself, so that every level that holds the cell sees them."""
    layout = cell.layout()

    # rppd: EXTBlock 0.18 um around the resistor's poly, as the kit's PCell draws it. Magic writes the body
    # on PolyRes alone and only the heads on GatPoly, so both are taken.
    polyres = region(cell, POLYRES)
    if not polyres.is_empty():
        resistors = (region(cell, POLY) + polyres).merged().interacting(polyres)
        cell.shapes(layout.layer(*EXTBLOCK)).insert((resistors.sized(int(0.18 / layout.dbu)) - region(cell, EXTBLOCK)).merged())

    # isolbox: the diode marker over the n-well ring around each deep n-well, and its name on the ring
    buried = region(cell, NBULAY)
    if buried.is_empty():
        return
    rings = region(cell, NWELL).interacting(buried)
    rings = db.Region([ring for ring in rings.each() if ring.holes() > 0])
    cell.shapes(layout.layer(*DIODE)).insert(rings)
    for ring in rings.each():
        edge = ring.bbox()
        cell.shapes(layout.layer(*TEXT)).insert(db.Text("isolbox", db.Trans(edge.left + int(0.3 / layout.dbu), edge.center().y)))
        # the well inside the ring as one substrate region, so that Magic extracts it as one net
        for hole in range(ring.holes()):
            cell.shapes(layout.layer(*SUBTEXT)).insert(db.Polygon(list(ring.each_point_hole(hole))))


def mark(path):
    layout = db.Layout()
    layout.read(path)
    for cell in layout.each_cell():
        mark_cell(cell)
    layout.write(path)


for path in sys.argv[1:]:
    mark(path)

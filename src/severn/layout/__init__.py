# ----------------------------------------------------------------------------
# __init__.py    klayout.db views of every cell
# ----------------------------------------------------------------------------

from severn import params
from severn.layout import guard_ring, matched_pair


def build(name, kit="sky130A"):
    cell = params.CELLS[name]
    if isinstance(cell, params.MatchedPair):
        return matched_pair.build(name, cell, kit)
    if isinstance(cell, params.GuardRing):
        return guard_ring.build(name, cell, kit)
    raise TypeError(f"no layout generator for {type(cell).__name__}")


def footprint(name, kit="sky130A"):
    """Width and height in um of a cell's bounding box, implants included."""
    canvas = build(name, kit)
    box = canvas.cell.bbox()
    return box.width() / 1000, box.height() / 1000

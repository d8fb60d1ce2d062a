# ----------------------------------------------------------------------------
# __init__.py    klayout.db views of every cell
# ----------------------------------------------------------------------------

import importlib

from severn import params


def generator(cell):
    if type(cell) not in params.MODULES:
        raise TypeError(f"no layout generator for {type(cell).__name__}")
    return importlib.import_module(f"severn.layout.{params.MODULES[type(cell)]}").build


def build(name, kit="sky130A"):
    cell = params.CELLS[name]
    return generator(cell)(name, cell, kit)


def footprint(name, kit="sky130A"):
    """Width and height in um of a cell's bounding box, implants included."""
    canvas = build(name, kit)
    box = canvas.cell.bbox()
    return box.width() / 1000, box.height() / 1000

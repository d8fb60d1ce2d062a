# ----------------------------------------------------------------------------
# __init__.py    Hdl21 views of every cell
# ----------------------------------------------------------------------------

import importlib

from severn import params


def build(name):
    cell = params.CELLS[name]
    if type(cell) not in params.MODULES:
        raise TypeError(f"no schematic generator for {type(cell).__name__}")
    module = importlib.import_module(f"severn.schematic.{params.MODULES[type(cell)]}")
    return module.generate(name, cell)

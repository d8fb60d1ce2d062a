# ----------------------------------------------------------------------------
# __init__.py    Hdl21 views of every cell
# ----------------------------------------------------------------------------

import importlib

from severn import params

MODULES = {
    params.MatchedPair:      "matched_pair",
    params.CrossCoupledPair: "cross_coupled",
    params.CurrentMirror:    "current_mirror",
    params.WithDummyRows:    "dummy_rows",
    params.GuardRing:        "guard_ring",
}


def build(name):
    cell = params.CELLS[name]
    if type(cell) not in MODULES:
        raise TypeError(f"no schematic generator for {type(cell).__name__}")
    module = importlib.import_module(f"severn.schematic.{MODULES[type(cell)]}")
    return module.generate(name, cell)

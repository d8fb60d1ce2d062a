# ----------------------------------------------------------------------------
# __init__.py    Hdl21 views of every cell
# ----------------------------------------------------------------------------

from severn import params


def build(name):
    from severn.schematic import guard_ring, matched_pair

    cell = params.CELLS[name]
    if isinstance(cell, params.MatchedPair):
        return matched_pair.generate(name, cell)
    if isinstance(cell, params.GuardRing):
        return guard_ring.generate(name, cell)
    raise TypeError(f"no schematic generator for {type(cell).__name__}")

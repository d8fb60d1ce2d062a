# ----------------------------------------------------------------------------
# __main__.py    Writes OUT/CELL.spice for every cell
# ----------------------------------------------------------------------------

import sys

import hdl21 as h

from severn.cli import write_views
from severn.schematic import build


def write(name, path):
    with open(path, "w") as spice:
        h.netlist(build(name), spice, fmt="spice")


if __name__ == "__main__":
    sys.exit(write_views(sys.argv, "severn.schematic", ".spice", write))

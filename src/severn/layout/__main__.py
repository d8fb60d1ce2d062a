# ----------------------------------------------------------------------------
# __main__.py    Writes OUT/CELL.gds for every cell
# ----------------------------------------------------------------------------

import sys

from severn import params
from severn.cli import write_views
from severn.layout import build


def write(name, path):
    build(name).write(path)


if __name__ == "__main__":
    sys.exit(write_views(sys.argv, "severn.layout", ".gds", write, params.SCHEMATIC_ONLY))

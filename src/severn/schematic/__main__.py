# ----------------------------------------------------------------------------
# __main__.py    Writes OUT/CELL.spice for every cell
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import hdl21 as h

from severn import params
from severn.schematic import build


def main(argv):
    if len(argv) < 2:
        print("usage: python -m severn.schematic OUT [CELL ...]", file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in argv[2:] or params.CELLS:
        with open(out / f"{name}.spice", "w") as spice:
            h.netlist(build(name), spice, fmt="spice")
        print(f"wrote {out / name}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

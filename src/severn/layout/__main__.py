# ----------------------------------------------------------------------------
# __main__.py    Writes OUT/CELL.gds for every cell
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from severn import params
from severn.layout import build


def main(argv):
    if len(argv) < 2:
        print("usage: python -m severn.layout OUT [CELL ...]", file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for name in argv[2:] or params.CELLS:
        build(name).write(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

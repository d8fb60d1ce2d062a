# ----------------------------------------------------------------------------
# cli.py    Arguments of the view writers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from severn import params


def write_views(argv, module, suffix, write):
    """python -m MODULE OUT [CELL ...]: write(name, path) for each cell."""
    if len(argv) < 2:
        print(f"usage: python -m {module} OUT [CELL ...]", file=sys.stderr)
        return 2
    out = Path(argv[1])
    names = argv[2:] or list(params.CELLS)
    unknown = [n for n in names if n not in params.CELLS]
    if unknown:
        print(f"{module}: unknown cells: {', '.join(unknown)}", file=sys.stderr)
        return 2
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = out / f"{name}{suffix}"
        write(name, path)
        print(f"wrote {path}")
    return 0

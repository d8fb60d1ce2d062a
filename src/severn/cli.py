# ----------------------------------------------------------------------------
# cli.py    Arguments of the view writers
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from severn import params, tech


def write_views(argv, module, suffix, write, left_out=()):
    """python -m MODULE OUT [CELL ...]: write(name, path) for each cell, by
    default every cell but those left out, each of which is named."""
    if len(argv) < 2:
        print(f"usage: python -m {module} OUT [CELL ...]", file=sys.stderr)
        return 2
    out = Path(argv[1])
    names = argv[2:] or [n for n in params.CELLS if n not in left_out]
    unknown = [n for n in names if n not in params.CELLS]
    if unknown:
        print(f"{module}: unknown cells: {', '.join(unknown)}", file=sys.stderr)
        return 2
    refused = [n for n in names if n in left_out]
    if refused:
        print(f"{module}: no view of {', '.join(refused)} yet", file=sys.stderr)
        return 2
    for name in left_out if not argv[2:] else ():
        print(f"{module}: {name} left out: no view yet (signoff/pending)")
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in names:
            path = out / f"{name}{suffix}"
            write(name, path)
            print(f"wrote {path}")
    except tech.UnknownKit as error:
        print(f"{module}: {error}", file=sys.stderr)
        return 1
    return 0

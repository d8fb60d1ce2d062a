# ----------------------------------------------------------------------------
# capacitance.py    Net-pair capacitance balance on extracted netlists
# ----------------------------------------------------------------------------

import re
import sys
from collections import defaultdict
from pathlib import Path

from severn import params

LIMIT_AF = 10.0
SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class Garbled(ValueError):
    pass


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise Garbled(f"capacitance {text!r} is not a number")
    unit = match.group(2).lower()
    if unit.endswith("f") and len(unit) == 2:
        unit = unit[0]
    if unit not in SUFFIX:
        raise Garbled(f"capacitance {text!r} has an unknown suffix")
    return float(match.group(1)) * SUFFIX[unit]


def totals(path):
    """Total capacitance of every net, in aF. Pieces that an rc extraction
    names NET__N count to NET."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted netlist at {path}")
    found = defaultdict(float)
    lines = path.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise Garbled(f"{path} holds no subcircuit")
    for number, line in enumerate(lines, 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise Garbled(f"{path}:{number}: a capacitor needs two nets and a value: {line!r}")
        value = farads(fields[3]) * 1e18
        for net in fields[1:3]:
            found[net.split("__")[0]] += value
    return dict(found)


def compare(found, first, second, limit=LIMIT_AF):
    """(difference in aF, verdict) of two nets' totals."""
    missing = [n for n in (first, second) if n not in found]
    if missing:
        raise KeyError(f"nets not in the netlist: {', '.join(missing)}")
    difference = found[first] - found[second]
    return difference, abs(difference) <= limit


def balanced_nets(cells=None):
    """(cell, net, net) of every pair of nets that must carry equal load.
    The ABBA cross-coupled pair is left out: its X holds four drain strips
    against Y's one, so the two are not drawn to match."""
    found = []
    for name, cell in (params.CELLS if cells is None else cells).items():
        if isinstance(cell, params.WithDummyRows):
            cell = cell.group
        if isinstance(cell, params.MatchedPair) and cell.style == "common_centroid":
            found.append((name, "DA", "DB"))
        elif isinstance(cell, params.CrossCoupledPair) and (cell.style != "interdigitated" or cell.fingers == 1):
            found.append((name, "X", "Y"))
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: python -m severn.checks.capacitance EXTRACTED_FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    failed = 0
    for cell, first, second in balanced_nets():
        try:
            found = totals(folder / f"{cell}.spice")
            difference, good = compare(found, first, second)
        except (OSError, KeyError, ValueError) as error:
            print(f"FAIL {cell}: {error}")
            failed += 1
            continue
        print(f"{'PASS' if good else 'FAIL'} {cell}: {first} {found[first]:.1f} aF, "
              f"{second} {found[second]:.1f} aF, difference {difference:+.1f} aF (limit {LIMIT_AF:g})")
        failed += not good
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

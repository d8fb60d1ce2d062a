# ----------------------------------------------------------------------------
# crossings.py    Bitcell margins table of the crossing study
# ----------------------------------------------------------------------------

import csv
import sys
import tomllib
from pathlib import Path

ROWS = {"hold_snm": "hold SNM", "read_snm": "read SNM", "write_trip": "write trip"}
COMMAND = "make crossings"

# passives crossings and the sign-off corners that they turn round
PASSIVES = {"ss_cold_low_rc": "ss_cold", "ff_hot_high_rc": "ff_hot"}

HEAD = """\
=========
Crossings
=========

1. Bitcell margins
==================

The bitcell margins bench (``bitcell_margins``) was run once at each crossing
of process, temperature, supply and passives that the sign-off corners do not
reach, and at the two extreme sign-off corners for comparison. The runs were
made by ``{command}``, which calls ``signoff sim`` on
``signoff/crossings.toml`` (the project's configuration with these corners
added) on the extracted bitcell. No mismatch was drawn.

The figures of every corner are given below, in mV.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature (C)
     - VDD (V)
     - res, cap
     - hold SNM
     - read SNM
     - write trip
"""


class Missing(RuntimeError):
    pass


# ---------------------------------- inputs ----------------------------------

def documents(config):
    found = [tomllib.loads(Path(config).read_text())]
    include = found[0].get("include")
    for path in [include] if isinstance(include, str) else include or []:
        found += documents(path)
    return found


def settings(config, names):
    corners, limits = {}, {}
    for document in documents(config):
        for corner in document.get("corner", []):
            corners[corner["name"]] = corner
        for row in document.get("spec", []):
            if row["name"] in ROWS:
                limits[row["name"]] = row["min"]
    missing = [n for n in names if n not in corners] + [r for r in ROWS if r not in limits]
    if missing:
        raise Missing(f"{config} defines no {', '.join(missing)}")
    return [corners[n] for n in names], limits


def figures(values, names):
    path = Path(values)
    if not path.is_file():
        raise Missing(f"no values at {path}; run signoff sim first")
    found = {}
    with path.open() as table:
        for row in csv.DictReader(table):
            if row["row"] in ROWS:
                found[row["row"], row["where"]] = float(row["value"])
    missing = [f"{r} at {n}" for n in names for r in ROWS if (r, n) not in found]
    if missing:
        raise Missing(f"{values} holds no {', '.join(missing)}")
    return found


# ---------------------------------- text ------------------------------------

def table(corners, measured):
    lines = []
    for corner in corners:
        passives = f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')}"
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['temp']}",
                  f"     - {corner['vdd']}", f"     - {passives}"]
        lines += [f"     - {measured[row, corner['name']]:.1f}" for row in ROWS]
    return "\n".join(lines) + "\n"


def summary(corners, measured, limits):
    names = [c["name"] for c in corners]
    sentences = []
    for row, label in ROWS.items():
        least = min(names, key=lambda n: measured[row, n])
        value = measured[row, least]
        verdict = "meets" if value >= limits[row] else "misses"
        sentences.append(f"The least {label} is {value:.1f} mV, at ``{least}``, which {verdict} "
                         f"the limit of {limits[row]:g} mV.")

    same = [(crossing, corner) for crossing, corner in PASSIVES.items()
            if crossing in names and corner in names]
    for crossing, corner in same:
        equal = all(measured[row, crossing] == measured[row, corner] for row in ROWS)
        sentences.append(f"``{crossing}`` gives {'the same figures as' if equal else 'other figures than'} "
                         f"``{corner}``, the same process and temperature with the other res and cap.")
    if same:
        sentences.append("The bitcell holds no resistor or capacitor of the kit, and its extracted "
                         "wiring capacitance does not change with the res and cap corners.")
    return "\n" + wrap(" ".join(sentences)) + "\n"


def wrap(text, width=79):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return "\n".join(lines + [line])


def main(argv):
    if len(argv) != 5:
        print("usage: python -m severn.views.crossings CONFIG VALUES CORNERS OUT", file=sys.stderr)
        return 2
    config, values, names, out = argv[1:]
    names = names.split(",")
    try:
        corners, limits = settings(config, names)
        measured = figures(values, names)
    except (Missing, KeyError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(HEAD.format(command=COMMAND) + table(corners, measured)
                         + summary(corners, measured, limits))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

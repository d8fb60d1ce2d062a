# ----------------------------------------------------------------------------
# crossings.py    Tables of the crossing study, one section a bench
# ----------------------------------------------------------------------------

import csv
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

COMMAND = "make crossings"

# passives crossings and the sign-off corners that they turn round
PASSIVES = {"ss_cold_low_rc": "ss_cold", "ff_hot_high_rc": "ff_hot"}


@dataclass(frozen=True)
class Row:
    name: str
    label: str
    digits: int


@dataclass(frozen=True)
class Limit:
    bound: str
    value: float
    unit: str


@dataclass(frozen=True)
class Section:
    bench: str
    title: str
    rows: tuple
    heading: str
    passives: str = ""


# --------------------------------- sections ---------------------------------

# Headings are wrapped again once the command is in. A section's passives
# sentence is written only for cells that hold no resistor or capacitor of the
# kit, because the res and cap corners then leave the figures alone.
SECTIONS = (
    Section(
        bench="bitcell_margins",
        title="Bitcell margins",
        rows=(Row("hold_snm", "hold SNM", 1),
              Row("read_snm", "read SNM", 1),
              Row("write_trip", "write trip", 1)),
        heading="""\
The bitcell margins bench (``bitcell_margins``) was run once at each crossing
of process, temperature, supply and passives that the sign-off corners do not
reach, and at the two extreme sign-off corners for comparison. The runs were
made by ``{command}``, which calls ``signoff sim`` on
``signoff/crossings.toml`` (the project's configuration with these corners
added) on the extracted bitcell. No mismatch was drawn.
""",
        passives="The bitcell holds no resistor or capacitor of the kit, and its extracted "
                 "wiring capacitance does not change with the res and cap corners."),
    Section(
        bench="write",
        title="Column write",
        rows=(Row("write_time", "write time", 3),
              Row("bitline_restore", "bitline restore", 4)),
        heading="""\
The write bench (``write``) was run by ``{command}`` at the same corners, on
the extracted column that ``doc/write_bench.rst`` describes: the write driver,
the precharge and 16 bitcells on one bitline pair. Each run writes a 0 and then
a 1, and the write time is the slower of the two writes. The bitline restore is
the larger distance of BL or BLB below VDD, 1 ns after PCHB falls.
""",
        passives="The write driver, the precharge and the bitcell hold no resistor or "
                 "capacitor of the kit, and their extracted wiring capacitance does not "
                 "change with the res and cap corners."),
    Section(
        bench="decoder",
        title="Decoder column",
        rows=(Row("lwl_glitch", "word-line glitch", 1),
              Row("decode_errors", "decode errors", 0),
              Row("wl_width", "word-line width", 3),
              Row("wlen_margin", "enable margin", 3),
              Row("nor_restore", "NOR restore", 2)),
        heading="""\
The decoder bench (``decoder``) was run by ``{command}`` at the same corners,
on the extracted decoder column that ``doc/decoder_bench.rst`` describes, with
8 extracted bitcells' load on every local word line. Each run addresses all
32 words at the 4 ns cycle, with the address changing just after the 0.3 ns
hold, in the low phase and just before the 1.0 ns setup.
""",
        passives="The decoder column and the bitcell hold no resistor or capacitor of "
                 "the kit, and their extracted wiring capacitance does not change with "
                 "the res and cap corners."),
)

TITLE = """\
=========
Crossings
=========
"""


class Missing(RuntimeError):
    pass


# ---------------------------------- inputs ----------------------------------

def documents(config):
    try:
        found = [tomllib.loads(Path(config).read_text())]
    except OSError as error:
        raise Missing(f"cannot read {config}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise Missing(f"{config} is not TOML: {error}") from None
    include = found[0].get("include")
    for path in [include] if isinstance(include, str) else include or []:
        found += documents(path)
    return found


def settings(config, names, sections=SECTIONS):
    """Corners in the order named, and the limit of every section's row."""
    corners, specs, benches = {}, {}, set()
    for document in documents(config):
        for corner in document.get("corner", []):
            corners[corner["name"]] = corner
        for bench in document.get("bench", []):
            benches.add(bench["name"])
        for spec in document.get("spec", []):
            specs[spec["name"]] = spec

    missing = [n for n in names if n not in corners]
    missing += [s.bench for s in sections if s.bench not in benches]
    missing += [r.name for s in sections for r in s.rows if r.name not in specs]
    if missing:
        raise Missing(f"{config} defines no {', '.join(missing)}")

    limits = {}
    for section in sections:
        for row in section.rows:
            spec = specs[row.name]
            bounds = [b for b in ("min", "max") if b in spec]
            if len(bounds) != 1:
                raise Missing(f"{row.name} must have exactly one of min and max, not {bounds}")
            if not spec.get("figure", "").startswith(f"{section.bench}."):
                raise Missing(f"{row.name} is not a figure of the {section.bench} bench")
            limits[row.name] = Limit(bounds[0], spec[bounds[0]], spec.get("unit", ""))
    return [corners[n] for n in names], limits


def figures(paths, names, sections=SECTIONS):
    """Figures by row and corner from one or more values.csv files."""
    wanted = [r.name for s in sections for r in s.rows]
    found = {}
    for path in map(Path, paths):
        if not path.is_file():
            raise Missing(f"no values at {path}; run signoff sim first")
        with path.open() as table:
            for row in csv.DictReader(table):
                if row["row"] in wanted:
                    found[row["row"], row["where"]] = float(row["value"])
    missing = [f"{r} at {n}" for n in names for r in wanted if (r, n) not in found]
    if missing:
        raise Missing(f"{', '.join(map(str, paths))} holds no {', '.join(missing)}")
    return found


# ---------------------------------- text ------------------------------------

def table(section, corners, measured, limits):
    units = {limits[row.name].unit for row in section.rows}
    lines = []
    if len(units) == 1:
        lines.append(f"The figures of every corner are given below, in {units.pop()}.")
        labels = [row.label for row in section.rows]
    else:
        lines.append("The figures of every corner are given below.")
        labels = [f"{row.label} ({limits[row.name].unit})" for row in section.rows]

    lines += ["", ".. list-table::", "   :header-rows: 1", ""]
    header = ["corner", "process", "temperature (C)", "VDD (V)", "res, cap"] + labels
    lines += [f"   * - {header[0]}"] + [f"     - {label}" for label in header[1:]]
    for corner in corners:
        passives = f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')}"
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['temp']}",
                  f"     - {corner['vdd']}", f"     - {passives}"]
        lines += [f"     - {measured[row.name, corner['name']]:.{row.digits}f}" for row in section.rows]
    return "\n".join(lines) + "\n"


def shown(value, digits, limit):
    # A figure that misses by less than its last digit gets more digits, so
    # that the sentence never reads as a miss at the limit itself.
    while digits < 6 and value != limit and round(value, digits) == limit:
        digits += 1
    return f"{value:.{digits}f}"


def summary(section, corners, measured, limits):
    names = [c["name"] for c in corners]
    sentences = []
    for row in section.rows:
        limit = limits[row.name]
        pick, word = (min, "least") if limit.bound == "min" else (max, "greatest")
        worst = pick(names, key=lambda n: measured[row.name, n])
        value = measured[row.name, worst]
        meets = value >= limit.value if limit.bound == "min" else value <= limit.value
        sentences.append(f"The {word} {row.label} is {shown(value, row.digits, limit.value)} {limit.unit}, at "
                         f"``{worst}``, which {'meets' if meets else 'misses'} the limit of "
                         f"{limit.value:g} {limit.unit}.")

    same = [(crossing, corner) for crossing, corner in PASSIVES.items()
            if crossing in names and corner in names]
    for crossing, corner in same:
        equal = all(measured[row.name, crossing] == measured[row.name, corner] for row in section.rows)
        sentences.append(f"``{crossing}`` gives {'the same figures as' if equal else 'other figures than'} "
                         f"``{corner}``, the same process and temperature with the other res and cap.")
    if same and section.passives:
        sentences.append(section.passives)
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


def paragraphs(text):
    return "\n\n".join(wrap(paragraph) for paragraph in text.split("\n\n")) + "\n"


def document(corners, measured, limits, sections=SECTIONS):
    parts = [TITLE]
    for number, section in enumerate(sections, 1):
        title = f"{number}. {section.title}"
        heading = paragraphs(section.heading.format(command=COMMAND))
        parts += ["\n", f"{title}\n{'=' * len(title)}\n\n", heading, "\n",
                  table(section, corners, measured, limits), summary(section, corners, measured, limits)]
    return "".join(parts)


# ----------------------------------- main -----------------------------------

def main(argv):
    if len(argv) < 5:
        print("usage: python -m severn.views.crossings CONFIG CORNERS OUT VALUES...", file=sys.stderr)
        return 2
    config, names, out, *values = argv[1:]
    names = names.split(",")
    try:
        corners, limits = settings(config, names)
        measured = figures(values, names)
    except (Missing, KeyError, ValueError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(document(corners, measured, limits))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# write.py    Deck and figures of the column write bench
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

from severn.checks import bench, junction, margins, raw

TEMPLATE = Path(__file__).resolve().with_suffix(".sp")

# column
ROWS = 16
WRITE_ZERO = 5
WRITE_ONE = 10
WORD_LINES = {WRITE_ZERO: "WLZERO", WRITE_ONE: "WLONE"}

# cells and their ports, in the schematic's order
BITCELL = "bitcell"
PERIPHERY = {"precharge": ("BL", "BLB", "PCHB", "VDD"),
             "write_driver": ("BL", "BLB", "WE", "D", "VDD", "VSS")}

# storage nodes must sit this close to their rail, as a fraction of VDD
TOLERANCE = 0.10

# restore time, from PCHB falling through 50 %
RESTORE = 1e-9

# lines of the ngspice log that void a run, and the warning of a dropped .ic
LOG_FAULTS = re.compile(r"error|timestep too small|singular matrix|aborted", re.IGNORECASE)
DROPPED = re.compile(r"non-existent node", re.IGNORECASE)


class BenchError(Exception):
    pass


# --------------------------------- netlist ----------------------------------

def cell(text, name, ports):
    try:
        return margins.cell(text, name, ports)
    except margins.NotABitcell as failure:
        raise BenchError(str(failure)) from None


def storage_nets(text):
    """The bitcell's storage nets, the one on BL's side first."""
    try:
        return margins.bitcell_storage(text, BITCELL)
    except margins.NotABitcell as failure:
        raise BenchError(f"{BITCELL}: {failure}") from None


def check_periphery(text):
    for name, ports in PERIPHERY.items():
        cell(text, name, ports)


# ---------------------------------- column ----------------------------------

def initial_bits():
    """Alternating data, with each written cell at the complement of its new bit."""
    bits = {row: row % 2 for row in range(ROWS)}
    bits[WRITE_ZERO], bits[WRITE_ONE] = 1, 0
    return bits


def intended(bits, q, qb):
    """Rail of every storage node, 1 for VDD and 0 for VSS."""
    rails = {}
    for row, bit in bits.items():
        rails[f"xcell{row}.{q}"] = bit
        rails[f"xcell{row}.{qb}"] = 1 - bit
    return rails


def column(q, qb, vdd):
    lines = ["* column: 16 bitcells on one bitline pair, with their initial states", ""]
    for row in range(ROWS):
        wordline = WORD_LINES.get(row, f"WL{row}")
        lines.append(f"xcell{row} BL BLB {wordline} VDD VSS {BITCELL}")
        if row not in WORD_LINES:
            lines.append(f"vwl{row} {wordline} 0 0")

    lines.append("")
    for row, bit in initial_bits().items():
        high, low = (q, qb) if bit else (qb, q)
        lines.append(f".ic v(xcell{row}.{high})={vdd:g} v(xcell{row}.{low})=0")

    lines.append("")
    lines.append(".save v(bl) v(blb) v(pchb) v(we) v(d) v(wlzero) v(wlone)")
    for row in range(ROWS):
        lines.append(f".save v(xcell{row}.{q}) v(xcell{row}.{qb})")
    return "\n".join(lines) + "\n"


def write_deck(folder, netlist, header, vdd):
    """Deck, column and ngspice set-up in folder; the storage nets found."""
    folder = Path(folder)
    text = Path(netlist).read_text()
    q, qb = storage_nets(text)
    check_periphery(text)

    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if Path(source).resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    shutil.copyfile(TEMPLATE, folder / "write.sp")
    (folder / "column.spice").write_text(column(q, qb, vdd))
    (folder / ".spiceinit").write_text(bench.SPICEINIT)
    return q, qb


# -------------------------------- simulation --------------------------------

def number(word):
    try:
        return junction.number(word)
    except junction.Unreadable as failure:
        raise BenchError(str(failure)) from None


def stop_time(deck):
    match = re.search(r"^\s*tran\s+\S+\s+(\S+)", deck, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("the deck has no tran line")
    return number(match.group(1))


def read_raw(path):
    try:
        return raw.read(path)
    except raw.Garbled as failure:
        raise BenchError(str(failure)) from None


def simulate(folder):
    """Vectors of the run in folder, and the log's lines on dropped .ic nodes."""
    folder = Path(folder)
    run = subprocess.run(["ngspice", "-b", "write.sp", "-o", "write.log"], cwd=folder,
                         capture_output=True, text=True)
    log = (folder / "write.log").read_text() if (folder / "write.log").exists() else run.stdout
    faults = [line.strip() for line in log.splitlines() if LOG_FAULTS.search(line)]
    if run.returncode != 0 or faults:
        raise BenchError(f"ngspice exit {run.returncode}: " + "; ".join(faults or [run.stderr.strip()]))
    if not (folder / "write.raw").exists():
        raise BenchError("ngspice wrote no write.raw")
    vectors = read_raw(folder / "write.raw")
    stop = stop_time((folder / "write.sp").read_text())
    if "time" not in vectors or vectors["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"the transient stopped before {stop * 1e9:g} ns")
    return vectors, [line.strip() for line in log.splitlines() if DROPPED.search(line)]


# -------------------------------- measuring ---------------------------------

def rail_problems(values, rails, vdd, when):
    """Nodes that are missing or further than 10 % of VDD from their rail."""
    problems = []
    for node, bit in rails.items():
        if node not in values:
            problems.append(f"{node} is not in the results")
            continue
        target = vdd * bit
        if abs(values[node] - target) > TOLERANCE * vdd:
            problems.append(f"{node} = {values[node]:.3f} V {when}, not within "
                            f"{TOLERANCE * vdd * 1000:.0f} mV of {target:g} V")
    return problems


def level_crossing(time, wave, level, after=0.0, rising=True):
    """First time after `after` at which wave crosses level in one direction."""
    for k in range(1, len(time)):
        if time[k] <= after:
            continue
        below, above = wave[k - 1] - level, wave[k] - level
        if (below < 0 <= above) if rising else (below > 0 >= above):
            return time[k - 1] + (time[k] - time[k - 1]) * -below / (above - below)
    return None


def value_at(time, wave, when):
    for k in range(1, len(time)):
        if time[k] >= when:
            share = (when - time[k - 1]) / (time[k] - time[k - 1])
            return wave[k - 1] + share * (wave[k] - wave[k - 1])
    raise BenchError(f"no result at {when * 1e9:g} ns")


def worst(figures):
    """The largest of several figures, such as the slower write."""
    if not figures:
        raise BenchError("nothing to choose the worst from")
    return max(figures.values())


def check_start(vectors, dropped, q, qb, vdd):
    """Every storage node at its rail at the first time point, and no .ic dropped."""
    rails = intended(initial_bits(), q, qb)
    first = {node: vectors[node][0] for node in rails if node in vectors}
    problems = rail_problems(first, rails, vdd, "at the first time point") + dropped
    if problems:
        raise BenchError("initial conditions not applied: " + "; ".join(problems))


def measure(vectors, q, qb, vdd):
    """Write time of each polarity and the bitlines' distance from VDD after restore."""
    missing = [name for name in ("time", "bl", "blb", "pchb", "wlzero", "wlone") if name not in vectors]
    if missing:
        raise BenchError("not in the results: " + ", ".join(missing))
    time = vectors["time"]
    figures = {}
    bits = initial_bits()
    for polarity, row, wordline, pulled in (("zero", WRITE_ZERO, "wlzero", "bl"),
                                            ("one", WRITE_ONE, "wlone", "blb")):
        cell_q, cell_qb = vectors[f"xcell{row}.{q}"], vectors[f"xcell{row}.{qb}"]
        rise = level_crossing(time, vectors[wordline], vdd / 2)
        fall = level_crossing(time, vectors[wordline], vdd / 2, after=rise or 0.0, rising=False)
        if rise is None or fall is None:
            raise BenchError(f"{wordline} has no pulse")
        difference = [a - b for a, b in zip(cell_q, cell_qb)]
        flip = level_crossing(time, difference, 0.0, after=rise, rising=polarity == "one")
        if flip is None or flip > fall:
            raise BenchError(f"cell {row} was not written to {polarity} while {wordline} was high")
        figures[f"write_{polarity}_ns"] = (flip - rise) * 1e9

        # pulled bitline at VDD / 2, the hand estimate's own figure
        half = level_crossing(time, vectors[pulled], vdd / 2, after=rise, rising=False)
        if half is None:
            raise BenchError(f"{pulled} never fell to VDD / 2 while {wordline} was high")
        figures[f"fall_{polarity}_ns"] = (half - rise) * 1e9

        # The bitlines are read 1 ns after PCHB falls through 50 %, before its
        # rising edge, which couples about 0.1 V onto them through the
        # precharge gates.
        start = level_crossing(time, vectors["pchb"], vdd / 2, after=fall, rising=False)
        if start is None:
            raise BenchError(f"no precharge after {wordline} falls")
        end = start + RESTORE
        sag = {line: vdd - value_at(time, vectors[line], end) for line in ("bl", "blb")}
        figures[f"restore_{polarity}_mv"] = worst(sag) * 1000

        # data of the whole column after the restore
        bits[row] = 1 if polarity == "one" else 0
        rails = intended(bits, q, qb)
        held = {node: value_at(time, vectors[node], end) for node in rails if node in vectors}
        problems = rail_problems(held, rails, vdd, f"at {end * 1e9:.2f} ns")
        if problems:
            raise BenchError("column data wrong after the write: " + "; ".join(problems))

    figures["write_time_ns"] = worst({k: v for k, v in figures.items() if k.startswith("write_")})
    figures["restore_mv"] = worst({k: v for k, v in figures.items() if k.startswith("restore_")})
    return figures


# -------------------------------- estimate ----------------------------------

DRIVER_DECK = """Write driver pull-down current against the bitline level
.include header.spice
.include cells.spice
vdd   VDD   0 {vdd}
vss   VSS   0 0
vwe   WE    0 {vdd}
vhigh DHIGH 0 {vdd}
vline LINE  0 {vdd}
vzero LINE  BLZERO 0
vone  LINE  BLBONE 0
xzero BLZERO VDD    WE VSS   VDD VSS write_driver
xone  VDD    BLBONE WE DHIGH VDD VSS write_driver
.control
set filetype=binary
dc vline {low} {high} {step}
write driver.raw
quit
.endc
.end
"""


def bitline_capacitance(text):
    """Capacitance on BL in fF: the wiring capacitors of the netlist, and the
    junction and overlap of every device terminal on BL at zero bias."""
    total = 0.0
    for name, count in ((BITCELL, ROWS), ("precharge", 1), ("write_driver", 1)):
        ports, body = cell(text, name, margins.BITCELL_PORTS if name == BITCELL else PERIPHERY[name])
        bitline = ports[0].lower()
        own = 0.0
        for card in margins.cards(body):
            words = card.lower().split()
            if words[0][0] == "c" and len(words) >= 4 and words[1] != words[2] and bitline in words[1:3]:
                own += number(words[3]) * 1e15
            try:
                own += junction.terminal_ff(card, bitline)
            except junction.Unreadable as failure:
                raise BenchError(str(failure)) from None
        total += count * own
    return total


def driver_current(folder, vdd, steps=30):
    """Harmonic mean of the driver's pull-down current in uA, each polarity,
    over a bitline falling from VDD to VDD / 2."""
    folder = Path(folder)
    step = vdd / 2 / steps
    deck = DRIVER_DECK.replace("{low}", f"{vdd / 2:g}").replace("{high}", f"{vdd:g}")
    (folder / "driver.sp").write_text(deck.replace("{step}", f"{step:g}"))
    run = subprocess.run(["ngspice", "-b", "driver.sp", "-o", "driver.log"], cwd=folder,
                         capture_output=True, text=True)
    log = (folder / "driver.log").read_text() if (folder / "driver.log").exists() else ""
    faults = [line.strip() for line in log.splitlines() if LOG_FAULTS.search(line)]
    if run.returncode != 0 or faults or not (folder / "driver.raw").exists():
        raise BenchError("driver DC run failed: " + "; ".join(faults or [run.stderr.strip()]))
    vectors = read_raw(folder / "driver.raw")
    currents = {}
    for polarity in ("zero", "one"):
        wave = vectors.get(f"i(v{polarity})") or vectors.get(f"v{polarity}#branch")
        if wave is None or len(wave) != steps + 1 or min(wave) <= 0:
            raise BenchError(f"no positive pull-down current through v{polarity}")
        # trapezoids of dV / I
        inverse = sum((1 / a + 1 / b) / 2 for a, b in zip(wave, wave[1:])) / steps
        currents[polarity] = 1e6 / inverse
    return currents


def estimate(folder, text, vdd):
    """Bitline discharge time C * (VDD / 2) / I of each polarity, in ns."""
    capacitance = bitline_capacitance(text)
    currents = driver_current(folder, vdd)
    figures = {"bitline_ff": capacitance}
    for polarity, current in currents.items():
        figures[f"driver_{polarity}_ua"] = current
        figures[f"estimate_{polarity}_ns"] = capacitance * 1e-15 * vdd / 2 / (current * 1e-6) * 1e9
    return figures


# ----------------------------------- main -----------------------------------

def main(argv):
    steps = argv[1:] or ["deck", "measure"]
    if any(step not in ("deck", "measure", "estimate") for step in steps):
        print("usage: write.py [deck] [measure] [estimate]", file=sys.stderr)
        return 2
    try:
        run = bench.environment()
    except bench.Unset as failure:
        print(f"write: {failure}", file=sys.stderr)
        return 1
    folder, netlist, header, vdd = run.folder, run.netlist, run.header, run.vdd

    try:
        if "deck" in steps:
            write_deck(folder, netlist, header, vdd)
        q, qb = storage_nets(netlist.read_text())
        if "measure" in steps:
            vectors, dropped = simulate(folder)
            check_start(vectors, dropped, q, qb, vdd)
            figures = measure(vectors, q, qb, vdd)
            for name, value in figures.items():
                print(f"{name} = {value:.4f}")
        if "estimate" in steps:
            for name, value in estimate(folder, netlist.read_text(), vdd).items():
                print(f"{name} = {value:.4f}")
    except (BenchError, OSError) as failure:
        print(f"write: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# decoder.py    Deck and figures of the decoder column bench
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from severn import params
from severn.checks import bench, decoder, junction, margins, raw

TEMPLATE = Path(__file__).resolve().with_suffix(".sp")

# cells, ports in the schematic's order
CELL = "decoder_column"
PORTS = params.CELLS[CELL].ports
BITCELL = "bitcell"
ROWS = params.ROWS
SIDES = ("L", "R")
LINES = {side: [f"lwl_{side.lower()}{row}" for row in range(ROWS)] for side in SIDES}
SIDE_OF = {name: side for side in SIDES for name in LINES[side]}

# clock and address, in s; times are at 50 %
PERIOD     = 4e-9
HIGH       = 2e-9
EDGE       = 50e-12
FIRST_RISE = 1e-9
SETUP      = 1.0e-9
HOLD       = 0.3e-9
MIDDLE     = 2.5e-9           # after the rise, in the low phase
TAIL       = 0.1e-9           # run past the closing rise
MAX_STEP   = 10e-12

# The address after cycle k changes just after the hold time, in the middle
# of the low phase or just before the setup time, in turn.
CHANGES = ("hold", "middle", "setup")

# word line: 8 bitcells at the column pitch on met1
CELLS_PER_LINE = 8
SEGMENT = params.COLUMN.pitch                 # um
WIDTH = params.COLUMN.wordline_width          # um
RESISTOR = "sky130_fd_pr__res_generic_m1"

# met1 to substrate in sky130A.tech's extraction rules: area in aF/um^2 and
# perimeter in aF/um, by the corner's cap setting
MET1 = {"typ":  (25.78, 40.57),
        "high": (35.7,  49.59),
        "low":  (20.2,  34.41)}

# charge run: WL from 0 to VDD in 50 ps, then 1 ns to settle
RAMP_START  = 0.1e-9
RAMP_END    = 0.15e-9
CHARGE_STOP = 1.15e-9
TOLERANCE   = 0.10            # storage nodes at their rail, fraction of VDD

STEPS = ("deck", "measure", "estimate")


class BenchError(Exception):
    pass


# ------------------------------- environment --------------------------------

def environment():
    try:
        run = bench.environment()
    except bench.Unset as failure:
        raise BenchError(str(failure)) from None
    if run.cap not in MET1:
        raise BenchError(f"SIGNOFF_CAP {run.cap!r} is none of {', '.join(MET1)}")
    return run.folder, run.netlist, run.header, run.vdd, run.cap


# --------------------------------- netlist ----------------------------------

def checked(text, name, ports):
    try:
        return margins.cell(text, name, ports)
    except margins.NotABitcell as failure:
        raise BenchError(str(failure)) from None


def traced(text):
    """NOR nodes and enable lines of the decoder column."""
    checked(text, CELL, PORTS)
    try:
        return decoder.word_line_nets(text, CELL, LINES)
    except decoder.Unmeasured as failure:
        raise BenchError(f"{CELL}: {failure}") from None


def storage_nets(text):
    try:
        return margins.bitcell_storage(text, BITCELL)
    except margins.NotABitcell as failure:
        raise BenchError(f"{BITCELL}: {failure}") from None


def wired(text):
    """True if the bitcell carries wiring capacitors on WL, as an extracted one does."""
    ports, body = checked(text, BITCELL, margins.BITCELL_PORTS)
    wordline = ports[2].lower()
    for card in margins.cards(body):
        fields = card.lower().split()
        if fields[0][0] == "c" and len(fields) >= 4 and wordline in fields[1:3]:
            return True
    return False


# ---------------------------------- words -----------------------------------

def words():
    """(side, row) of each cycle. The left rows follow a Gray code, and each
    is paired with its complement on the right, so that every other change
    flips all five address bits and the rest move one row bit on one side."""
    order = []
    for index in range(ROWS):
        row = index ^ (index >> 1)
        left, right = ("L", row), ("R", ROWS - 1 - row)
        order += [left, right] if index % 2 == 0 else [right, left]
    return order


def line(word):
    side, row = word
    return LINES[side][row]


def address(word):
    """A0 to A4 of a word; A4 is 1 on the right."""
    side, row = word
    return [(row >> bit) & 1 for bit in range(params.ROW_BITS)] + [int(side == "R")]


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def change(cycle):
    """50 % time of the address change that follows a cycle."""
    kind = CHANGES[cycle % len(CHANGES)]
    if kind == "hold":
        return rise(cycle) + HOLD + EDGE / 2
    if kind == "middle":
        return rise(cycle) + MIDDLE
    return rise(cycle + 1) - SETUP - EDGE / 2


def stop_time():
    return rise(len(words())) + TAIL


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def pwl(name, node, points):
    """A pwl source over (time, value) points, four points a line."""
    pairs = [f"{ns(t)} {v}" for t, v in points]
    lines = [f"{name} {node} 0 pwl(" + "  ".join(pairs[:4])]
    lines += ["+ " + "  ".join(pairs[k:k + 4]) for k in range(4, len(pairs), 4)]
    return "\n".join(lines) + ")\n"


def stimulus():
    order = words()
    text = ["* clock: first rise through 50 % at 1 ns, 4 ns cycle, 2 ns high",
            f"vclk CLK 0 pulse(0 {{vdd}} {ns(FIRST_RISE - EDGE / 2)} {ns(EDGE)} {ns(EDGE)} "
            f"{ns(HIGH - EDGE)} {ns(PERIOD)})", "",
            "* address: " + " ".join(f"{side}{row}" for side, row in order)]
    for bit in range(params.ROW_BITS + 1):
        levels = [address(word)[bit] for word in order]
        points = [(0.0, "{vdd}" if levels[0] else "0")]
        for cycle, (old, new) in enumerate(zip(levels, levels[1:])):
            if old != new:
                when = change(cycle)
                points += [(when - EDGE / 2, "{vdd}" if old else "0"), (when + EDGE / 2, "{vdd}" if new else "0")]
        text.append(pwl(f"va{bit}", f"A{bit}", points).rstrip())
    return "\n".join(text) + "\n"


# ----------------------------------- load -----------------------------------

def charge_deck(q, qb, vdd):
    lines = ["Charge of one local word line of 8 bitcells",
             ".include header.spice", ".include cells.spice",
             "vdd VDD 0 {vdd}", "vss VSS 0 0",
             f"vwl WL 0 pwl(0 0 {ns(RAMP_START)} 0 {ns(RAMP_END)} {{vdd}})"]
    saved = ["i(vwl)"]
    for index in range(CELLS_PER_LINE):
        lines.append(f"xcell{index} VDD VDD WL VDD VSS {BITCELL}")
        high, low = (q, qb) if index % 2 else (qb, q)
        lines.append(f".ic v(xcell{index}.{high})={vdd:g} v(xcell{index}.{low})=0")
        saved += [f"v(xcell{index}.{q})", f"v(xcell{index}.{qb})"]
    lines += [".save " + " ".join(saved), ".control", "set filetype=binary",
              f"tran 1p {ns(CHARGE_STOP)}", "write wordline.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def spice(folder, deck):
    """Run a deck in folder; its log must show one analysis and no fault."""
    log = Path(deck).with_suffix(".log").name
    run = subprocess.run(["ngspice", "-b", deck, "-o", log], cwd=folder, capture_output=True, text=True)
    text = (folder / log).read_text() if (folder / log).exists() else run.stdout
    if run.returncode != 0:
        raise BenchError(f"ngspice exited with {run.returncode} on {deck}; see {folder / log}")
    try:
        margins.check_log(text, 1)
    except margins.SimulationFailed as failure:
        raise BenchError(f"{deck}: {failure}") from None
    if "non-existent node" in text.lower():
        raise BenchError(f"{deck}: an initial condition names a node that does not exist")


def vectors_of(path, names):
    try:
        found = raw.read(path)
    except raw.Garbled as failure:
        raise BenchError(str(failure)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{path.name} has no {', '.join(missing[:5])}")
    return {name: np.asarray(found[name], dtype=float) for name in names}


def cell_charge(folder, q, qb, vdd):
    """Charge in C that 8 bitcells draw from WL rising to VDD."""
    (folder / "wordline.sp").write_text(charge_deck(q, qb, vdd))
    spice(folder, "wordline.sp")
    nodes = [f"xcell{k}.{net}" for k in range(CELLS_PER_LINE) for net in (q, qb)]
    waves = vectors_of(folder / "wordline.raw", ["time", "i(vwl)"] + nodes)
    time = waves["time"]
    if time[-1] < CHARGE_STOP * (1 - 1e-6):
        raise BenchError(f"the charge run stopped at {time[-1] * 1e9:.3f} ns")

    # start at the rails and keep the data through the word line's rise
    for index in range(CELLS_PER_LINE):
        high, low = (q, qb) if index % 2 else (qb, q)
        up, down = waves[f"xcell{index}.{high}"], waves[f"xcell{index}.{low}"]
        if up[0] < (1 - TOLERANCE) * vdd or down[0] > TOLERANCE * vdd:
            raise BenchError(f"cell {index} did not start at its data ({up[0]:.3f} V, {down[0]:.3f} V)")
        if up[-1] <= down[-1]:
            raise BenchError(f"cell {index} flipped while its word line rose")

    try:
        charge = decoder.mean_current(time, waves["i(vwl)"], 0.0, float(time[-1])) * float(time[-1])
    except decoder.Unmeasured as failure:
        raise BenchError(str(failure)) from None
    if charge <= 0:
        raise BenchError(f"the word line drew {charge:.3g} C")
    return charge


def wire_capacitance(cap):
    """Capacitance in F of the met1 line over 8 bitcells."""
    area, perimeter = MET1[cap]
    length = CELLS_PER_LINE * SEGMENT
    return (area * length * WIDTH + perimeter * 2 * length) * 1e-18


def load(cells_f, wire_f):
    per_segment = (cells_f + wire_f) / CELLS_PER_LINE
    lines = ["* one local word line: 8 segments of met1, each ending in a bitcell",
             f"* bitcells {cells_f * 1e15:.3f} fF, wire {wire_f * 1e15:.3f} fF",
             ".subckt wordline_load NEAR FAR"]
    for k in range(1, CELLS_PER_LINE + 1):
        start = "NEAR" if k == 1 else f"n{k - 1}"
        end = "FAR" if k == CELLS_PER_LINE else f"n{k}"
        lines.append(f"r{k} {start} {end} {RESISTOR} w={WIDTH:g} l={SEGMENT:g}")
        lines.append(f"c{k} {end} 0 {per_segment * 1e15:.5f}f")
    lines.append(".ends wordline_load")
    return "\n".join(lines) + "\n"


def far(name):
    return name.replace("lwl_", "far_")


def column(nets):
    """A load on every local word line, and the saved vectors."""
    lines = [f"xload_{side.lower()}{row} LWL_{side}{row} FAR_{side}{row} wordline_load"
             for side in SIDES for row in range(ROWS)]
    saved = ["v(clk)"] + [f"v(a{bit})" for bit in range(params.ROW_BITS + 1)]
    for side in SIDES:
        saved += [f"v({name})" for name in LINES[side]] + [f"v({far(name)})" for name in LINES[side]]
    saved += [f"v(xdut.{net})" for net in nets.nor]
    saved += [f"v(xdut.{nets.enable[side]})" for side in SIDES] + [f"v(xdut.{nets.precharge})", "i(vdd)"]
    lines += [".save " + " ".join(saved[k:k + 6]) for k in range(0, len(saved), 6)]
    return "\n".join(lines) + "\n"


def fill(template, values):
    for name, value in values.items():
        marker = f"@{name}@"
        if marker not in template:
            raise BenchError(f"the deck template has no {marker}")
        template = template.replace(marker, value)
    if "@" in template:
        raise BenchError("the deck template still holds a marker")
    return template


def write_deck(folder, netlist, header, vdd, cap, nets):
    """Deck, load, column and stimulus in folder; returns the load in F."""
    text = netlist.read_text()
    q, qb = storage_nets(text)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if source.resolve() != (folder / name).resolve():
            shutil.copyfile(source, folder / name)
    (folder / ".spiceinit").write_text(bench.SPICEINIT)

    cells_f = cell_charge(folder, q, qb, vdd) / vdd
    wire_f = 0.0 if wired(text) else wire_capacitance(cap)
    (folder / "load.spice").write_text(load(cells_f, wire_f))
    (folder / "load.json").write_text(json.dumps({"cells_f": cells_f, "wire_f": wire_f}))
    (folder / "stimulus.spice").write_text(stimulus())
    (folder / "column.spice").write_text(column(nets))
    (folder / "decoder.sp").write_text(fill(TEMPLATE.read_text(), {"STOP": ns(stop_time()),
                                                                    "MAX_STEP": ns(MAX_STEP)}))
    return cells_f + wire_f


# -------------------------------- measuring ---------------------------------

def measure(vectors, nets, vdd):
    """Figures of a run, by name, from its vectors by node name."""
    missing = [name for name in needed(nets) if name not in vectors]
    if missing:
        raise BenchError(f"not in the results: {', '.join(missing[:5])}")
    time = vectors["time"]
    if time[-1] < stop_time() * (1 - 1e-6):
        raise BenchError(f"the transient stopped at {time[-1] * 1e9:.3f} ns")
    order = words()
    rows = {line((side, row)): row for side, row in order}
    near = {name: vectors[name] for side in SIDES for name in LINES[side]}
    ends = {name: vectors[far(name)] for name in near}
    nor = [vectors[f"xdut.{net}"] for net in nets.nor]
    enables = {side: vectors[f"xdut.{nets.enable[side]}"] for side in SIDES}
    level = vdd / 2

    try:
        run = decoder.cycles(time, vectors["clk"], vdd, [line(word) for word in order])
        figures, notes = {}, []

        # unselected word lines, at both ends
        (cycle, name), near_peak = decoder.glitch(time, near, run)
        (far_cycle, far_name), far_peak = decoder.glitch(time, ends, run)
        if far_peak > near_peak:
            cycle, name = far_cycle, far(far_name)
        figures["lwl_glitch_mv"] = max(near_peak, far_peak) * 1e3
        notes.append(f"highest unselected word line: {name} in cycle {cycle}")

        wrong = decoder.decode_errors(time, ends, run, level)
        figures["decode_errors"] = len(wrong)
        for index, high in wrong.items():
            notes.append(f"cycle {index} addressed {run[index].line}, above VDD/2: {' '.join(high) or 'none'}")

        # selected word lines
        delays, widths = decoder.delay_and_width(time, ends, run, level)
        if not delays:
            raise BenchError("no addressed word line rose in any cycle")
        cycle, slowest = decoder.widest(delays, "the delay")
        figures["wl_delay_ns"] = slowest * 1e9
        notes.append(f"slowest word line: cycle {cycle}, {run[cycle].line}")
        cycle, narrowest = decoder.narrowest(widths, "the width")
        figures["wl_width_ns"] = narrowest * 1e9
        notes.append(f"narrowest word-line pulse: cycle {cycle}, {run[cycle].line}")
        stages = decoder.stage_delay(time, ends, enables, run, SIDE_OF, level)
        figures["wl_stage_ns"] = decoder.widest(stages, "the stage delay")[1] * 1e9

        # timing cell and supply
        precharge = decoder.rise_after_clock(time, vectors[f"xdut.{nets.precharge}"], run, level)
        figures["pch_delay_ns"] = decoder.widest(precharge, "the PCH delay")[1] * 1e9
        figures["idd_ua"] = decoder.mean_current(time, vectors["i(vdd)"], run[1].start, run[-1].end) * 1e6

        # NOR nodes
        cycle, least = decoder.narrowest(decoder.enable_margin(time, nor, enables, run, rows, level), "the margin")
        figures["wlen_margin_ns"] = least * 1e9
        notes.append(f"least enable margin: cycle {cycle}, {run[cycle].line}")
        cycle, lowest = decoder.widest(decoder.restore(time, nor, run, vdd), "the restore")
        figures["nor_restore_mv"] = lowest * 1e3
        notes.append(f"lowest NOR node at a CLK rise: end of cycle {cycle}")
    except decoder.Unmeasured as failure:
        raise BenchError(str(failure)) from None
    return figures, notes


def needed(nets):
    """Names of the vectors that measure reads."""
    return (["time", "clk", "i(vdd)"] + [name for side in SIDES for name in LINES[side]]
            + [far(name) for side in SIDES for name in LINES[side]]
            + [f"xdut.{net}" for net in nets.nor] + [f"xdut.{nets.enable[side]}" for side in SIDES]
            + [f"xdut.{nets.precharge}"])


def simulate(folder, nets):
    spice(folder, "decoder.sp")
    return vectors_of(folder / "decoder.raw", needed(nets))


# -------------------------------- estimate ----------------------------------

def card(placed):
    d = placed.device
    return f"{d.name} {d.drain} {d.gate} {d.source} {d.body} {d.model} {placed.parameters}"


def line_devices(nets, port):
    """Cards of every device on one left word line, its gates at 0 V, so
    that the pull-ups conduct and the pull-downs are off."""
    ends = {port: "LINE", nets.enable["L"]: "EN", "vss": "0", "vdd": "SUPPLY"}
    cards = []
    for index, placed in enumerate(nets.on_line[port]):
        d = placed.device
        for end in (d.drain, d.source):
            if end not in ends:
                raise BenchError(f"{d.name} joins {port} to {end}, which the estimate cannot drive")
        body = "SUPPLY" if d.polarity == "p" else "0"
        cards.append(f"xline{index} {ends[d.drain]} 0 {ends[d.source]} {body} {d.model} {placed.parameters}")
    return "\n".join(cards)


def driver_deck(cards, vdd, steps):
    return "\n".join([
        "Word-line pull-up current against the word-line level", ".include header.spice",
        "vsupply SUPPLY 0 {vdd}", "ven EN 0 {vdd}", "vline LINE 0 0", cards,
        ".control", "set filetype=binary", f"dc vline 0 {vdd / 2:g} {vdd / 2 / steps:g}",
        "write driver.raw", "quit", ".endc", ".end"]) + "\n"


def stage_deck(cards):
    return "\n".join([
        "Word line driven from an enable step", ".include header.spice", ".include load.spice",
        "vsupply SUPPLY 0 {vdd}", f"ven EN 0 pwl(0 0 {ns(RAMP_START)} 0 {ns(RAMP_END)} {{vdd}})",
        "xstage LINE FAR wordline_load", cards, ".save v(en) v(line) v(far)",
        ".control", "set filetype=binary", f"tran 1p {ns(CHARGE_STOP)}", "write stage.raw",
        "quit", ".endc", ".end"]) + "\n"


def estimate(folder, nets, vdd, steps=30):
    """Word-line rise to VDD / 2 as C * (VDD / 2) / I against the same
    stage simulated. C is the line's load and the junctions of the devices
    on it, I the harmonic mean of the line's pull-up current over the line
    from 0 to VDD / 2, with its enable at VDD and its gate at 0. The
    simulation drives the enable with a 50 ps step into the line's devices
    and its load."""
    port = LINES["L"][0]
    cards = line_devices(nets, port)
    (folder / "driver.sp").write_text(driver_deck(cards, vdd, steps))
    spice(folder, "driver.sp")
    current = vectors_of(folder / "driver.raw", ["i(vline)"])["i(vline)"]
    if len(current) != steps + 1 or current.min() <= 0:
        raise BenchError("no positive pull-up current through vline")
    inverse = float(np.mean((1 / current[1:] + 1 / current[:-1]) / 2))
    try:
        load_f = sum(json.loads((folder / "load.json").read_text()).values())
    except (OSError, ValueError, TypeError) as failure:
        raise BenchError(f"no readable load.json ({failure})") from None
    try:
        own_f = sum(junction.terminal_ff(card(placed), port) for placed in nets.on_line[port]) * 1e-15
    except junction.Unreadable as failure:
        raise BenchError(str(failure)) from None

    (folder / "stage.sp").write_text(stage_deck(cards))
    spice(folder, "stage.sp")
    waves = vectors_of(folder / "stage.raw", ["time", "en", "far"])
    enabled = decoder.crossings(waves["time"], waves["en"], vdd / 2)
    risen = decoder.crossings(waves["time"], waves["far"], vdd / 2)
    if len(enabled) != 1 or len(risen) != 1:
        raise BenchError("the enable step did not raise the isolated word line once through VDD / 2")
    return {"driver_ua": 1e6 / inverse, "wl_line_ff": (load_f + own_f) * 1e15,
            "wl_estimate_ns": (load_f + own_f) * vdd / 2 * inverse * 1e9,
            "wl_step_ns": (risen[0] - enabled[0]) * 1e9}


# ----------------------------------- main -----------------------------------

def main(argv):
    steps = argv[1:] or list(STEPS)
    if any(step not in STEPS for step in steps):
        print("usage: decoder.py [deck] [measure] [estimate]", file=sys.stderr)
        return 2
    try:
        folder, netlist, header, vdd, cap = environment()
        nets = traced(netlist.read_text())
        if "deck" in steps:
            load_f = write_deck(folder, netlist, header, vdd, cap, nets)
            print(f"wl_load_ff = {load_f * 1e15:.4f}")
        if "measure" in steps:
            figures, notes = measure(simulate(folder, nets), nets, vdd)
            for note in notes:
                print(f"decoder: {note}", file=sys.stderr)
            for name, value in figures.items():
                print(f"{name} = {value}" if name == "decode_errors" else f"{name} = {value:.4f}")
        if "estimate" in steps:
            for name, value in estimate(folder, nets, vdd).items():
                print(f"{name} = {value:.4f}")
    except (BenchError, OSError) as failure:
        print(f"decoder: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

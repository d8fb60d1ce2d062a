# ----------------------------------------------------------------------------
# decoder.py    Decoder nets and word-line figures over a run
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from severn.checks import margins


class Unmeasured(ValueError):
    pass


# --------------------------------- netlist ----------------------------------

@dataclass(frozen=True)
class Placed:
    """A device of a flattened cell, its nets named as ngspice names them
    from inside the cell (xxrow5.nor), with its own parameter text."""
    device: margins.Device
    parameters: str


def flatten(text, name, prefix="", nets=None, depth=0):
    """Every device of one subcircuit, with the netlist's own subcircuits
    expanded. An extracted netlist is flat already and comes back as it is."""
    if depth > 20:
        raise Unmeasured(f"subcircuit {name} nests more than 20 deep")
    try:
        ports, body = margins.subcircuit(text, name)
    except margins.NotABitcell as failure:
        raise Unmeasured(str(failure)) from None
    ports = [port.lower() for port in ports]
    if nets is not None and len(nets) != len(ports):
        raise Unmeasured(f"an instance of {name} has {len(nets)} nets for {len(ports)} ports")
    outer = dict(zip(ports, nets)) if nets is not None else {port: port for port in ports}
    defined = {line.split()[1].lower() for line in text.splitlines()
               if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt"}

    def named(net):
        net = net.lower()
        return outer.get(net, prefix + net)

    found = []
    for card in margins.cards(body):
        fields = margins.tokens(card)
        if fields[0][0].lower() not in "xm":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if not nodes:
            raise Unmeasured(f"{name}: cannot read {card!r}")
        master = nodes[-1].lower()
        if fields[0][0].lower() == "x" and master in defined:
            found += flatten(text, master, f"{prefix}{fields[0].lower()}.",
                             [named(net) for net in nodes[:-1]], depth + 1)
            continue
        device = margins.devices([card])
        if not device:
            continue
        d = device[0]
        found.append(Placed(margins.Device(prefix + d.name.lower(), d.model, named(d.drain), named(d.gate),
                                           named(d.source), named(d.body)),
                            " ".join(field for field in fields[1:] if "=" in field)))
    return found


@dataclass(frozen=True)
class WordLineNets:
    nor: tuple              # NOR node of each row
    enable: dict            # side: the line that drives its selected word line
    precharge: str          # gate of every NOR precharge device
    on_line: dict           # word-line port: every device with an end on it


def one(nets, what):
    if len(nets) != 1:
        raise Unmeasured(f"{what}: found {len(nets)} nets ({' '.join(sorted(nets)) or 'none'}), not one")
    return next(iter(nets))


def word_line_nets(text, name, lines, vdd="vdd", vss="vss"):
    """NOR node of each row and the enable line of each side, traced from the
    word-line ports: the pull-up on a word line is gated by NORB and fed by
    the side's enable, NORB is an inverter of the NOR node, and the NOR node
    has a pull-up from VDD gated by the precharge clock. lines maps each
    side to its word-line ports, row by row."""
    placed = flatten(text, name)
    every = [p.device for p in placed]
    rails = {vdd, vss}
    nor, enable, precharge, on_line = {}, {}, set(), {}
    for side, ports in lines.items():
        sources = set()
        for row, port in enumerate(ports):
            port = port.lower()
            on_line[port] = [p for p in placed if port in p.device.ends]
            pull_ups = [p for p in on_line[port] if p.device.polarity == "p"]
            if not pull_ups:
                raise Unmeasured(f"no p device drives {port}")
            norb = one({p.device.gate for p in pull_ups}, f"gate of the pull-up on {port}")
            fed = one({end for p in pull_ups for end in p.device.ends - {port}}, f"supply of the pull-up on {port}")
            if fed in rails:
                raise Unmeasured(f"the pull-up on {port} is fed from {fed}, not from an enable line")
            sources.add(fed)

            inverter = [d for d in every if norb in d.ends and d.ends - {norb} <= rails]
            node = one({d.gate for d in inverter}, f"input of the inverter that drives {norb}")
            if nor.setdefault(row, node) != node:
                raise Unmeasured(f"row {row}: the word lines hang on two NOR nodes, {nor[row]} and {node}")

            restoring = [d for d in every if d.polarity == "p" and d.ends == {node, vdd} and d.gate != norb]
            precharge.add(one({d.gate for d in restoring}, f"gate of the precharge device on {node}"))
        enable[side] = one(sources, f"enable line of side {side}")

    rows = [nor[row] for row in sorted(nor)]
    if len(set(rows)) != len(rows):
        raise Unmeasured("two rows share one NOR node")
    if len(set(enable.values())) != len(enable):
        raise Unmeasured("both sides share one enable line")
    return WordLineNets(tuple(rows), enable, one(precharge, "precharge clock"), on_line)


# -------------------------------- waveforms ---------------------------------

def crossings(time, wave, level, rising=True):
    """Every time at which wave crosses level in one direction, interpolated."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    before, after = wave[:-1], wave[1:]
    if rising:
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    share = (level - wave[found]) / (wave[found + 1] - wave[found])
    return time[found] + share * (time[found + 1] - time[found])


def first(times, start, end=np.inf):
    inside = times[(times >= start) & (times < end)]
    return float(inside[0]) if len(inside) else None


def value_at(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise Unmeasured(f"no result at {when * 1e9:.3f} ns")
    return float(np.interp(when, time, wave))


def peak(time, wave, start, end):
    """Highest value from start to end, the ends interpolated."""
    inside = (time > start) & (time < end)
    values = [value_at(time, wave, start), value_at(time, wave, end)]
    if inside.any():
        values.append(float(wave[inside].max()))
    return max(values)


# ---------------------------------- cycles ----------------------------------

@dataclass(frozen=True)
class Cycle:
    start: float            # CLK rising through 50 %
    end: float              # next rise
    line: str | None        # addressed word line, None before the first rise


def cycles(time, clk, vdd, lines):
    """One cycle for each addressed line from its CLK rise to the next, and
    a lead-in before the first rise. The run must hold one more rise."""
    rises = crossings(time, clk, vdd / 2)
    if len(rises) != len(lines) + 1:
        raise Unmeasured(f"CLK rises {len(rises)} times, not {len(lines) + 1}")
    found = [Cycle(float(time[0]), float(rises[0]), None)]
    found += [Cycle(float(start), float(end), line) for start, end, line in zip(rises, rises[1:], lines)]
    return found


def widest(values, what):
    """(key, value) of the greatest value."""
    if not values:
        raise Unmeasured(f"nothing to pick {what} from")
    key = max(values, key=values.get)
    return key, values[key]


def narrowest(values, what):
    """(key, value) of the least value."""
    if not values:
        raise Unmeasured(f"nothing to pick {what} from")
    key = min(values, key=values.get)
    return key, values[key]


# --------------------------------- figures ----------------------------------

def glitch(time, waves, run):
    """((cycle, line), volts) of the highest unselected word line over whole
    cycles, never below 0. waves holds every word line by name."""
    peaks = {(index, name): peak(time, wave, cycle.start, cycle.end)
             for index, cycle in enumerate(run) for name, wave in waves.items() if name != cycle.line}
    where, value = widest(peaks, "the glitch")
    return where, max(value, 0.0)


def decode_errors(time, waves, run, level):
    """{cycle: lines above level} of each addressed cycle whose lines above
    level are not exactly its own."""
    wrong = {}
    for index, cycle in enumerate(run):
        if cycle.line is None:
            continue
        high = {name for name, wave in waves.items() if peak(time, wave, cycle.start, cycle.end) > level}
        if high != {cycle.line}:
            wrong[index] = sorted(high)
    return wrong


def pulses(time, wave, level, start, end):
    """(rise, fall) of each pulse that rises from start to end; fall is None
    for a pulse that never falls."""
    rises, falls = crossings(time, wave, level), crossings(time, wave, level, rising=False)
    found = []
    for rise in rises[(rises >= start) & (rises < end)]:
        fall = first(falls, rise)
        found.append((float(rise), fall))
    return found


def delay_and_width(time, waves, run, level):
    """Each addressed cycle's delay from its CLK rise to its line's first
    rise through level, and its narrowest pulse there. A cycle with no
    pulse has no delay and a width of 0."""
    delays, widths = {}, {}
    for index, cycle in enumerate(run):
        if cycle.line is None:
            continue
        found = pulses(time, waves[cycle.line], level, cycle.start, cycle.end)
        if not found:
            widths[index] = 0.0
            continue
        for rise, fall in found:
            if fall is None:
                raise Unmeasured(f"{cycle.line} rose in cycle {index} and never fell")
        delays[index] = found[0][0] - cycle.start
        widths[index] = min(fall - rise for rise, fall in found)
    return delays, widths


def rise_after_clock(time, wave, run, level):
    """{cycle: time} from each CLK rise to wave's first rise through level."""
    rises = crossings(time, wave, level)
    found = {}
    for index, cycle in enumerate(run):
        if cycle.line is None:
            continue
        when = first(rises, cycle.start, cycle.end)
        if when is None:
            raise Unmeasured(f"no rise through {level:.3f} V in cycle {index}")
        found[index] = when - cycle.start
    return found


def stage_delay(time, waves, enables, run, sides, level):
    """{cycle: time} from the addressed side's enable rising through level
    to the line's first rise through it, for cycles where both rose."""
    found = {}
    for index, cycle in enumerate(run):
        if cycle.line is None:
            continue
        enabled = first(crossings(time, enables[sides[cycle.line]], level), cycle.start, cycle.end)
        risen = first(crossings(time, waves[cycle.line], level), cycle.start, cycle.end)
        if enabled is not None and risen is not None:
            found[index] = risen - enabled
    return found


def enable_margin(time, nor, enables, run, rows, level):
    """{cycle: margin} from the slowest unselected NOR node falling through
    level to the earliest enable rising through it. A NOR node that does not
    fall counts as falling at the end of the cycle. rows maps each addressed
    line to its row; nor and enables are waves by name, nor in row order."""
    falls = [crossings(time, wave, level, rising=False) for wave in nor]
    rises = [crossings(time, wave, level) for wave in enables.values()]
    found = {}
    for index, cycle in enumerate(run):
        if cycle.line is None:
            continue
        selected = rows[cycle.line]
        slowest = max(first(times, cycle.start, cycle.end) or cycle.end
                      for row, times in enumerate(falls) if row != selected)
        enabled = [t for t in (first(times, cycle.start, cycle.end) for times in rises) if t is not None]
        if not enabled:
            raise Unmeasured(f"no enable line rose in cycle {index}")
        found[index] = min(enabled) - slowest
    return found


def restore(time, nor, run, vdd):
    """{cycle: volts} by which the lowest NOR node is below VDD at the CLK
    rise that ends each cycle, never below 0."""
    found = {}
    for index, cycle in enumerate(run):
        lowest = min(value_at(time, wave, cycle.end) for wave in nor)
        found[index] = max(vdd - lowest, 0.0)
    return found


def mean_current(time, current, start, end):
    """Mean current drawn from a supply source over start to end; ngspice
    gives a source's current into its positive node, so it is negated."""
    if not time[0] <= start < end <= time[-1]:
        raise Unmeasured(f"the run does not cover {start * 1e9:.3f} to {end * 1e9:.3f} ns")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    i = np.interp(t, time, current)
    return -float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))) / (end - start)

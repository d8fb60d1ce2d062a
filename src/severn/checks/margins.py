# ----------------------------------------------------------------------------
# margins.py    Bitcell storage nets, probed netlist and write trip
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np

BITLINES = ("BL", "BLB")
WORDLINE = "WL"
BITCELL_PORTS = ("BL", "BLB", "WL", "VDD", "VSS")
FAILED = re.compile(r"error|aborted|too small|singular|trouble with node", re.IGNORECASE)


class NotABitcell(ValueError):
    pass


class SimulationFailed(RuntimeError):
    pass


# --------------------------------- netlist ----------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str

    @property
    def polarity(self):
        model = self.model.lower()
        if "nfet" in model or "nmos" in model:
            return "n"
        if "pfet" in model or "pmos" in model:
            return "p"
        return None

    @property
    def ends(self):
        return {self.drain, self.source}


def tokens(line):
    """Fields of a card; quotes, braces and brackets keep their spaces."""
    found, current, depth, quoted = [], "", 0, False
    for char in line:
        if char == "'":
            quoted = not quoted
        elif not quoted and char in "({":
            depth += 1
        elif not quoted and char in ")}":
            depth -= 1
        if char.isspace() and not quoted and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if current:
        found.append(current)
    return found


def cards(lines):
    """Lines with their + continuations joined, comments dropped."""
    joined = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subcircuit(text, name):
    """(ports, raw body lines) of one subcircuit."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            break
    else:
        raise NotABitcell(f"the netlist holds no subcircuit {name}")

    # header continuations
    header = [lines[start]]
    end = start + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        header.append(lines[end])
        end += 1
    ports = [field for field in tokens(cards(header)[0])[2:] if "=" not in field]

    body = []
    for line in lines[end:]:
        fields = line.split()
        if fields and fields[0].lower() == ".ends":
            return ports, body
        if fields and fields[0].lower() == ".subckt":
            raise NotABitcell(f"subcircuit {name} holds another subcircuit definition")
        body.append(line)
    raise NotABitcell(f"subcircuit {name} has no .ends")


def cell(text, name, ports):
    """(ports, body) of one subcircuit, its ports checked by name and order,
    because decks connect cells by position."""
    found, body = subcircuit(text, name)
    if [p.upper() for p in found] != list(ports):
        raise NotABitcell(f"{name} has ports {' '.join(found)}, not {' '.join(ports)}")
    return found, body


def devices(body):
    found = []
    for card in cards(body):
        fields = tokens(card)
        if fields[0][0].lower() not in "xm":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        if len(nodes) != 5:
            continue
        device = Device(fields[0], nodes[4], *nodes[:4])
        if device.polarity:
            found.append(device)
    return found


def port(ports, name):
    matches = [p for p in ports if p.upper() == name]
    if len(matches) != 1:
        raise NotABitcell(f"the cell has no port {name} (ports {' '.join(ports)})")
    return matches[0]


def storage_nets(ports, body):
    """{BL: net, BLB: net}: each bitline's storage net. A storage net lies on
    an access device gated by WL and gates an n and a p device of the
    inverter that drives the other storage net."""
    wordline = port(ports, WORDLINE)
    bitlines = {name: port(ports, name) for name in BITLINES}
    every = devices(body)
    access = [d for d in every if d.polarity == "n" and d.gate == wordline]
    if not access:
        raise NotABitcell(f"no n device is gated by {wordline}")

    candidates = set().union(*(d.ends for d in access)) - set(ports)
    others = [d for d in every if d not in access]

    def opposite(net):
        driven = {d.polarity for d in others
                  if d.gate == net and d.ends & (candidates - {net})}
        return driven == {"n", "p"}

    storage = sorted(net for net in candidates if opposite(net))
    if len(storage) != 2:
        raise NotABitcell(f"found {len(storage)} storage nets ({' '.join(storage) or 'none'}), "
                          "not exactly two cross-coupled nets behind WL access devices")

    found = {}
    for name, bitline in bitlines.items():
        reached = {net for d in access if bitline in d.ends for net in d.ends if net in storage}
        if len(reached) != 1:
            raise NotABitcell(f"{bitline} reaches {len(reached)} storage nets through access devices, not one")
        found[name] = reached.pop()
    if found["BL"] == found["BLB"]:
        raise NotABitcell(f"BL and BLB reach the same storage net {found['BL']}")
    return found


def bitcell_storage(text, name="bitcell"):
    """Lowercase storage nets of a bitcell in a netlist, BL's side first."""
    ports, body = cell(text, name, BITCELL_PORTS)
    storage = storage_nets(ports, body)
    return storage["BL"].lower(), storage["BLB"].lower()


def probed(name, ports, body, storage, probed_name):
    """The subcircuit again, under probed_name, with the storage nets of BL
    and BLB added to its ports in that order."""
    header = f".subckt {probed_name} {' '.join(ports)} {storage['BL']} {storage['BLB']}"
    return "\n".join([f"* {name} with its storage nets as ports", header, *body,
                      f".ends {probed_name}", ""])


# -------------------------------- simulation --------------------------------

def check_log(text, analyses):
    bad = [line.strip() for line in text.splitlines() if FAILED.search(line)]
    if bad:
        raise SimulationFailed("ngspice: " + "; ".join(bad[:3]))
    done = text.count("No. of Data Rows")
    if done != analyses:
        raise SimulationFailed(f"ngspice finished {done} analyses of {analyses}")


# -------------------------------- write trip --------------------------------

def write_trip(time, bitline, stored, other, start):
    """Bitline voltage at which a stored 1 falls below its complement, on a
    bitline that ramps down from start."""
    time, bitline, stored, other = (np.asarray(a, dtype=float) for a in (time, bitline, stored, other))
    if not (len(time) == len(bitline) == len(stored) == len(other)) or len(time) < 2:
        raise SimulationFailed("the write curves differ in length or are empty")
    ramp = time >= start
    if not ramp.any():
        raise SimulationFailed(f"the write curve ends at {time[-1]:.3g} s, before the ramp")
    difference = (stored - other)[ramp]
    bitline = bitline[ramp]
    if difference[0] <= 0:
        raise SimulationFailed("the cell did not hold the written 1 when the ramp began")

    crossed = np.nonzero(difference <= 0)[0]
    if len(crossed) == 0:
        raise SimulationFailed(f"the cell did not flip with its bitline down to {bitline.min():.3f} V")
    after = crossed[0]
    before = after - 1
    share = difference[before] / (difference[before] - difference[after])
    return float(bitline[before] + share * (bitline[after] - bitline[before]))

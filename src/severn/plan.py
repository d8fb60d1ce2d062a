# ----------------------------------------------------------------------------
# plan.py    Nets of every gate and strip, shared by both views
# ----------------------------------------------------------------------------

from collections import Counter
from dataclasses import dataclass

from severn import params, tech


@dataclass(frozen=True)
class RowPlan:
    gate_nets: tuple
    strip_nets: tuple


def strip_nets(order, dummies=1):
    """Drain, source, drain ... under a row of A and B gates, with each end
    dummy's strips on the net of the strip it shares."""
    count = len(order)
    nets = []
    for k in range(count + 1):
        if k % 2:
            nets.append("S")
        else:
            nets.append("D" + order[min(k, count - 1)])
    return tuple([nets[0]] * dummies + nets + [nets[-1]] * dummies)


def gate_nets(order, rail, dummies=1):
    return tuple([rail] * dummies + ["G" + g for g in order] + [rail] * dummies)


def pair_rows(pair: params.MatchedPair):
    d = pair.dummies
    if pair.style == "common_centroid":
        orders = ("AB", "BA")
    else:
        orders = (pair.gate_order,)
    return [RowPlan(gate_nets(o, pair.rail, d), strip_nets(o, d)) for o in orders]


def dummies(rows, rail):
    """Dummy gates by the net that both of their strips sit on."""
    found = Counter()
    for row in rows:
        for i, gate in enumerate(row.gate_nets):
            if gate != rail:
                continue
            left, right = row.strip_nets[i], row.strip_nets[i + 1]
            if left != right:
                raise ValueError(f"dummy gate {i} sits between {left} and {right}")
            found[left] += 1
    return dict(found)


# ------------------------------ current mirror ------------------------------

def mirror_order(ratio):
    """Gate order of a 1:N mirror, R the reference and O the output, and
    whether the row starts on a source strip. Every drain strip lies between
    two gates of one device, so R keeps two fingers: in the centre for an
    even N, split over the two ends for an odd one."""
    if ratio % 2 == 0:
        return "O" * ratio + "RR" + "O" * ratio, True
    return "R" + "OO" * ratio + "R", False


def mirror_row(mirror: params.CurrentMirror):
    order, source_first = mirror_order(mirror.ratio)
    drains = {"R": "REF", "O": "OUT"}
    nets = []
    for k in range(len(order) + 1):
        if (k % 2 == 0) == source_first:
            nets.append("S")
        else:
            nets.append(drains[order[min(k, len(order) - 1)]])
    d = mirror.dummies
    strips = tuple([nets[0]] * d + nets + [nets[-1]] * d)
    gates = tuple([mirror.rail] * d + ["REF"] * len(order) + [mirror.rail] * d)
    return RowPlan(gates, strips), order


# ---------------------------- cross-coupled pair ----------------------------

CROSS_NETS = {"DA": "X", "DB": "Y", "GA": "Y", "GB": "X"}


def cross_rows(pair: params.CrossCoupledPair):
    """Rows of a cross-coupled pair: device A drains to X with its gate on
    Y, device B the reverse. The stacked style has one device a row, each
    on its own source."""
    rail, d = pair.rail, pair.dummies
    if pair.style == "stacked":
        upper = RowPlan(gate_nets("A", rail, d), tuple(["X"] * (d + 1) + ["SA"] * (d + 1)))
        lower = RowPlan(gate_nets("B", rail, d), tuple(["SB"] * (d + 1) + ["Y"] * (d + 1)))
        rows = [upper, lower]
    elif pair.style == "common_centroid":
        rows = [RowPlan(gate_nets(o, rail, d), strip_nets(o, d)) for o in ("AB", "BA")]
    else:
        order = "AB" if pair.fingers == 1 else "ABBA"
        rows = [RowPlan(gate_nets(order, rail, d), strip_nets(order, d))]
    return [RowPlan(renamed(r.gate_nets), renamed(r.strip_nets)) for r in rows]


def renamed(nets):
    return tuple(CROSS_NETS.get(n, n) for n in nets)


# ------------------------------- logic gates --------------------------------

GATE_KINDS = {
    # kind: input names, in the order of Gate.inputs
    "inv":          ("A",),
    "nand2":        ("A", "B"),       # A's nfet on the output, B's on VSS
    "nor2":         ("A", "B"),       # A's pfet on VDD, B's on the output
    "clocked_inv":  ("A", "EN", "ENB"),  # drives the output only while EN is high and ENB low
}


# Widest finger of each polarity in a logic row, nm; together they fill a row
# of the bitcell's 3.82 um pitch. A wider device is split into equal fingers,
# each a device of its own in both views, because ngspice bins an nf > 1
# device on its total width.
FINGER_MAX = {"n": 1000, "p": 1250}
FINGER_MIN = 420


def split(width_um, limit, what, least=FINGER_MIN):
    """Count and width in nm of the fewest equal fingers, each a multiple of
    10 nm, at least least and no wider than limit, that make up width_um."""
    total = params.to_nm(width_um, what)
    count = max(1, -(-total // limit))
    while total // count >= least:
        if total % (10 * count) == 0:
            return count, total // count
        count += 1
    raise ValueError(f"{what} = {width_um} um does not split into equal fingers of "
                     f"{least / 1000} to {limit / 1000} um on the 10 nm grid")


@dataclass(frozen=True)
class Gate:
    """One static gate of a logic cell; n_w and p_w are each device's width
    in um, so a NAND2 has two n devices of n_w in series."""
    name: str
    kind: str
    inputs: tuple
    output: str
    n_w: float
    p_w: float

    def __post_init__(self):
        if self.kind not in GATE_KINDS:
            raise ValueError(f"gate {self.name}: unknown kind {self.kind!r}")
        if len(self.inputs) != len(GATE_KINDS[self.kind]):
            raise ValueError(f"gate {self.name}: a {self.kind} takes {len(GATE_KINDS[self.kind])} inputs")
        for polarity in ("n", "p"):
            self.fingers(polarity)

    def fingers(self, polarity):
        """Count and width in nm of the fingers of each device of a polarity."""
        width = self.n_w if polarity == "n" else self.p_w
        return split(width, FINGER_MAX[polarity], f"gate {self.name}: {polarity}_w")

    def stacks(self):
        """(name, polarity, drain, gate, source, width) of each device, the
        series inner node named after the gate."""
        out, w_n, w_p = self.output, self.n_w, self.p_w
        inner = f"{self.name}_X"
        if self.kind == "inv":
            (a,) = self.inputs
            return [(f"{self.name}N", "n", out, a, "VSS", w_n), (f"{self.name}P", "p", out, a, "VDD", w_p)]
        if self.kind == "nand2":
            a, b = self.inputs
            return [(f"{self.name}NA", "n", out, a, inner, w_n), (f"{self.name}NB", "n", inner, b, "VSS", w_n),
                    (f"{self.name}PA", "p", out, a, "VDD", w_p), (f"{self.name}PB", "p", out, b, "VDD", w_p)]
        if self.kind == "nor2":
            a, b = self.inputs
            return [(f"{self.name}NA", "n", out, a, "VSS", w_n), (f"{self.name}NB", "n", out, b, "VSS", w_n),
                    (f"{self.name}PA", "p", inner, a, "VDD", w_p), (f"{self.name}PB", "p", out, b, inner, w_p)]
        a, en, enb = self.inputs
        inner_n, inner_p = f"{self.name}_XN", f"{self.name}_XP"
        return [(f"{self.name}ND", "n", inner_n, a, "VSS", w_n), (f"{self.name}NC", "n", out, en, inner_n, w_n),
                (f"{self.name}PD", "p", inner_p, a, "VDD", w_p), (f"{self.name}PC", "p", out, enb, inner_p, w_p)]

    def devices(self):
        """The devices of stacks() finger by finger, on the same nets. A
        device of several fingers numbers them from 1."""
        found = []
        for name, polarity, drain, gate, source, _ in self.stacks():
            count, width = self.fingers(polarity)
            found += [(each, polarity, drain, gate, source, width / 1000) for each in finger_names(name, count)]
        return found


def latch_gates(cell: params.AddressLatch):
    """Transparent while EN is high: the input clocked inverter drives
    M = not D while EN is high, the feedback one holds M while it is low.
    The input's nfet takes EN straight from the timing cell, so a rising D
    is shut out one gate after CLK rises, and a falling one two gates
    after, once ENB has risen."""
    clock = (cell.clock_n_w, cell.clock_p_w)
    hold = (cell.hold_n_w, cell.hold_p_w)
    output = (cell.output_n_w, cell.output_p_w)
    return [
        Gate("ENI", "inv", ("EN",), "ENB", *clock),
        Gate("IN", "clocked_inv", ("D", "EN", "ENB"), "M", cell.input_n_w, cell.input_p_w),
        Gate("MBI", "inv", ("M",), "MB", cell.inverter_n_w, cell.inverter_p_w),
        Gate("FB", "clocked_inv", ("MB", "ENB", "EN"), "M", *hold),
        Gate("QI", "inv", ("M",), "Q", *output),
        Gate("QBI", "inv", ("MB",), "QB", *output),
    ]


def timing_gates(cell: params.DecoderTiming):
    """CLKF, CLKD, PCH, LEN and the side enables, input to output. The
    chain's last stage is a NOR2 for each side, CLKD_s = NOR(D, SEL of the
    other side) = CLKD AND SEL_s, and WLENB_s = NAND(CLK, CLKD_s), so WLEN_s
    rises once the chain has passed CLK and falls two gates after CLK
    falls. PCH = NAND(CLKB, WLOFF) with WLOFF = NOR(WLEN_L, WLEN_R), read
    from the enable lines themselves: PCH rises two gates after CLK, with
    CLKF, and falls only once CLK is low and both enable lines have fallen,
    so no NOR node precharges under a high enable. The latch enable
    LEN = NOT CLK falls one gate after CLK rises, which sets the address
    hold time, and rises one gate after it falls. A new side select then
    reaches the side NAND2s at least four gates after CLK has, so it cannot
    raise an enable of the other side."""
    buffer = (cell.buffer_n_w, cell.buffer_p_w)
    delay = (cell.delay_n_w, cell.delay_p_w)
    side = (cell.side_n_w, cell.side_p_w)
    enable = (cell.enable_n_w, cell.enable_p_w)
    pch = (cell.pch_n_w, cell.pch_p_w)
    off = (cell.off_n_w, cell.off_p_w)
    gates = [
        Gate("I0", "inv", ("CLK",), "CLKB", *buffer),
        Gate("I1", "inv", ("CLKB",), "CLKF", *buffer),
    ]
    previous = "CLK"
    for stage in range(cell.delay_stages - 1):
        out = "CLKDB" if stage == cell.delay_stages - 2 else f"D{stage}"
        gates.append(Gate(f"D{stage}", "inv", (previous,), out, *delay))
        previous = out
    for s, other in (("L", "R"), ("R", "L")):
        gates += [Gate(f"ND{s}", "nor2", ("CLKDB", f"SEL_{other}"), f"CLKD_{s}", *delay),
                  Gate(f"NE{s}", "nand2", ("CLK", f"CLKD_{s}"), f"WLENB_{s}", *side),
                  Gate(f"IE{s}", "inv", (f"WLENB_{s}",), f"WLEN_{s}", *enable)]
    gates += [Gate("NO", "nor2", ("WLEN_L", "WLEN_R"), "WLOFF", *off),
              Gate("NP", "nand2", ("CLKB", "WLOFF"), "PCH", *pch),
              Gate("NL", "inv", ("CLK",), "LEN", cell.latch_n_w, cell.latch_p_w)]
    return gates


# -------------------------------- row decoder -------------------------------

# Widest finger of each device row in the row decoder's layout, nm: the n row,
# the p row of the word-line drivers and the inverter, the low p row of the
# precharge and keeper over the address devices, and the release devices,
# whose gate contacts sit inside the n row. A wider device is split into equal
# fingers, each a device of its own in both views, because ngspice bins an
# nf > 1 device on its total width.
DECODER_ROWS = {"n": 1000, "p": 1030, "low": 420, "release": 450}


@dataclass(frozen=True)
class Fingers:
    count: int
    w: int             # nm, one finger


def decoder_fingers(width_um, row, device, what):
    """The fewest equal fingers that make up width_um, each at least the
    device minimum and no wider than the row allows."""
    return Fingers(*split(width_um, DECODER_ROWS[row], what, tech.device(device).w_min))


def finger_names(name, count):
    """A device of several fingers numbers them from 1."""
    return [name] if count == 1 else [f"{name}{k}" for k in range(1, count + 1)]


def decoder_devices(cell: params.RowDecoder):
    """(name, kind, drain, gate, source, fingers) of every device of one row
    decoder; kind is n, p or keeper."""
    models = {"n": cell.n_device, "p": cell.p_device, "keeper": cell.keeper_device}

    def entry(name, field, kind, row, drain, gate, source):
        fingers = decoder_fingers(getattr(cell, field), row, models[kind], f"{name}: {field}")
        return (name, kind, drain, gate, source, fingers)

    devices = [entry("MPRE", "precharge_w", "p", "low", "NOR", "PCH", "VDD"),
               entry("MKEEP", "keeper_w", "keeper", "low", "NOR", "NORB", "VDD"),
               entry("MPF", "foot_precharge_w", "p", "low", "FOOT", "PCH", "VDD")]
    devices += [entry(f"MA{bit}", "address_w", "n", "n", "NOR", f"X{bit}", "FOOT")
                for bit in range(params.ROW_BITS)]
    devices += [entry("MFOOT", "foot_w", "n", "n", "FOOT", "CLKF", "VSS"),
                entry("MINVN", "inverter_n_w", "n", "n", "NORB", "NOR", "VSS"),
                entry("MINVP", "inverter_p_w", "p", "p", "NORB", "NOR", "VDD")]
    for side in ("L", "R"):
        wordline = f"LWL_{side}"
        devices += [entry(f"MDP{side}", "driver_p_w", "p", "p", wordline, "NORB", f"WLEN_{side}"),
                    entry(f"MDN{side}", "driver_n_w", "n", "n", wordline, "NORB", "VSS"),
                    entry(f"MRN{side}", "release_n_w", "n", "release", wordline, f"WLENB_{side}", "VSS")]
    return devices

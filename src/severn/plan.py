# ----------------------------------------------------------------------------
# plan.py    Nets of every gate and strip, shared by both views
# ----------------------------------------------------------------------------

from collections import Counter
from dataclasses import dataclass

from severn import params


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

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

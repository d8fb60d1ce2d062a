# ----------------------------------------------------------------------------
# snm.py    Static noise margin from a butterfly
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

BISECTIONS = 60
TOUCH = 1e-9                  # V, a corner this close to a curve is on it


class Garbled(ValueError):
    pass


# ---------------------------------- curves ----------------------------------

def read_table(path, columns, rows=11):
    """Named columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no curve file at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise Garbled(f"{path} is empty")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise Garbled(f"{path} has no column {', '.join(missing)} (header {lines[0].strip()!r})")

    values = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise Garbled(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise Garbled(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise Garbled(f"{path}:{number}: a value is not finite")
        values.append(row)
    if len(values) < rows:
        raise Garbled(f"{path} holds {len(values)} points, under the {rows} that a curve needs")

    table = np.array(values)
    return {name: table[:, names.index(name)] for name in columns}


def as_curve(q, qb, what):
    q, qb = np.asarray(q, dtype=float), np.asarray(qb, dtype=float)
    if q.ndim != 1 or q.shape != qb.shape or len(q) < 2:
        raise Garbled(f"{what}: Q and QB must be two equal rows of at least two points")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise Garbled(f"{what}: a point is not finite")
    return q, qb


def increasing(key, value, what):
    order = np.argsort(key, kind="stable")
    key, value = key[order], value[order]
    if np.any(np.diff(key) <= 0):
        raise Garbled(f"{what} is not single-valued")
    return key, value


# ------------------------------ Seevinck's method ---------------------------

def seevinck(forward, backward):
    """Largest square in each lobe, in V, as (Q low, Q high).

    forward holds (Q, QB) with Q forced, backward (Q, QB) with QB forced.
    Both are turned by 45 degrees, so that the diagonal of a square between
    them becomes vertical. The crossing nearest Q = QB splits the lobes, and
    a lobe that is missing gives a side of 0 or less.
    """
    rotated = []
    for (q, qb), what in ((forward, "forward curve"), (backward, "backward curve")):
        q, qb = as_curve(q, qb, what)
        across, along = (q - qb) / math.sqrt(2), (q + qb) / math.sqrt(2)
        rotated.append(increasing(across, along, f"{what}, turned by 45 degrees,"))
    (u1, v1), (u2, v2) = rotated

    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if low >= high:
        raise Garbled("the two curves do not overlap")
    grid = np.union1d(u1, u2)
    grid = grid[(grid >= low) & (grid <= high)]

    # diagonal from the backward curve up to the forward one
    diagonal = np.interp(grid, u1, v1) - np.interp(grid, u2, v2)
    middle = min(crossings(grid, diagonal), key=abs)
    return (diagonal[grid <= middle].max() / math.sqrt(2),
            -diagonal[grid >= middle].min() / math.sqrt(2))


def crossings(x, difference):
    """x where difference changes sign, or touches 0 at an end; stretches of
    exactly 0 are stepped over."""
    found = [x[end] for end in (0, -1) if abs(difference[end]) <= TOUCH]
    nonzero = np.nonzero(difference)[0]
    for before, after in zip(nonzero[:-1], nonzero[1:]):
        if np.sign(difference[before]) != np.sign(difference[after]):
            share = difference[before] / (difference[before] - difference[after])
            found.append(x[before] + share * (x[after] - x[before]))
    if not found:
        raise Garbled("the two curves never cross")
    return found


# ------------------------------- direct search ------------------------------

def direct(forward, backward):
    """Largest square in each lobe, in V, as (Q low, Q high), found by
    growing a square from every point of one curve until a corner leaves
    the lobe. The crossing nearest Q = QB splits the lobes, and a lobe that
    is missing gives 0."""
    q, qb = as_curve(*forward, "forward curve")
    forward_q, forward_qb = increasing(q, qb, "forward curve")
    q, qb = as_curve(*backward, "backward curve")
    backward_qb, backward_q = increasing(qb, q, "backward curve")

    def qb_of(x):
        return np.interp(x, forward_q, forward_qb)

    def q_of(y):
        return np.interp(y, backward_qb, backward_q)

    # metastable point, from Q = q_of(qb_of(Q))
    meeting = crossings(forward_q, q_of(forward_qb) - forward_q)
    middle_q = min(meeting, key=lambda x: abs(x - qb_of(x)))
    middle_qb = float(qb_of(middle_q))

    def known(x, y):
        return ((x >= forward_q[0] - TOUCH) & (x <= forward_q[-1] + TOUCH)
                & (y >= backward_qb[0] - TOUCH) & (y <= backward_qb[-1] + TOUCH))

    # Q low: left of and above the metastable point, under forward, right of backward
    def inside_low(x, y):
        return (known(x, y) & (x <= middle_q + TOUCH) & (y >= middle_qb - TOUCH)
                & (y <= qb_of(x) + TOUCH) & (x >= q_of(y) - TOUCH))

    def inside_high(x, y):
        return (known(x, y) & (x >= middle_q - TOUCH) & (y <= middle_qb + TOUCH)
                & (y >= qb_of(x) - TOUCH) & (x <= q_of(y) + TOUCH))

    span = max(np.ptp(forward_q), np.ptp(backward_qb))
    low = grow(backward_q, backward_qb, inside_low, span)
    high = grow(forward_q, forward_qb, inside_high, span)
    return low, high


def grow(x, y, inside, span):
    def fits(x, y, side):
        return (inside(x, y) & inside(x + side, y) & inside(x, y + side)
                & inside(x + side, y + side))

    start = fits(x, y, np.zeros_like(x))
    if not start.any():
        return 0.0
    x, y = x[start], y[start]

    small, large = np.zeros_like(x), np.full_like(x, span)
    for _ in range(BISECTIONS):
        middle = (small + large) / 2
        good = fits(x, y, middle)
        small = np.where(good, middle, small)
        large = np.where(good, large, middle)
    return float(small.max())

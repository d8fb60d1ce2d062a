# ----------------------------------------------------------------------------
# decoder_cycle.py    Timing diagram of one decoder bench cycle
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from severn import params
from severn.checks import decoder, raw

CELL = "decoder_column"
SIDES = ("L", "R")
LINES = {side: [f"lwl_{side.lower()}{row}" for row in range(params.ROWS)] for side in SIDES}
PERIOD = 4e-9
FIRST_RISE = 1e-9
INSTANCE = "xdut"           # the decoder bench's instance of the column


class Missing(RuntimeError):
    pass


def vector(vectors, name):
    if name not in vectors:
        raise Missing(f"the raw file holds no vector {name}")
    return np.asarray(vectors[name], dtype=float)


def selected(vectors, start, end, vdd):
    """The word line that passes VDD / 2 in the window, and the highest of the
    others there."""
    time = vector(vectors, "time")
    window = (time >= start) & (time < end)
    peaks = {name: vector(vectors, name)[window].max() for side in SIDES for name in LINES[side]}
    high = [name for name, value in peaks.items() if value > vdd / 2]
    if len(high) != 1:
        raise Missing(f"{len(high)} word lines pass VDD / 2 in the chosen cycle, not one")
    others = {name: value for name, value in peaks.items() if name != high[0]}
    return high[0], max(others, key=others.get)


def draw(folder, out, cycle, vdd):
    folder = Path(folder)
    for name in ("cells.spice", "decoder.raw"):
        if not (folder / name).is_file():
            raise Missing(f"{folder} holds no {name}; run the decoder bench first")
    nets = decoder.word_line_nets((folder / "cells.spice").read_text(), CELL, LINES)
    vectors = raw.read(folder / "decoder.raw")

    start = FIRST_RISE + cycle * PERIOD - 0.5e-9
    end = start + PERIOD
    line, other = selected(vectors, start, end, vdd)
    side = "L" if line.startswith("lwl_l") else "R"
    row = int(line[len("lwl_l"):])
    unselected_row = (row + 1) % params.ROWS

    inner = f"{INSTANCE}.{{}}".format
    traces = [
        ("CLK", "clk"),
        ("PCH", inner(nets.precharge)),
        (f"WLEN_{side}", inner(nets.enable[side])),
        (f"NOR, row {row}", inner(nets.nor[row])),
        (f"NOR, row {unselected_row}", inner(nets.nor[unselected_row])),
        (line.upper(), line),
        (f"{other.upper()}, highest other", other),
    ]
    time = vector(vectors, "time")
    window = (time >= start) & (time < end)
    figure, axes = plt.subplots(len(traces), 1, sharex=True, figsize=(7, 1.0 * len(traces) + 0.6))
    for axis, (label, name) in zip(axes, traces):
        axis.plot(time[window] * 1e9, vector(vectors, name.lower())[window], linewidth=1.0)
        axis.set_ylim(-0.15 * vdd, 1.15 * vdd)
        axis.set_yticks([0, vdd])
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    print(f"wrote {out} (cycle {cycle}, {line})")


def main(argv):
    if len(argv) != 5:
        print("usage: python -m severn.views.decoder_cycle RUN_FOLDER OUT.png CYCLE VDD", file=sys.stderr)
        return 2
    try:
        draw(argv[1], argv[2], int(argv[3]), float(argv[4]))
    except (Missing, decoder.Unmeasured, raw.Garbled, ValueError) as failure:
        print(f"decoder_cycle: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

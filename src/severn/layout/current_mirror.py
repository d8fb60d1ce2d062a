# ----------------------------------------------------------------------------
# current_mirror.py    One-row 1:N current mirror
# ----------------------------------------------------------------------------

from severn import params, plan
from severn.layout import mos
from severn.layout.canvas import Canvas
from severn.layout.matched_pair import ring_around
from severn.layout.route import M2_WIRE, VIA1, VIA1_PAD, hwire, via1, vwire
from severn.tech import rule

M1_SPACE = rule("m1_space")
M2_SPACE = rule("m2_space")
GATE_BAR = VIA1 + 2 * rule("m1_enclose_via_one")     # 320, a via1 with 0.085 um above and below
SOURCE_BAR = 300


def strip_tracks(row):
    """Heights of the OUT track and the REF vias, one pad and a space apart
    about the row's centre."""
    step = VIA1_PAD[1] + M2_SPACE
    step += (-step) % 10
    y_out = row.y_center - step // 2
    y_ref = row.y_center + step // 2
    if y_ref + VIA1_PAD[1] // 2 > row.m1_top:
        raise ValueError(f"w = {row.w / 1000} um is too narrow for the OUT track and the REF vias")
    return y_out, y_ref


def draw_mirror(canvas, mirror):
    """Every gate on a top pad, the active pads joined by a met1 bar. S is
    joined by a met1 bar below the row, OUT by a met2 track over it, and the
    REF strips rise on met2 to the gate bar."""
    row_plan, order = plan.mirror_row(mirror)
    d = mirror.dummies
    active = set(range(d, d + len(order)))
    every = set(range(len(row_plan.gate_nets)))
    row = mos.draw_row(canvas, mirror.device, mirror.w_nm, mirror.l_nm, row_plan.gate_nets,
                       row_plan.strip_nets, 0, heads={"top": every, "bottom": set()})

    # gate bar over the active pads
    # The pads start 0.13 um above the strips, so the bar between them
    # starts at the full met1 space instead.
    pads = [row.heads[("top", i)] for i in sorted(active)]
    bar_bottom = row.m1_top + M1_SPACE
    bar_top = max(max(p[3] for p in pads), bar_bottom + GATE_BAR)
    canvas.box("met1", pads[0][0], bar_bottom, pads[-1][2], bar_top)
    y_bar = (bar_bottom + bar_top) // 2
    y_bar -= y_bar % 5

    # output track
    y_out, y_ref = strip_tracks(row)
    outs = [row.strip_x[j] for j in row.strip_for("OUT")]
    for x in outs:
        via1(canvas, x, y_out)
    hwire(canvas, "met2", min(outs), max(outs), y_out, M2_WIRE)

    # reference drains up to the gate bar
    refs = row.strip_for("REF")
    for j in refs:
        via1(canvas, row.strip_x[j], y_ref)
    sides = {}
    for j in refs:
        x = row.strip_x[j]
        sides.setdefault((x > 0) - (x < 0), []).append(j)
    for group in sides.values():
        xs = [row.strip_x[j] for j in group]
        rise = min(group, key=lambda j: abs(row.strip_x[j]))
        hwire(canvas, "met2", min(xs), max(xs), y_ref, M2_WIRE)

        # An end strip of an odd N sits beside a dummy pad, too close for
        # the bar to reach it, so its via lands on the nearest active pad.
        if {rise - 1, rise} <= active:
            x_via = row.strip_x[rise]
        else:
            x_via = min((row.gate_x[i] for i in active), key=lambda x: abs(x - row.strip_x[rise]))
        vwire(canvas, "met2", row.strip_x[rise], y_ref, y_bar, M2_WIRE)
        # as tall as a via pad, so that it is the via's landing too
        hwire(canvas, "met2", row.strip_x[rise], x_via, y_bar, VIA1_PAD[1])
        canvas.square("via", x_via, y_bar, VIA1)

    # source bar below the row
    sources = [row.strip_x[j] for j in row.strip_for("S")]
    source_top = row.m1_bottom - M1_SPACE
    source_bottom = source_top - SOURCE_BAR
    half = mos.STRIP_M1 // 2
    for x in sources:
        canvas.box("met1", x - half, source_bottom, x + half, row.m1_bottom)
    canvas.box("met1", min(sources) - half, source_bottom, max(sources) + half, source_top)

    # ring, clear of both bars
    gate_bar = (pads[0][0], bar_bottom, pads[-1][2], bar_top)
    source_bar = (min(sources) - half, source_bottom, max(sources) + half, source_top)
    outer = ring_around(canvas, mirror, [row], [gate_bar, source_bar])

    # ports
    canvas.label("met1", "REF", 0, y_bar)
    canvas.label("met2", "OUT", 0, y_out)
    canvas.label("met1", "S", 0, source_top - SOURCE_BAR // 2)
    return row, outer, order


def build(name, mirror: params.CurrentMirror, kit="sky130A"):
    canvas = Canvas(name, kit)
    row, outer, order = draw_mirror(canvas, mirror)
    canvas.rows = [row]
    canvas.outer = outer
    canvas.order = order
    return canvas

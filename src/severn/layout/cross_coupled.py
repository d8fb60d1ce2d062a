# ----------------------------------------------------------------------------
# cross_coupled.py    Cross-coupled pairs: centroid, interdigitated, stacked
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from severn import params, plan
from severn.layout import mos
from severn.layout.canvas import Canvas
from severn.layout.matched_pair import ring_around
from severn.layout.route import M2_WIRE, VIA1_PAD, VIA2_PAD_M3, hwire, via1, via2, vwire
from severn.tech import rule

LICON = rule("licon_size")
HALF_LICON = LICON // 2
M1_SPACE = rule("m1_space")
M2_SPACE = rule("m2_space")
NPC_REACH = HALF_LICON + rule("npc_enclose_licon")
HEAD_POLY = HALF_LICON + rule("poly_enclose_licon_one")

# A head's met1 pad runs from 0.06 um past its licon on the diffusion side to
# 0.09 um past it on the far side, so a via1 sits 15 nm off the licon centre
# to keep 0.085 um of met1 on both long edges (via.5a).
PAD_SHIFT = (rule("m1_enclose_mcon_one") - mos.PAD_UP) // 2
# X crosses on met1, which carries more capacitance than Y's met2. X drops
# to met2 1.25 pitches out, the nearest place clear of A's pad vias, and a
# stub on Y's outer drain strip makes up the rest. Both stub lengths were
# tuned on the extracted netlists; the capacitance check holds X and Y
# within 10 aF. The single-row pair also keeps its ring 0.4 um further from
# X's bar, which otherwise couples to the ring alone.
Y_STUB = 160
Y_STUB_SINGLE = 750
RING_CLEAR = 400


@dataclass
class Window:
    """A box on the cell's centre inside which the layout is allowed to
    break the cell's mirror symmetry, because X and Y cross there."""
    x1: int
    y1: int
    x2: int
    y2: int

    def box(self):
        return (self.x1, self.y1, self.x2, self.y2)


def check_window(window, cell):
    """A window lies inside the cell, centred on its vertical axis."""
    if window is None:
        return
    x1, y1, x2, y2 = window.box()
    if x2 - x1 > cell.width() or x1 < cell.left or x2 > cell.right:
        raise ValueError(f"window from x = {x1} to {x2} nm is wider than the cell "
                         f"({cell.left} to {cell.right} nm)")
    if y1 < cell.bottom or y2 > cell.top or y2 <= y1:
        raise ValueError(f"window from y = {y1} to {y2} nm does not lie within the cell's height")
    if x1 + x2 != cell.left + cell.right:
        raise ValueError(f"window from x = {x1} to {x2} nm is not centred on the cell's axis")


def snap10(value):
    return value + (-value) % 10


def head_rows(rows, window_side, every_rail):
    """Heads facing the window for the active gates, outer heads for the
    dummies, which are tied to the ring there."""
    heads = []
    for plan_row, inner in zip(rows, window_side):
        active = {i for i, n in enumerate(plan_row.gate_nets) if n not in every_rail}
        dummy = set(range(len(plan_row.gate_nets))) - active
        outer = "top" if inner == "bottom" else "bottom"
        heads.append({inner: active, outer: dummy})
    return heads


def dummies_through(canvas, upper, lower, rail):
    """Dummy poly runs on through the window from row to row."""
    for i, net in enumerate(upper.gate_nets):
        if net != rail:
            continue
        x = upper.gate_x[i]
        canvas.box("poly", x - upper.l // 2, lower.y_top, x + upper.l // 2, upper.y_bottom)


def via_stack(canvas, x, y):
    """Strip met1 up to met3."""
    via1(canvas, x, y)
    via2(canvas, x, y)


def pad_level(row, sign):
    """Centre of an inner pad's met1, where its via1 sits."""
    end = "bottom" if sign > 0 else "top"
    return mos.head_licon_y(row, end) + sign * PAD_SHIFT


def bar_gap(polarity):
    """Licon of an inner pad to X's bar: the pad's far edge clears the bar
    by 0.14 um, and Y's met2 clears X's via pads by the same."""
    bar = M2_WIRE // 2
    return max(bar + M1_SPACE + mos.PAD_UP + HALF_LICON,
               VIA1_PAD[1] // 2 + M2_SPACE + M2_WIRE // 2 - PAD_SHIFT)


def twist_half(canvas, row, y_bar, sign, stub=Y_STUB):
    """One row's side of the crossing, for a row whose inner pads face the
    bar at y_bar from above (sign 1) or below (-1). X runs from B's pad
    down to the bar, along it on met1 and out on met2 to the outer X
    strip. Y leaves A's pad on via1 and runs on met2 to the outer Y strip."""
    end = "bottom" if sign > 0 else "top"
    x_out = 2 * row.pitch
    x_via = 5 * row.pitch // 4
    bar = M2_WIRE // 2

    # drains over the row, on met2
    for net in ("X", "Y"):
        xs = [row.strip_x[j] for j in row.strip_for(net)]
        for x in xs:
            via1(canvas, x, row.y_center)
        hwire(canvas, "met2", min(xs), max(xs), row.y_center, M2_WIRE)

    # X
    i = row.gates_for("X")[0]
    pad = row.heads[(end, i)]
    canvas.box("met1", pad[0], min(pad[1], y_bar - bar), pad[2], max(pad[3], y_bar + bar))
    hwire(canvas, "met1", row.gate_x[i], -sign * x_via, y_bar, M2_WIRE)
    via1(canvas, -sign * x_via, y_bar)
    hwire(canvas, "met2", -sign * x_via, -sign * x_out, y_bar, M2_WIRE)
    vwire(canvas, "met2", -sign * x_out, row.y_center, y_bar, M2_WIRE)

    # Y
    y_pad = pad_level(row, sign)
    x_pad = row.gate_x[row.gates_for("Y")[0]]
    via1(canvas, x_pad, y_pad)
    hwire(canvas, "met2", x_pad, sign * x_out, y_pad, M2_WIRE)
    vwire(canvas, "met2", sign * x_out, row.y_center, y_pad, M2_WIRE)

    # Y's balancing stub: the outer Y strip runs on toward the bar, under
    # Y's own met2
    if not stub:
        return
    x = sign * x_out
    if sign > 0:
        canvas.box("met1", x - mos.STRIP_M1 // 2, row.m1_bottom - stub, x + mos.STRIP_M1 // 2, row.m1_bottom)
    else:
        canvas.box("met1", x - mos.STRIP_M1 // 2, row.m1_top, x + mos.STRIP_M1 // 2, row.m1_top + stub)


# ----------------------------- common centroid ------------------------------

def window_height(polarity, gap):
    """Half-height of the window: the inner heads' licon sits gap above the
    centre line."""
    return snap10(gap + mos.head_offset(polarity) + HALF_LICON)


def draw_two_rows(canvas, pair, top_plan, bottom_plan, half):
    """Rows centred half above and below the cell's centre line, with their
    gate heads facing the window and the dummies tied through it."""
    w, l = pair.w_nm, pair.l_nm
    heads = head_rows([top_plan, bottom_plan], ["bottom", "top"], {pair.rail})
    upper = mos.draw_row(canvas, pair.device, w, l, top_plan.gate_nets, top_plan.strip_nets,
                         half + w // 2, heads=heads[0])
    lower = mos.draw_row(canvas, pair.device, w, l, bottom_plan.gate_nets, bottom_plan.strip_nets,
                         -half - w // 2, heads=heads[1])
    dummies_through(canvas, upper, lower, pair.rail)
    return upper, lower


def draw_common_centroid(canvas, pair):
    """Rows AB over BA with their gates contacted inside the window. X
    crosses the window on met1 from side to side, Y on met2 from top to
    bottom, and the source passes over both on met3."""
    top_plan, bottom_plan = plan.cross_rows(pair)

    half = window_height(pair.polarity, bar_gap(pair.polarity))
    upper, lower = draw_two_rows(canvas, pair, top_plan, bottom_plan, half)

    y_pad = pad_level(upper, 1)
    for row, sign in ((upper, 1), (lower, -1)):
        twist_half(canvas, row, 0, sign)

    # Y's link through the centre; each A pad stands 30 nm proud of its
    # wire, so the notch it would leave beside the link is filled
    vwire(canvas, "met2", 0, -y_pad, y_pad, M2_WIRE)
    x_pad = upper.gate_x[upper.gates_for("Y")[0]]
    notch = (x_pad - VIA1_PAD[0] // 2, y_pad - VIA1_PAD[1] // 2, M2_WIRE // 2, y_pad + M2_WIRE // 2)
    canvas.box("met2", *notch)
    canvas.box("met2", -notch[2], -notch[3], -notch[0], -notch[1])

    # source over the window on met3
    s = upper.strip_for("S")[0]
    x_s = upper.strip_x[s]
    for row in (upper, lower):
        via_stack(canvas, x_s, row.y_center)
    vwire(canvas, "met3", x_s, lower.y_center, upper.y_center, VIA2_PAD_M3[0])

    rows = [upper, lower]
    outer = ring_around(canvas, pair, rows, [])

    canvas.label("met2", "X", upper.strip_x[upper.strip_for("X")[-1]], upper.y_center)
    canvas.label("met2", "Y", upper.strip_x[upper.strip_for("Y")[0]], upper.y_center)
    canvas.label("met3", "S", x_s, upper.y_center)
    reach = 2 * upper.pitch + max(M2_WIRE, VIA1_PAD[0]) // 2
    window = Window(-reach, lower.y_top, reach, upper.y_bottom)
    return rows, outer, window


# ------------------------------ interdigitated ------------------------------

def draw_single(canvas, pair):
    """One AB row, one finger a device. The mirror exchanges A and B, so
    the cell equals its mirror image but for the crossing under the row,
    which is the common-centroid pair's upper half."""
    w, l = pair.w_nm, pair.l_nm
    (row_plan,) = plan.cross_rows(pair)
    (heads,) = head_rows([row_plan], ["bottom"], {pair.rail})
    row = mos.draw_row(canvas, pair.device, w, l, row_plan.gate_nets, row_plan.strip_nets, 0, heads=heads)
    y_bar = mos.head_licon_y(row, "bottom") - bar_gap(pair.polarity)
    twist_half(canvas, row, y_bar, 1, Y_STUB_SINGLE)

    # Y's outer met2 runs down as far as X's, so the two sides match but
    # for the crossing itself
    vwire(canvas, "met2", 2 * row.pitch, pad_level(row, 1), y_bar, M2_WIRE)

    x_via = 5 * row.pitch // 4
    keep = (-x_via, y_bar - VIA1_PAD[1] // 2 - RING_CLEAR, x_via, y_bar)
    outer = ring_around(canvas, pair, [row], [keep])

    canvas.label("met2", "X", row.strip_x[row.strip_for("X")[-1]], row.y_center)
    canvas.label("met2", "Y", row.strip_x[row.strip_for("Y")[0]], row.y_center)
    canvas.label("met1", "S", row.strip_x[row.strip_for("S")[0]], row.y_center)
    reach = 2 * row.pitch + max(M2_WIRE, VIA1_PAD[0]) // 2
    window = Window(-reach, canvas.inner[1], reach, row.y_bottom)
    return [row], outer, window


def draw_interdigitated(canvas, pair):
    """One ABBA row. Each device maps onto itself in the mirror, so the
    cell is mirror-symmetric and needs no crossing: B's gates (X) are
    joined over the row to A's drains, and A's gates (Y) under the row to
    B's drain in the centre. The source runs over the row on met3."""
    if pair.fingers == 1:
        return draw_single(canvas, pair)
    w, l = pair.w_nm, pair.l_nm
    rail = pair.rail
    (row_plan,) = plan.cross_rows(pair)
    gates = row_plan.gate_nets
    x_gates = {i for i, n in enumerate(gates) if n == "X"}
    y_gates = {i for i, n in enumerate(gates) if n == "Y"}
    dummy = {i for i, n in enumerate(gates) if n == rail}
    row = mos.draw_row(canvas, pair.device, w, l, gates, row_plan.strip_nets, 0,
                       heads={"top": x_gates | dummy, "bottom": y_gates | dummy})
    y_top = mos.head_licon_y(row, "top") - PAD_SHIFT
    y_bottom = mos.head_licon_y(row, "bottom") + PAD_SHIFT

    # drains and source
    xs = {net: [row.strip_x[j] for j in row.strip_for(net)] for net in ("X", "Y", "S")}
    for x in xs["X"] + xs["Y"]:
        via1(canvas, x, row.y_center)
    for side in (-1, 1):
        outer = [x for x in xs["X"] if x * side > 0]
        hwire(canvas, "met2", min(outer), max(outer), row.y_center, M2_WIRE)
    for x in xs["S"]:
        via_stack(canvas, x, row.y_center)
    hwire(canvas, "met3", min(xs["S"]), max(xs["S"]), row.y_center, VIA2_PAD_M3[0])

    # X over the row: B's pads to A's inner drain strips
    pads = [row.gate_x[i] for i in sorted(x_gates)]
    inner_x = [min((x for x in xs["X"] if x * side > 0), key=abs) for side in (-1, 1)]
    for x in pads:
        via1(canvas, x, y_top)
    hwire(canvas, "met2", min(inner_x), max(inner_x), y_top, M2_WIRE)
    for x in inner_x:
        vwire(canvas, "met2", x, row.y_center, y_top, M2_WIRE)

    # Y under the row: A's pads to B's drain
    pads = [row.gate_x[i] for i in sorted(y_gates)]
    for x in pads:
        via1(canvas, x, y_bottom)
    hwire(canvas, "met2", min(pads), max(pads), y_bottom, M2_WIRE)
    (x_y,) = xs["Y"]
    vwire(canvas, "met2", x_y, row.y_center, y_bottom, M2_WIRE)

    outer = ring_around(canvas, pair, [row], [])
    canvas.label("met2", "X", inner_x[0], y_top)
    canvas.label("met2", "Y", x_y, row.y_center)
    canvas.label("met3", "S", 0, row.y_center)
    return [row], outer, None


# --------------------------------- stacked ----------------------------------

def draw_stacked(canvas, pair):
    """Device A over device B, each in its own row on its own source. The
    cell equals its 180 degree rotation with X and Y exchanged, so the two
    nets carry equal wiring: A's gate (Y) leaves its pad on met1 to the
    right and drops into B's drain, and B's gate (X) the reverse."""
    top_plan, bottom_plan = plan.cross_rows(pair)

    # pads on the centre line keep npc.2 between their npc bands
    gap = max(NPC_REACH + rule("npc_space") // 2,
              HEAD_POLY + rule("poly_space") // 2)
    half = window_height(pair.polarity, gap)
    upper, lower = draw_two_rows(canvas, pair, top_plan, bottom_plan, half)

    # drains and sources over each row, on met2
    labels = {}
    for row in (upper, lower):
        for net in set(row.strip_nets):
            xs = [row.strip_x[j] for j in row.strip_for(net)]
            for x in xs:
                via1(canvas, x, row.y_center)
            hwire(canvas, "met2", min(xs), max(xs), row.y_center, M2_WIRE)
            labels[net] = (xs[0], row.y_center)

    # gates across to the other row's drain on met1
    for row, other, end, gate in ((upper, lower, "bottom", "Y"), (lower, upper, "top", "X")):
        i = row.gates_for(gate)[0]
        pad = row.heads[(end, i)]
        y = (pad[1] + pad[3]) // 2
        x_drop = max((other.strip_x[j] for j in other.strip_for(gate)), key=abs)
        hwire(canvas, "met1", row.gate_x[i], x_drop, y, M2_WIRE)
        edge = other.m1_top if other is lower else other.m1_bottom
        canvas.box("met1", x_drop - mos.STRIP_M1 // 2, min(y, edge), x_drop + mos.STRIP_M1 // 2, max(y, edge))

    rows = [upper, lower]
    outer = ring_around(canvas, pair, rows, [])
    for net in ("X", "Y", "SA", "SB"):
        canvas.label("met2", net, *labels[net])
    return rows, outer, None


def build(name, pair: params.CrossCoupledPair, kit="sky130A"):
    canvas = Canvas(name, kit)
    draw = {"common_centroid": draw_common_centroid,
            "interdigitated": draw_interdigitated,
            "stacked": draw_stacked}[pair.style]
    rows, outer, window = draw(canvas, pair)
    check_window(window, canvas.cell.bbox())
    canvas.rows = rows
    canvas.outer = outer
    canvas.window = window
    return canvas

# ----------------------------------------------------------------------------
# matched_pair.py    Interdigitated and common-centroid matched pairs
# ----------------------------------------------------------------------------

from severn import params, plan, tech
from severn.layout import guard_ring, mos
from severn.layout.canvas import Canvas
from severn.layout.route import M2_WIRE, VIA1_PAD, VIA2_PAD_M2, VIA2_PAD_M3, hwire, via1, via2, vwire
from severn.tech import rule

LICON = rule("licon_size")
HALF_LICON = LICON // 2
TAP_TO_DIFF = 340          # over difftap.3, so both implants stay 0.09 um apart

# Drain B's met3 crossing and via2 stacks carry about 70 aF more than drain
# A's met2 one. A met2 stub on each of drain A's row segments, tuned on the
# extracted netlists, makes that up, and the capacitance check holds it.
DRAIN_A_STUB = 340
M1_SPACE = rule("m1_space")
M2_SPACE = rule("m2_space")


def ring_for(canvas, pair, content, top_clear, bottom_clear, rows):
    """Tap ring around the content box, at the tap-to-diffusion spacing and
    clear of the gate pads above and below. Magic holds gate contacts 0.235 um
    from a p-tap as from p-diffusion, so the ring keeps that too."""
    x1, y1, x2, y2 = content
    reach = HALF_LICON + rule("poly_licon_pdiff_space")
    top_clear = max(top_clear, max(mos.head_licon_y(r, "top") for r in rows) + reach)
    bottom_clear = min(bottom_clear, min(mos.head_licon_y(r, "bottom") for r in rows) - reach)
    inner = (x1 - TAP_TO_DIFF, min(y1 - TAP_TO_DIFF, bottom_clear),
             x2 + TAP_TO_DIFF, max(y2 + TAP_TO_DIFF, top_clear))
    inner = tuple(v - v % 10 if i < 2 else v + (-v) % 10 for i, v in enumerate(inner))
    kind = "ptap" if pair.polarity == "n" else "ntap"
    outer = guard_ring.draw_ring(canvas, kind, inner)
    return inner, outer


def ring_clear_of(canvas, pair, rows, extra):
    """Ring clear of every row's pads and of the boxes in extra (met1 that
    is not a pad), with the rail's label on its top side."""
    boxes = [b for row in rows for b in row.heads.values() if b] + list(extra)
    top_clear = max(b[3] for b in boxes) + M1_SPACE
    bottom_clear = min(b[1] for b in boxes) - M1_SPACE
    content = (min(r.x_left for r in rows), min(r.y_bottom for r in rows),
               max(r.x_right for r in rows), max(r.y_top for r in rows))
    inner, outer = ring_for(canvas, pair, content, top_clear, bottom_clear, rows)
    canvas.label("met1", pair.rail, 0, outer[3] - guard_ring.TAP // 2)
    canvas.inner = inner
    return inner, outer


def ring_around(canvas, pair, rows, extra):
    """The ring of ring_clear_of, with the dummies' outer pads tied to it."""
    inner, outer = ring_clear_of(canvas, pair, rows, extra)
    for row in rows:
        tie_dummies(canvas, row, "top", inner[3], pair.rail)
        tie_dummies(canvas, row, "bottom", inner[1], pair.rail)
    return outer


def tie_dummies(canvas, row, end, ring_edge, rail):
    for i, net in enumerate(row.gate_nets):
        box = row.heads.get((end, i))
        if box is None or net != rail:
            continue
        x1, y1, x2, y2 = box
        if end == "top":
            canvas.box("met1", x1, y2 - 10, x2, ring_edge)
        else:
            canvas.box("met1", x1, ring_edge, x2, y1 + 10)


# ----------------------------- common centroid ------------------------------

def draw_common_centroid(canvas, pair, ring=True):
    """Rows AB over BA. The gates and drains cross between the rows in a
    point-symmetric window: gate A in poly and gate B in li1, drain A on
    met2 and drain B on met3."""
    dev = tech.device(pair.device)
    w, l = pair.w_nm, pair.l_nm
    offset = mos.head_offset(dev.polarity)
    rail = pair.rail
    d = pair.dummies

    # window between the rows
    bar = l
    b_licon = bar // 2 + rule("poly_space") + HALF_LICON + rule("poly_enclose_licon_one")
    window = b_licon + HALF_LICON + offset
    window += (-window) % 10

    top_plan, bottom_plan = plan.pair_rows(pair)
    every = set(range(len(top_plan.gate_nets)))
    upper = mos.draw_row(canvas, pair.device, w, l, top_plan.gate_nets, top_plan.strip_nets,
                         window + w // 2, heads={"top": every, "bottom": set()})
    lower = mos.draw_row(canvas, pair.device, w, l, bottom_plan.gate_nets, bottom_plan.strip_nets,
                         -window - w // 2, heads={"top": set(), "bottom": every})

    a_up, b_up = upper.gate_x[d], upper.gate_x[d + 1]
    # gate A: poly from the upper left finger to the lower right one
    canvas.box("poly", a_up - l // 2, -bar // 2, a_up + l // 2, upper.y_bottom)
    canvas.box("poly", a_up - l // 2, -bar // 2, b_up + l // 2, bar // 2)
    canvas.box("poly", b_up - l // 2, lower.y_top, b_up + l // 2, bar // 2)

    # gate B: contacted ends joined by a li1 zig-zag over the A bar
    canvas.box("poly", b_up - l // 2, b_licon, b_up + l // 2, upper.y_bottom)
    canvas.box("poly", a_up - l // 2, lower.y_top, a_up + l // 2, -b_licon)
    for x, y, facing in ((b_up, b_licon, -1), (a_up, -b_licon, 1)):
        mos.draw_head(canvas, x, y, l, facing, metal=False)
        mos.npc_band(canvas, [x], y, l)
    li = rule("li_width")
    vwire(canvas, "li1", b_up, b_licon, 0, li)
    hwire(canvas, "li1", a_up, b_up, 0, li)
    vwire(canvas, "li1", a_up, 0, -b_licon, li)

    # dummies run through the window
    for i in list(range(d)) + list(range(d + 2, 2 * d + 2)):
        x = upper.gate_x[i]
        canvas.box("poly", x - l // 2, lower.y_top, x + l // 2, upper.y_bottom)

    # common source straight through on met1
    s = upper.strip_for("S")[0]
    x_s = upper.strip_x[s]
    canvas.box("met1", x_s - mos.STRIP_M1 // 2, lower.m1_top, x_s + mos.STRIP_M1 // 2, upper.m1_bottom)

    # drains: each row's pair of strips on a met2 segment
    segments = {}
    for row in (upper, lower):
        for net in ("DA", "DB"):
            xs = [row.strip_x[j] for j in row.strip_for(net)]
            for x in xs:
                via1(canvas, x, row.y_center)
            hwire(canvas, "met2", min(xs), max(xs), row.y_center, M2_WIRE)
            if net == "DA":
                outer = max(xs, key=abs)
                hwire(canvas, "met2", outer, outer + (DRAIN_A_STUB if outer > 0 else -DRAIN_A_STUB),
                      row.y_center, M2_WIRE)
            inner = min(xs, key=abs)
            segments[(row is upper, net)] = inner

    # drain A crosses on met2, drain B on met3
    xa_up, xa_low = segments[(True, "DA")], segments[(False, "DA")]
    vwire(canvas, "met2", xa_up, upper.y_center, 0, M2_WIRE)
    hwire(canvas, "met2", xa_up, xa_low, 0, M2_WIRE)
    vwire(canvas, "met2", xa_low, 0, lower.y_center, M2_WIRE)

    xb_up, xb_low = segments[(True, "DB")], segments[(False, "DB")]
    lift = M2_WIRE // 2 + M2_SPACE + VIA2_PAD_M2[1] // 2
    lift += (-lift) % 5
    vwire(canvas, "met2", xb_up, upper.y_center, lift, M2_WIRE)
    vwire(canvas, "met2", xb_low, -lift, lower.y_center, M2_WIRE)
    via2(canvas, xb_up, lift)
    via2(canvas, xb_low, -lift)
    # as wide as the via2 landing, so the pad leaves no notch
    m3 = VIA2_PAD_M3[0]
    vwire(canvas, "met3", xb_up, lift, 0, m3)
    hwire(canvas, "met3", xb_up, xb_low, 0, m3)
    vwire(canvas, "met3", xb_low, 0, -lift, m3)

    # ports
    canvas.label("met2", "DA", xa_up, upper.y_center)
    canvas.label("met2", "DB", xb_up, upper.y_center)
    ga = upper.heads[("top", d)]
    gb = upper.heads[("top", d + 1)]
    canvas.label("met1", "GA", (ga[0] + ga[2]) // 2, (ga[1] + ga[3]) // 2)
    canvas.label("met1", "GB", (gb[0] + gb[2]) // 2, (gb[1] + gb[3]) // 2)
    canvas.label("met1", "S", x_s, 0)
    if not ring:
        return [upper, lower], None
    return [upper, lower], ring_around(canvas, pair, [upper, lower], [])


# ------------------------------ interdigitated ------------------------------

def draw_interdigitated(canvas, pair, ring=True):
    """One row in the asked gate order. Drains and source are joined by met2
    tracks over the row, gates by two met2 tracks in each head band."""
    w, l = pair.w_nm, pair.l_nm
    d = pair.dummies
    order = pair.gate_order
    (row_plan,) = plan.pair_rows(pair)
    row = mos.draw_row(canvas, pair.device, w, l, row_plan.gate_nets, row_plan.strip_nets, 0)

    # drain and source tracks over the row
    tracks = {}
    step = VIA1_PAD[1] + M2_SPACE
    nets = [n for n in ("DA", "S", "DB") if len(row.strip_for(n)) > 1]
    ys = [(2 * k - (len(nets) - 1)) * step // 2 for k in range(len(nets))]
    if nets and max(ys) + VIA1_PAD[1] // 2 > row.m1_top:
        raise ValueError(f"w = {pair.w} um is too narrow for {len(nets)} strip tracks under order {order!r}")
    for net, y in zip(nets, reversed(ys)):
        xs = [row.strip_x[j] for j in row.strip_for(net)]
        for x in xs:
            via1(canvas, x, y)
        hwire(canvas, "met2", min(xs), max(xs), y, M2_WIRE)
        tracks[net] = (xs[0], y)

    # gate tracks: A on the pads, B one track further out
    out = mos.PAD_UP + HALF_LICON
    gates = {}
    for end, sign in (("top", 1), ("bottom", -1)):
        y_licon = mos.head_licon_y(row, end)
        y_a = y_licon + sign * (out - VIA1_PAD[1] // 2)
        y_b = y_a + sign * (VIA1_PAD[1] + M2_SPACE)
        for net, y in (("GA", y_a), ("GB", y_b)):
            idx = row.gates_for(net)
            for i in idx:
                x = row.gate_x[i]
                if net == "GB":
                    vwire(canvas, "met1", x, y_licon, y, mos.PAD_M1)
                via1(canvas, x, y)
            xs = [row.gate_x[i] for i in idx]
            hwire(canvas, "met2", min(xs), max(xs), y, M2_WIRE)
            gates[(end, net)] = (xs[0], y)

    for net, (x, y) in tracks.items():
        canvas.label("met2", net, x, y)
    for net in ("DA", "DB", "S"):
        if net not in tracks:
            j = row.strip_for(net)[0]
            canvas.label("met1", net, row.strip_x[j], row.y_center)
    for net in ("GA", "GB"):
        x, y = gates[("top", net)]
        canvas.label("met2", net, x, y)
    if not ring:
        return [row], None
    tracks_out = [(x - VIA1_PAD[0] // 2, y - VIA1_PAD[1] // 2, x + VIA1_PAD[0] // 2, y + VIA1_PAD[1] // 2)
                  for x, y in (gates[("top", "GB")], gates[("bottom", "GB")])]
    return [row], ring_around(canvas, pair, [row], tracks_out)


def build(name, pair: params.MatchedPair, kit="sky130A"):
    canvas = Canvas(name, kit)
    if pair.style == "common_centroid":
        rows, outer = draw_common_centroid(canvas, pair)
    else:
        rows, outer = draw_interdigitated(canvas, pair)
    canvas.rows = rows
    canvas.outer = outer
    return canvas

# ----------------------------------------------------------------------------
# dummy_rows.py    Dummy rows above and below a device group
# ----------------------------------------------------------------------------

from severn import params
from severn.layout import matched_pair, mos
from severn.layout.canvas import Canvas
from severn.tech import rule

M1_SPACE = rule("m1_space")


def group_edge(canvas, end):
    """How far the group's poly, met1 and gate contacts reach at one end."""
    pick = (lambda box: box.top) if end == "top" else (lambda box: box.bottom)
    return {layer: pick(canvas.region(layer).bbox()) for layer in ("poly", "met1", "licon1")}


def dummy_row_y(canvas, group_rows, end, w, trim):
    """Centre of a dummy row beside the group: its poly end caps keep poly.2
    from the group's gate pads, its strip met1 keeps m1.2 from the group's
    met1 and its diffusion keeps licon.14 from the group's gate contacts."""
    reach = group_edge(canvas, end)
    polarity = group_rows[0].device.polarity
    sign = 1 if end == "top" else -1
    edge = max(sign * reach["poly"] + rule("poly_space") + rule("poly_past_diff"),
               sign * reach["met1"] + M1_SPACE - trim,
               sign * reach["licon1"] + mos.head_offset(polarity))
    edge += (-edge) % 10
    return sign * (edge + w // 2)


def draw_dummy_row(canvas, template, end, y_center, rail):
    """Every gate and strip on the rail, at the template row's pitch and
    finger width, with the gates contacted on the side away from the group."""
    count = len(template.gate_nets)
    return mos.draw_row(canvas, template.device.name, template.w, template.l,
                        [rail] * count, [rail] * (count + 1), y_center,
                        heads={end: set(range(count))})


def tie_sideways(canvas, row, end, inner, rail):
    """Group dummies whose outer pad now faces a dummy row are tied to the
    ring's sides instead, above the strips' met1."""
    for (side, gate), pad in sorted(row.heads.items()):
        if side != end or row.gate_nets[gate] != rail or pad is None:
            continue
        left = row.gate_x[gate] < 0
        x1, x2 = (inner[0], pad[2]) if left else (pad[0], inner[2])
        if end == "top":
            canvas.box("met1", x1, row.m1_top + M1_SPACE, x2, pad[3])
        else:
            canvas.box("met1", x1, pad[1], x2, row.m1_bottom - M1_SPACE)


def strap(canvas, row, end, inner):
    """One met1 plate from the dummy row's strips over its pads to the ring."""
    x1 = row.strip_x[0] - mos.STRIP_M1 // 2
    x2 = row.strip_x[-1] + mos.STRIP_M1 // 2
    if end == "top":
        canvas.box("met1", x1, row.m1_bottom, x2, inner[3])
    else:
        canvas.box("met1", x1, inner[1], x2, row.m1_top)


def build(name, spec: params.WithDummyRows, kit="sky130A"):
    canvas = Canvas(name, kit)
    group = spec.group
    draw = {"common_centroid": matched_pair.draw_common_centroid,
            "interdigitated": matched_pair.draw_interdigitated}[group.style]
    rows, _ = draw(canvas, group, ring=False)
    top, bottom = rows[0], rows[-1]
    trim = mos.strip_trim(group.l_nm, group.polarity)

    placed = []
    for end, template, count in (("top", top, spec.above), ("bottom", bottom, spec.below)):
        if count:
            y = dummy_row_y(canvas, rows, end, group.w_nm, trim)
            placed.append((end, draw_dummy_row(canvas, template, end, y, group.rail)))

    facing = {end for end, _ in placed}
    outer = ring_with_dummy_rows(canvas, group, rows, placed, facing)

    canvas.rows = rows
    canvas.dummy_rows = [row for _, row in placed]
    canvas.outer = outer
    return canvas


def ring_with_dummy_rows(canvas, group, rows, placed, facing):
    inner, outer = matched_pair.ring_clear_of(canvas, group, rows + [row for _, row in placed], [])
    for row, end in ((rows[0], "top"), (rows[-1], "bottom")):
        if end in facing:
            tie_sideways(canvas, row, end, inner, group.rail)
        else:
            matched_pair.tie_dummies(canvas, row, end, inner[3] if end == "top" else inner[1], group.rail)
    for end, row in placed:
        strap(canvas, row, end, inner)
    return outer

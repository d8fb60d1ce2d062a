# ----------------------------------------------------------------------------
# write_driver.py    Write driver stack over its data inverter
# ----------------------------------------------------------------------------

from severn import params
from severn.layout import column, mos
from severn.layout.canvas import Canvas
from severn.layout.route import M2_WIRE, VIA1_PAD, via1, vwire
from severn.tech import rule

LICON = rule("licon_size")
M1_SPACE = rule("m1_space")
# The inverter's D pad sits between the DB strip and the rail strip, so its
# gate pitch leaves a met1 space on each side of the pad.
INVERTER_PITCH = mos.PAD_M1 + 2 * M1_SPACE + mos.STRIP_M1
STACK_GATES = ["WE", "DB", "D", "WE"]
STACK_STRIPS = ["BL", "NL", "VSS", "NR", "BLB"]


def pad_via(canvas, pad):
    """via1 on a gate pad, whose met1 already has the via's landing size."""
    x1, y1, x2, y2 = pad
    x, y = (x1 + x2) // 2, (y1 + y2) // 2
    via1(canvas, x, y)
    return x, y


def build(name, cell: params.WriteDriver, kit="sky130A"):
    canvas = Canvas(name, kit)
    l = params.to_nm(cell.l, "l")
    up_w = params.to_nm(cell.inverter_pull_up_w, "w")
    down_w = params.to_nm(cell.inverter_pull_down_w, "w")
    series_w = params.to_nm(cell.series_w, "w")
    edge = column.half_pitch()

    # VDD rail on an n-tap
    column.rail(canvas, "VDD", "ntap", 0)

    # inverter: one D gate through both rows, under the stack's D gate
    gate_x = mos.gate_pitch(l) // 2
    y = column.TAP // 2 + column.TAP_TO_DIFF + up_w // 2
    up = mos.draw_row(canvas, cell.p_device, up_w, l, ["D"], ["DB", "VDD"], y,
                      heads={"top": {0}, "bottom": set()}, x_center=gate_x, pitch=INVERTER_PITCH)
    d_pad = up.heads[("top", 0)]
    licon_top = mos.head_licon_y(up, "top") + LICON // 2
    nwell_top = up.y_top + rule("nwell_enclose_pdiff")
    y = max(licon_top + rule("poly_licon_diff_space"), nwell_top + column.TAP_TO_DIFF) + down_w // 2
    y += (-y) % 5
    down = mos.draw_row(canvas, cell.n_device, down_w, l, ["D"], ["DB", "VSS"], y,
                        heads={"top": set(), "bottom": set()}, x_center=gate_x, pitch=INVERTER_PITCH)
    canvas.box("poly", gate_x - l // 2, up.y_top, gate_x + l // 2, down.y_bottom)
    canvas.box("nwell", -edge, -column.TAP // 2 - rule("nwell_enclose_ntap"), edge, nwell_top)

    x_db = up.strip_x[0]
    x_rail = up.strip_x[1]
    half = mos.STRIP_M1 // 2
    canvas.box("met1", x_db - half, up.m1_top - 10, x_db + half, down.m1_bottom + 10)
    canvas.box("met1", x_rail - half, 0, x_rail + half, up.m1_bottom + 10)

    # VSS rail on a p-tap, between the inverter and the stack
    vss_y = down.y_top + column.TAP_TO_DIFF + column.TAP // 2
    vss_bottom, vss_top = column.rail(canvas, "VSS", "ptap", vss_y)
    canvas.box("met1", x_rail - half, down.m1_top - 10, x_rail + half, vss_bottom + 10)

    # stack: WE next to each bitline, data gates on the shared VSS strip
    y = vss_y + column.TAP // 2 + column.TAP_TO_DIFF + series_w // 2
    stack = mos.draw_row(canvas, cell.n_device, series_w, l, STACK_GATES, STACK_STRIPS, y,
                         heads={"top": set(range(4)), "bottom": set()})
    x_vss = stack.strip_x[stack.strip_for("VSS")[0]]
    canvas.box("met1", x_vss - half, vss_top - 10, x_vss + half, stack.m1_bottom + 10)
    for net in ("BL", "BLB"):
        column.strip_to_track(canvas, net, stack.strip_x[stack.strip_for(net)[0]], stack.y_center)

    # WE across the cell over the stack's gate pads
    pads = {net: stack.heads[("top", i)] for i, net in enumerate(STACK_GATES) if net != "WE"}
    we_pads = [stack.heads[("top", i)] for i, net in enumerate(STACK_GATES) if net == "WE"]
    pad_top = max(p[3] for p in stack.heads.values())
    we_bottom = pad_top + M1_SPACE
    column.line(canvas, "WE", we_bottom, we_bottom + mos.PAD_M1)
    for x1, _, x2, y2 in we_pads:
        canvas.box("met1", x1, y2 - 10, x2, we_bottom + 10)

    # D and DB down to the inverter on met2
    d_low = pad_via(canvas, d_pad)
    db_low = (stack.gate_x[STACK_GATES.index("DB")], d_low[1])
    via1(canvas, *db_low)
    canvas.box("met1", db_low[0] - VIA1_PAD[0] // 2, db_low[1] - VIA1_PAD[1] // 2, x_db + half,
               db_low[1] + VIA1_PAD[1] // 2)
    for net, low in (("D", d_low), ("DB", db_low)):
        high = pad_via(canvas, pads[net])
        if high[0] != low[0]:
            raise ValueError(f"{net} pads at x = {low[0]} and {high[0]} do not line up")
        vwire(canvas, "met2", low[0], low[1], high[1], M2_WIRE)
    canvas.label("met1", "D", *d_low)

    canvas.rows = [up, down, stack]
    column.close(canvas, "top")
    return canvas

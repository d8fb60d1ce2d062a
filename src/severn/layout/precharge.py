# ----------------------------------------------------------------------------
# precharge.py    Bitline precharge and equaliser in one p row
# ----------------------------------------------------------------------------

from severn import params, tech
from severn.layout import column, mos
from severn.layout.canvas import Canvas
from severn.layout.route import M2_WIRE, hwire, via1
from severn.tech import rule


def strip_nets(fingers):
    """Strips from the left: the BL pull-up's fingers alternate out from the
    equaliser's BL strip, and the BLB side mirrors them."""
    left = [("BL", "VDD")[k % 2] for k in range(fingers + 1)]
    right = [("BLB", "VDD")[k % 2] for k in range(fingers + 1)]
    return list(reversed(left)) + right


def build(name, cell: params.Precharge, kit="sky130A"):
    canvas = Canvas(name, kit)
    w, l = params.to_nm(cell.w, "w"), params.to_nm(cell.l, "l")
    strips = strip_nets(cell.fingers)
    gates = ["PCHB"] * (len(strips) - 1)
    every = set(range(len(gates)))
    row = mos.draw_row(canvas, cell.device, w, l, gates, strips, 0, heads={"top": set(), "bottom": every})

    # PCHB across the gate pads
    pads = list(row.heads.values())
    column.line(canvas, "PCHB", min(p[1] for p in pads), max(p[3] for p in pads))

    # VDD rail on an n-tap, over one nwell
    tap_y = row.y_top + column.TAP_TO_DIFF + column.TAP // 2
    rail_bottom, _ = column.rail(canvas, "VDD", "ntap", tap_y)
    edge = column.half_pitch()
    canvas.box("nwell", -edge, row.y_bottom - rule("nwell_enclose_pdiff"),
               edge, tap_y + column.TAP // 2 + rule("nwell_enclose_ntap"))
    for j in row.strip_for("VDD"):
        x = row.strip_x[j]
        canvas.box("met1", x - mos.STRIP_M1 // 2, row.m1_top - 10, x + mos.STRIP_M1 // 2, rail_bottom + 10)

    # each bitline's strips on met2, across its track
    for net in ("BL", "BLB"):
        xs = [row.strip_x[j] for j in row.strip_for(net)]
        for x in xs:
            via1(canvas, x, row.y_center)
        track = column.track_x(net)
        hwire(canvas, "met2", min(xs + [track]), max(xs + [track]), row.y_center, M2_WIRE)

    canvas.row = row
    column.close(canvas, "bottom")
    return canvas

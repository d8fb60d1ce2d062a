# ----------------------------------------------------------------------------
# column.py    Rails, taps and bitline tracks of the column cells
# ----------------------------------------------------------------------------

from severn.layout.route import VIA1_PAD, via1
from severn.params import COLUMN
from severn.tech import rule

LICON = rule("licon_size")
TAP = 290                          # licon with 0.06 um of tap each side
TAP_PITCH = LICON + rule("mcon_space")
TAP_TO_DIFF = 340                  # both implants stay apart, as in the rings
# A tap stops this far short of the side, so that the implant and the
# nwell enclose it there and the neighbour's tap is a diffusion space away.
TAP_INSET = rule("nwell_enclose_ntap")
# Every shape but the bitlines stays this far inside the top and bottom
# edges: half of the nwell to n-diffusion space, and more than a met1 space
# from a neighbour's rail drawn on its edge. On the side that faces the
# array, nwell also keeps half of the nwell space (nwell.2a).
EDGE = 170
NWELL_EDGE = 635


def half_pitch():
    return COLUMN.nm("pitch") // 2


def track_x(net):
    x = COLUMN.nm("bitline_x")
    return -x if net == "BL" else x


# ---------------------------------- rails -----------------------------------

def rail(canvas, net, kind, y):
    """A met1 rail across the cell on a tap strip of the given kind, centred
    on y. Returns the rail's bottom and top."""
    edge = half_pitch()
    tap = (-edge + TAP_INSET, y - TAP // 2, edge - TAP_INSET, y + TAP // 2)
    canvas.box("tap", *tap)
    canvas.box("li1", *tap)
    grow = rule("implant_enclose_diff")
    canvas.box("psdm" if kind == "ptap" else "nsdm", -edge, tap[1] - grow, edge, tap[3] + grow)

    end = tap[2] - rule("tap_enclose_licon_one") - LICON // 2
    count = 2 * end // TAP_PITCH + 1
    for k in range(count):
        x = (2 * k - (count - 1)) * TAP_PITCH // 2
        canvas.square("licon1", x, y, LICON)
        canvas.square("mcon", x, y, LICON)

    half = COLUMN.nm("rail_width") // 2
    canvas.box("met1", -edge, y - half, edge, y + half)
    canvas.label("met1", net, 0, y)
    return y - half, y + half


def line(canvas, net, y_bottom, y_top):
    """A met1 control line across the cell, such as PCHB or WE."""
    edge = half_pitch()
    canvas.box("met1", -edge, y_bottom, edge, y_top)
    canvas.label("met1", net, 0, (y_bottom + y_top) // 2 // 5 * 5)


# --------------------------------- bitlines ---------------------------------

def bitlines(canvas, bottom, top):
    """BL and BLB on met2 from the bottom edge to the top one."""
    width = COLUMN.nm("bitline_width")
    for net in ("BL", "BLB"):
        x = track_x(net)
        canvas.box("met2", x - width // 2, bottom, x + width // 2, top)
        canvas.label("met2", net, x, (bottom + top) // 2 // 5 * 5)


def strip_to_track(canvas, net, strip_x, y):
    """via1 on the track, with met1 back to a strip beside it."""
    x = track_x(net)
    via1(canvas, x, y)
    canvas.box("met1", min(x, strip_x) - VIA1_PAD[0] // 2, y - VIA1_PAD[1] // 2,
               max(x, strip_x) + VIA1_PAD[0] // 2, y + VIA1_PAD[1] // 2)


def close(canvas, array_side):
    """Runs the bitlines over the whole height, EDGE past every shape and
    NWELL_EDGE past the nwell on the array's side ("top" or "bottom")."""
    box = canvas.cell.bbox()
    if box.left < -half_pitch() or box.right > half_pitch():
        raise ValueError(f"{canvas.cell.name} is {box.width()} nm wide, over the {2 * half_pitch()} nm pitch")
    bottom, top = box.bottom - EDGE, box.top + EDGE
    nwell = canvas.region("nwell").bbox()
    if array_side == "bottom":
        bottom = min(bottom, nwell.bottom - NWELL_EDGE)
    elif array_side == "top":
        top = max(top, nwell.top + NWELL_EDGE)
    else:
        raise ValueError(f"array side {array_side!r} is not top or bottom")
    bitlines(canvas, bottom, top)
    canvas.outline = (-half_pitch(), bottom, half_pitch(), top)
    return canvas.outline

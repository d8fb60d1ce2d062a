# ----------------------------------------------------------------------------
# route.py    Via stacks and wires for the primitives
# ----------------------------------------------------------------------------

from severn.tech import rule

VIA1 = rule("via_size")
VIA2 = rule("via2_size")
M2_WIRE = 260
M3_WIRE = rule("m3_width")

# Landing pads keep the wide enclosure on the top and bottom edges, so every
# corner of a via has one edge at 0.085 um (via.5a, m2.5, via2.5).
VIA1_PAD = (VIA1 + 2 * rule("m1_enclose_via"), VIA1 + 2 * rule("m1_enclose_via_one"))
VIA2_PAD_M2 = (VIA2 + 2 * rule("m2_enclose_via2"), VIA2 + 2 * 85)
VIA2_PAD_M3 = (VIA2 + 2 * rule("m3_enclose_via2"), VIA2 + 2 * rule("m3_enclose_via2_one"))


def pad(canvas, layer, x, y, size):
    width, height = size
    return canvas.box(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def via1(canvas, x, y):
    canvas.square("via", x, y, VIA1)
    pad(canvas, "met1", x, y, VIA1_PAD)
    pad(canvas, "met2", x, y, VIA1_PAD)


def via2(canvas, x, y):
    canvas.square("via2", x, y, VIA2)
    pad(canvas, "met2", x, y, VIA2_PAD_M2)
    pad(canvas, "met3", x, y, VIA2_PAD_M3)


def hwire(canvas, layer, x1, x2, y, width):
    left, right = min(x1, x2), max(x1, x2)
    return canvas.box(layer, left - width // 2, y - width // 2, right + width // 2, y + width // 2)


def vwire(canvas, layer, x, y1, y2, width):
    low, high = min(y1, y2), max(y1, y2)
    return canvas.box(layer, x - width // 2, low - width // 2, x + width // 2, high + width // 2)

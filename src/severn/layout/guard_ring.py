# ----------------------------------------------------------------------------
# guard_ring.py    p-tap and n-tap guard rings
# ----------------------------------------------------------------------------

from severn import params
from severn.layout.canvas import Canvas
from severn.tech import rule

TAP = 290                      # licon with 0.06 um of tap each side
LICON = rule("licon_size")
PITCH = LICON + rule("mcon_space")


def ring_boxes(x1, y1, x2, y2, width):
    return [
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]


def _spread(low, high, pitch):
    """Contact centres between low and high, centred on the span so that a
    ring about the origin stays point-symmetric."""
    count = max(1, (high - low) // pitch + 1)
    centre = (low + high) // 2
    centre -= centre % 5
    return [centre + (2 * k - (count - 1)) * pitch // 2 for k in range(count)]


def draw_ring(canvas, kind, inner):
    """Closed tap ring around the clear opening inner = (x1, y1, x2, y2),
    with li1 and met1 over its whole length. Returns the outer edge."""
    x1, y1, x2, y2 = inner
    for box in ring_boxes(x1, y1, x2, y2, TAP):
        canvas.box("tap", *box)
        canvas.box("li1", *box)
        canvas.box("met1", *box)

    grow = rule("implant_enclose_diff")
    implant = "psdm" if kind == "ptap" else "nsdm"
    for box in ring_boxes(x1 + grow, y1 + grow, x2 - grow, y2 - grow, TAP + 2 * grow):
        canvas.box(implant, *box)

    # contacts keep 0.12 um of tap past them along each side (licon.7)
    half = LICON // 2
    end = rule("tap_enclose_licon_one") + half
    across = TAP // 2
    for y in (y2 + across, y1 - across):
        for x in _spread(x1 - TAP + end, x2 + TAP - end, PITCH):
            canvas.square("licon1", x, y, LICON)
            canvas.square("mcon", x, y, LICON)
    for x in (x1 - across, x2 + across):
        for y in _spread(y1 + PITCH - across + half, y2 - PITCH + across - half, PITCH):
            canvas.square("licon1", x, y, LICON)
            canvas.square("mcon", x, y, LICON)

    outer = (x1 - TAP, y1 - TAP, x2 + TAP, y2 + TAP)
    if kind == "ntap":
        grow = rule("nwell_enclose_ntap")
        canvas.box("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer


def build(name, ring: params.GuardRing, kit="sky130A"):
    canvas = Canvas(name, kit)
    half_w = round(ring.inner_w * 1000) // 2
    half_h = round(ring.inner_h * 1000) // 2
    outer = draw_ring(canvas, ring.kind, (-half_w, -half_h, half_w, half_h))
    canvas.label("met1", ring.rail, 0, outer[3] - TAP // 2)
    return canvas

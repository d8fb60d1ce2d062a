# ----------------------------------------------------------------------------
# mos.py    Finger-row drawer for the 1.8 V core devices
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

from severn import tech
from severn.tech import rule

LICON = rule("licon_size")
HALF_LICON = LICON // 2
CONTACT_PITCH = LICON + rule("mcon_space")          # licon and mcon stacked
STRIP_M1 = LICON + 2 * 45                            # 260, holds a via1 too
PAD_M1 = 260
PAD_DOWN = rule("m1_enclose_mcon_one")               # pad below its licon
PAD_UP = 90                                          # pad above: 0.26 x 0.32 clears m1.6
HEAD_REACH = LICON + rule("poly_enclose_licon_one")  # poly past the licon's near edge


def head_offset(polarity):
    """Distance from the diffusion edge to a gate contact's near edge."""
    if polarity == "p":
        return rule("poly_licon_pdiff_space")
    return rule("poly_licon_diff_space")


def strip_trim(l, polarity, pitch=None):
    """How far a strip's met1 stops short of the diffusion edge, so that it
    clears the gate pads beside it (m1.2) where the pitch is tight."""
    space = rule("m1_space")
    across = (pitch or gate_pitch(l)) // 2 - STRIP_M1 // 2 - PAD_M1 // 2
    along = head_offset(polarity) - PAD_DOWN
    if across >= space:
        return 0
    if across > 0:
        need = math.isqrt(space * space - across * across - 1) + 1
    else:
        need = space
    trim = max(0, need - along)
    return trim + (-trim) % tech.GRID


def gate_pitch(l):
    # 0.06 um from gate to contact, over licon.11, keeps the pitch on 10 nm
    contacted = l + 2 * 60 + LICON
    pads = 2 * PAD_M1
    heads = max(l, LICON + 2 * rule("li_enclose_licon_one")) + rule("li_space")
    poly = max(l, LICON + 2 * rule("poly_enclose_licon")) + rule("poly_space")
    pitch = max(contacted, pads, heads, poly)
    return -(-pitch // 10) * 10


# ---------------------------------- record ----------------------------------

@dataclass
class Row:
    device: tech.Device
    w: int
    l: int
    pitch: int
    gate_x: list
    strip_x: list
    gate_nets: list
    strip_nets: list
    y_bottom: int
    y_top: int
    x_left: int
    x_right: int
    m1_bottom: int = 0
    m1_top: int = 0
    heads: dict = field(default_factory=dict)    # (end, gate) -> met1 pad box

    @property
    def y_center(self):
        return (self.y_bottom + self.y_top) // 2

    def strip_for(self, net):
        return [i for i, n in enumerate(self.strip_nets) if n == net]

    def gates_for(self, net):
        return [i for i, n in enumerate(self.gate_nets) if n == net]


# ---------------------------------- heads -----------------------------------

def draw_head(canvas, x, y_licon, l, facing, metal=True):
    """A contacted gate end. y_licon is the licon's centre; facing is +1
    where the poly runs on upward from the gate below it, -1 downward."""
    poly_half = max(l, LICON + 2 * rule("poly_enclose_licon")) // 2
    reach = HALF_LICON + rule("poly_enclose_licon_one")
    canvas.box("poly", x - poly_half, y_licon - reach, x + poly_half, y_licon + reach)
    canvas.square("licon1", x, y_licon, LICON)

    li_half = max(l, LICON + 2 * rule("li_enclose_licon_one")) // 2
    canvas.box("li1", x - li_half, y_licon - HALF_LICON, x + li_half, y_licon + HALF_LICON)
    if not metal:
        return None

    canvas.square("mcon", x, y_licon, LICON)
    near = y_licon - facing * (HALF_LICON + PAD_DOWN)
    far = y_licon + facing * (HALF_LICON + PAD_UP)
    return canvas.box("met1", x - PAD_M1 // 2, min(near, far), x + PAD_M1 // 2, max(near, far))


def npc_band(canvas, xs, y_licon, l):
    grow = rule("npc_enclose_licon")
    canvas.box("npc", min(xs) - HALF_LICON - grow, y_licon - HALF_LICON - grow,
               max(xs) + HALF_LICON + grow, y_licon + HALF_LICON + grow)


# ----------------------------------- row ------------------------------------

def draw_row(canvas, device, w, l, gate_nets, strip_nets, y_center, heads=None, x_center=0, pitch=None):
    """Draws one row of gates on a fixed pitch with shared, contacted source
    and drain strips. heads maps "top" and "bottom" to the gate indices that
    get a contacted end there; the rest stop at the poly end cap. pitch may
    widen the gate pitch, never narrow it."""
    dev = tech.device(device)
    if len(strip_nets) != len(gate_nets) + 1:
        raise ValueError(f"{len(gate_nets)} gates need {len(gate_nets) + 1} strips, not {len(strip_nets)}")
    if w < dev.w_min or l < dev.l_min:
        raise ValueError(f"{device} w = {w} nm, l = {l} nm is below the device minimum")
    if heads is None:
        heads = {"top": set(range(len(gate_nets))), "bottom": set(range(len(gate_nets)))}

    if pitch is None:
        pitch = gate_pitch(l)
    elif pitch < gate_pitch(l) or pitch % (2 * tech.GRID):
        raise ValueError(f"pitch = {pitch} nm is under the {gate_pitch(l)} nm gate pitch or off the grid")
    count = len(strip_nets)
    strip_x = [x_center + (2 * j - (count - 1)) * pitch // 2 for j in range(count)]
    gate_x = [(a + b) // 2 for a, b in zip(strip_x, strip_x[1:])]
    y_bottom, y_top = y_center - w // 2, y_center + w // 2

    # diffusion and implants
    x_left = strip_x[0] - HALF_LICON - rule("diff_enclose_licon_one")
    x_right = strip_x[-1] + HALF_LICON + rule("diff_enclose_licon_one")
    canvas.box("diff", x_left, y_bottom, x_right, y_top)
    grow = rule("implant_enclose_diff")
    canvas.box("nsdm" if dev.polarity == "n" else "psdm",
               x_left - grow, y_bottom - grow, x_right + grow, y_top + grow)
    if dev.lvt:
        grow = rule("lvtn_enclose_gate")
        canvas.box("lvtn", gate_x[0] - l // 2 - grow, y_bottom - grow, gate_x[-1] + l // 2 + grow, y_top + grow)
    if dev.polarity == "p":
        grow = rule("nwell_enclose_pdiff")
        tall = max(grow, tech.snap_up((rule("nwell_width") - w) // 2))
        canvas.box("nwell", x_left - grow, y_bottom - tall, x_right + grow, y_top + tall)

    # source and drain strips
    trim = strip_trim(l, dev.polarity, pitch)
    margin = max(rule("diff_enclose_licon_one"), trim + rule("m1_enclose_mcon_one"))
    contacts = max(1, (w - 2 * margin + rule("mcon_space")) // CONTACT_PITCH)
    ys = [y_center + (2 * k - (contacts - 1)) * CONTACT_PITCH // 2 for k in range(contacts)]
    li_reach = HALF_LICON + rule("li_enclose_licon_one")
    for x in strip_x:
        for y in ys:
            canvas.square("licon1", x, y, LICON)
            canvas.square("mcon", x, y, LICON)
        canvas.box("li1", x - HALF_LICON, ys[0] - li_reach, x + HALF_LICON, ys[-1] + li_reach)
        canvas.box("met1", x - STRIP_M1 // 2, y_bottom + trim, x + STRIP_M1 // 2, y_top - trim)

    # gates and their contacted ends
    offset = head_offset(dev.polarity)
    cap = rule("poly_past_diff")
    row = Row(dev, w, l, pitch, gate_x, strip_x, list(gate_nets), list(strip_nets),
              y_bottom, y_top, x_left, x_right, y_bottom + trim, y_top - trim)
    for end, sign, edge in (("top", 1, y_top), ("bottom", -1, y_bottom)):
        headed = sorted(heads.get(end, ()))
        y_licon = edge + sign * (offset + HALF_LICON)
        for i in headed:
            row.heads[(end, i)] = draw_head(canvas, gate_x[i], y_licon, l, sign)
        if headed:
            npc_band(canvas, [gate_x[i] for i in headed], y_licon, l)
    for i, x in enumerate(gate_x):
        top = y_top + (offset + HEAD_REACH if i in heads.get("top", ()) else cap)
        bottom = y_bottom - (offset + HEAD_REACH if i in heads.get("bottom", ()) else cap)
        canvas.box("poly", x - l // 2, bottom, x + l // 2, top)
    return row


def head_licon_y(row, end):
    offset = head_offset(row.device.polarity)
    if end == "top":
        return row.y_top + offset + HALF_LICON
    return row.y_bottom - offset - HALF_LICON

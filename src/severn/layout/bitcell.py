# ----------------------------------------------------------------------------
# bitcell.py    Own 6T bitcell at the column pitch
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from severn import params, tech
from severn.layout.canvas import Canvas
from severn.layout.route import VIA1_PAD, pad
from severn.tech import rule

LICON = rule("licon_size")
HALF = LICON // 2
CONTACT_PITCH = LICON + rule("mcon_space")
STRIP_M1 = 260
TAP = LICON + 2 * rule("tap_enclose_licon_one")       # 0.41 um square tap
TO_GATE = HALF + rule("licon_gate_space")             # strip centre to gate edge
DIFF_PAST_LICON = rule("diff_enclose_licon_one")
HEAD_POLY_Y = HALF + rule("poly_enclose_licon_one")
HEAD_POLY_X = HALF + rule("poly_enclose_licon")
HEAD_LI = HALF + rule("li_enclose_licon_one")
MCON_M1 = HALF + rule("m1_enclose_mcon")
MCON_M1_ONE = HALF + rule("m1_enclose_mcon_one")
IMPLANT = rule("implant_enclose_diff")
IMPLANT_HALF_SPACE = 190                              # nsd.2 0.38 um between neighbours

# The VSS rail's contacts face their mirror images across the rail's centre
# line, so each keeps half of ct.2 from it.
VSS_MCON = (rule("mcon_space") + 1) // 2 + HALF
VSS_MCON += (-VSS_MCON) % 5


@dataclass
class Plan:
    """x from the column's centre, y from the VSS edge, both in nm."""
    half_width: int
    height: int
    gate_x: int            # pull-down and pull-up gates at -x (gate QB) and +x (gate Q)
    node_x: int            # Q strip at -x, QB at +x
    step_x: int            # the pull-down's wide diffusion ends here
    access_x: int
    bitline_x: int
    diff_x: int            # outer edge of the n diffusion
    wordline: tuple        # met1 y range
    n_bottom: int
    access_top: int
    down_top: int
    cross_q: int           # licon centres of the two cross-coupling heads
    cross_qb: int
    p_bottom: int
    p_top: int
    vdd_rail: int          # bottom of the VDD rail
    tap_x: int
    nwell_bottom: int


def plan(cell: params.Bitcell, tracks=params.COLUMN):
    l = params.to_nm(cell.l, "l")
    access_l = params.to_nm(cell.access_l, "l")
    down_w = params.to_nm(cell.pull_down_w, "w")
    access_w = params.to_nm(cell.access_w, "w")
    up_w = params.to_nm(cell.pull_up_w, "w")
    rail = tracks.nm("rail_width") // 2
    if rail < VSS_MCON + HALF + rule("m1_enclose_mcon"):
        raise ValueError(f"rail of {2 * rail} nm cannot hold the VSS contacts clear of their mirror images")
    wordline_w = tracks.nm("wordline_width")
    if wordline_w < LICON + 2 * rule("m1_enclose_mcon"):
        raise ValueError(f"word line {wordline_w} nm cannot enclose the access gates' mcon")

    # across: VSS strip on the axis, then gate, storage node, access gate, bitline
    # the two cross-coupling heads sit diagonally and keep poly.2 apart
    gate_x = max(TO_GATE + l // 2, (STRIP_M1 + rule("m1_space") + 1) // 2,
                 max(l // 2, HEAD_POLY_X) + rule("poly_space") // 2)
    gate_x += (-gate_x) % 10
    node_x = max(gate_x + l // 2 + TO_GATE, STRIP_M1 + rule("m1_space"))
    node_x += (-node_x) % 10
    step_x = node_x + HALF + DIFF_PAST_LICON
    access_x = step_x + rule("poly_diff_space") + access_l // 2
    bitline_x = tracks.nm("bitline_x")
    if bitline_x - HALF - rule("licon_gate_space") < access_x + access_l // 2:
        raise ValueError(f"bitline at {bitline_x} nm is too close to the access gate at {access_x} nm")
    diff_x = max(bitline_x + HALF + DIFF_PAST_LICON, access_x + access_l // 2 + rule("diff_past_gate"))
    half_width = tracks.nm("pitch") // 2

    # up: VSS rail, word line, n row, two cross-coupling heads, p row, VDD rail
    wordline = (rail + rule("m1_space"), rail + rule("m1_space") + wordline_w)
    head_top = (wordline[0] + wordline[1]) // 2 + HALF
    n_bottom = head_top + rule("poly_licon_diff_space")
    down_top = n_bottom + down_w
    cross_q = down_top + rule("poly_licon_diff_space") + HALF
    cross_qb = cross_q + LICON + rule("li_space")
    p_bottom = cross_qb + HALF + rule("poly_licon_pdiff_space")
    p_top = p_bottom + up_w
    contact_top = (p_bottom + p_top) // 2 + MCON_M1_ONE
    vdd_rail = contact_top + rule("m1_space")
    height = max(vdd_rail + rail, p_top + rule("poly_past_diff") + rule("poly_space") // 2)
    height += (-height) % 10
    vdd_rail = height - rail

    tap_x = half_width - IMPLANT_HALF_SPACE - IMPLANT - TAP // 2
    nwell_bottom = p_bottom - rule("nwell_enclose_pdiff")
    if nwell_bottom - down_top < 340:
        raise ValueError("the n diffusion is closer than 0.34 um to the nwell")
    return Plan(half_width, height, gate_x, node_x, step_x, access_x, bitline_x, diff_x, wordline,
                n_bottom, n_bottom + access_w, down_top, cross_q, cross_qb, p_bottom, p_top,
                vdd_rail, tap_x, nwell_bottom)


# --------------------------------- pieces -----------------------------------

def contacts(low, high):
    """Centres of licon and mcon stacks along a strip between low and high."""
    span = high - low - 2 * DIFF_PAST_LICON
    count = max(1, (span + rule("mcon_space")) // CONTACT_PITCH)
    centre = (low + high) // 2
    centre -= centre % 5
    return [centre + (2 * k - (count - 1)) * CONTACT_PITCH // 2 for k in range(count)]


def stack(canvas, x, y, metal=True):
    canvas.square("licon1", x, y, LICON)
    if metal:
        canvas.square("mcon", x, y, LICON)


def strip(canvas, x, ys, metal=True):
    for y in ys:
        stack(canvas, x, y, metal)
    reach = HALF + rule("li_enclose_licon_one")
    return canvas.box("li1", x - HALF, ys[0] - reach, x + HALF, ys[-1] + reach)


def head(canvas, x, y, l, li_left, li_right):
    """Contacted poly head with an li1 wire from li_left to li_right."""
    half_poly = max(l // 2, HEAD_POLY_X)
    canvas.box("poly", x - half_poly, y - HEAD_POLY_Y, x + half_poly, y + HEAD_POLY_Y)
    canvas.square("licon1", x, y, LICON)
    canvas.box("li1", li_left, y - HALF, li_right, y + HALF)


def tap(canvas, kind, x, y, metal):
    canvas.square("tap", x, y, TAP)
    stack(canvas, x, y, metal)
    canvas.box("li1", x - HALF, y - HEAD_LI, x + HALF, y + HEAD_LI)
    canvas.square("psdm" if kind == "ptap" else "nsdm", x, y, TAP + 2 * IMPLANT)


# ---------------------------------- cell ------------------------------------

def draw(canvas, cell: params.Bitcell, tracks=params.COLUMN):
    p = plan(cell, tracks)
    l = params.to_nm(cell.l, "l")
    access_l = params.to_nm(cell.access_l, "l")
    width = p.half_width
    rail = tracks.nm("rail_width") // 2

    # n diffusion: wide under the pull-downs, narrow under the access gates
    canvas.box("diff", -p.step_x, p.n_bottom, p.step_x, p.down_top)
    canvas.box("diff", -p.diff_x, p.n_bottom, p.diff_x, p.access_top)
    canvas.box("nsdm", -p.step_x - IMPLANT, p.n_bottom - IMPLANT, p.step_x + IMPLANT, p.down_top + IMPLANT)
    canvas.box("nsdm", -p.diff_x - IMPLANT, p.n_bottom - IMPLANT, p.diff_x + IMPLANT, p.access_top + IMPLANT)

    # p diffusion in an nwell that runs the full width and out to the VDD edge
    canvas.box("diff", -p.step_x, p.p_bottom, p.step_x, p.p_top)
    canvas.box("psdm", -p.step_x - IMPLANT, p.p_bottom - IMPLANT, p.step_x + IMPLANT, p.height)
    canvas.box("nwell", -width, p.nwell_bottom, width, p.height)

    # rails and word line
    canvas.box("met1", -width, 0, width, rail)
    canvas.box("met1", -width, p.vdd_rail, width, p.height)
    canvas.box(tracks.wordline_layer, -width, p.wordline[0], width, p.wordline[1])
    wordline_y = (p.wordline[0] + p.wordline[1]) // 2

    # strips of the n row
    down_ys = contacts(p.n_bottom, p.down_top)
    access_ys = contacts(p.n_bottom, p.access_top)
    vss = strip(canvas, 0, down_ys, metal=False)
    canvas.box("li1", -HALF, 0, HALF, vss[1])
    canvas.square("mcon", 0, VSS_MCON, LICON)
    node_m1 = {}
    for sign in (-1, 1):
        strip(canvas, sign * p.node_x, down_ys)
        strip(canvas, sign * p.bitline_x, access_ys)
        canvas.box("met1", sign * p.bitline_x - STRIP_M1 // 2, access_ys[0] - VIA1_PAD[1] // 2,
                   sign * p.bitline_x + STRIP_M1 // 2, access_ys[-1] + VIA1_PAD[1] // 2)
        canvas.square("via", sign * p.bitline_x, access_ys[0], rule("via_size"))
        pad(canvas, "met2", sign * p.bitline_x, access_ys[0], VIA1_PAD)
        node_m1[sign] = down_ys[0] - MCON_M1_ONE

    # access gates, contacted to the word line below the diffusion
    head_bottom = wordline_y - HEAD_POLY_Y
    for sign in (-1, 1):
        x = sign * p.access_x
        canvas.box("poly", x - access_l // 2, head_bottom, x + access_l // 2,
                   p.access_top + rule("poly_past_diff"))
        head(canvas, x, wordline_y, access_l, x - HEAD_LI, x + HEAD_LI)
        canvas.square("mcon", x, wordline_y, LICON)
        grow = rule("npc_enclose_licon")
        canvas.box("npc", x - HALF - grow, wordline_y - HALF - grow, x + HALF + grow, wordline_y + HALF + grow)

    # inverter gates from the n row to the p row
    for sign in (-1, 1):
        x = sign * p.gate_x
        canvas.box("poly", x - l // 2, p.n_bottom - rule("poly_past_diff"), x + l // 2,
                   p.p_top + rule("poly_past_diff"))

    # cross-coupling: Q to gate +x at cross_q, QB to gate -x at cross_qb
    head(canvas, p.gate_x, p.cross_q, l, -p.node_x - HALF, p.gate_x + HEAD_LI)
    canvas.square("mcon", -p.node_x, p.cross_q, LICON)
    head(canvas, -p.gate_x, p.cross_qb, l, -p.gate_x - HEAD_LI, p.node_x + HALF)
    canvas.square("mcon", p.node_x, p.cross_qb, LICON)
    grow = rule("npc_enclose_licon")
    canvas.box("npc", -p.gate_x - HALF - grow, p.cross_q - HALF - grow,
               p.gate_x + HALF + grow, p.cross_qb + HALF + grow)

    # p row strips: storage nodes at +-node_x, VDD on the axis
    up_y = (p.p_bottom + p.p_top) // 2
    top = up_y + MCON_M1_ONE
    for sign in (-1, 1):
        strip(canvas, sign * p.node_x, [up_y])
        canvas.box("met1", sign * p.node_x - STRIP_M1 // 2, node_m1[sign],
                   sign * p.node_x + STRIP_M1 // 2, top)
    strip(canvas, 0, [up_y])
    canvas.box("met1", -STRIP_M1 // 2, up_y - MCON_M1_ONE, STRIP_M1 // 2, p.height)

    # taps at both sides: p-tap beside the n row, n-tap beside the p row
    ptap_y = access_ys[0]
    for sign in (-1, 1):
        x = sign * p.tap_x
        tap(canvas, "ptap", x, ptap_y, metal=False)
        canvas.box("li1", x - HALF, 0, x + HALF, ptap_y)
        canvas.square("mcon", x, VSS_MCON, LICON)
        tap(canvas, "ntap", x, up_y, metal=True)
        canvas.box("nsdm", x - TAP // 2 - IMPLANT, up_y - TAP // 2 - IMPLANT, x + TAP // 2 + IMPLANT, p.height)
        canvas.box("met1", x - STRIP_M1 // 2, up_y - MCON_M1_ONE, x + STRIP_M1 // 2, p.height)

    # bitlines through the full height
    half_bitline = tracks.nm("bitline_width") // 2
    for sign in (-1, 1):
        x = sign * p.bitline_x
        canvas.box("met2", x - half_bitline, 0, x + half_bitline, p.height)
    return p


def build(name, cell: params.Bitcell, kit="sky130A"):
    canvas = Canvas(name, kit)
    p = draw(canvas, cell)
    rail = params.COLUMN.nm("rail_width") // 2
    canvas.label("met2", "BL", -p.bitline_x, p.height // 2)
    canvas.label("met2", "BLB", p.bitline_x, p.height // 2)
    canvas.label(params.COLUMN.wordline_layer, "WL", -p.half_width + 200, sum(p.wordline) // 2)
    canvas.label("met1", "VSS", 0, rail // 2)
    canvas.label("met1", "VDD", 0, p.height - rail // 2)
    return canvas

# ----------------------------------------------------------------------------
# row_decoder.py    One row of the clocked NOR decoder at the bitcell's pitch
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from severn import params, plan as nets, tech
from severn.layout import bitcell
from severn.layout.canvas import Canvas
from severn.layout.mos import gate_pitch
from severn.layout.route import M2_WIRE, VIA1, VIA1_PAD
from severn.tech import rule

LICON        = rule("licon_size")
HALF         = LICON // 2
LI           = LICON                                       # li1 column over a strip
LI_REACH     = HALF + rule("li_enclose_licon_one")         # li1 past a licon's centre
DIFF_END     = HALF + rule("diff_enclose_licon_one")       # end strip to diffusion edge
DIFF_SPACE   = rule("diff_space")
IMPLANT      = rule("implant_enclose_diff")
POLY_SPACE   = rule("poly_space")
CAP          = rule("poly_past_diff")
M1_SPACE     = rule("m1_space")
PAD          = 260                                         # met1 pad and wire width
LANE_END     = VIA1 // 2 + rule("m1_enclose_via_one")      # lane past its last via1 or mcon
PAD_NEAR     = HALF + rule("m1_enclose_mcon_one")          # pad towards its gate
PAD_FAR      = HALF + 90                                   # 0.26 x 0.32 um clears m1.6
HEAD_POLY_Y  = HALF + rule("poly_enclose_licon_one")
HEAD_POLY_X  = HALF + rule("poly_enclose_licon")
HEAD_LI_Y    = HALF + rule("li_enclose_licon_one")
NPC          = HALF + rule("npc_enclose_licon")
LVTN         = rule("lvtn_enclose_gate")

# The bitcell keeps its implants 0.19 um and its diffusion 0.315 um inside
# its sides, so a neighbour that does the same sits an implant space away.
EDGE         = bitcell.IMPLANT_HALF_SPACE + IMPLANT
IMPLANT_EDGE = bitcell.IMPLANT_HALF_SPACE

# Strip pitch wherever an li1 column runs past a gate contact, so that each
# keeps li.3 from the other: the drivers, the inverter and the low p row.
COLUMN_PITCH = 2 * (LI + rule("li_space"))
N_PITCH      = gate_pitch(150)
TRACK_PITCH  = M2_WIRE + rule("m2_space")
BIT_PITCH    = 2 * TRACK_PITCH
STUB_HALF    = TRACK_PITCH // 2 + M2_WIRE // 2             # stub past its bit's centre
COLUMN_REACH = max(LI + rule("li_space"), LICON + rule("mcon_space"))    # column to a strip beside it


# ---------------------------------- floor -----------------------------------

@dataclass(frozen=True)
class Floor:
    """y of every row and wire of the cell, from the VSS edge, in nm."""
    height: int
    rail: int
    ptap: tuple            # tap bottom, top
    n: tuple               # n row: bottom, top
    band: int              # licon y of the gate contacts between the rows
    release_head: int      # licon y of the release gates' contacts, inside the n row
    p: tuple               # p row: bottom, top
    low: tuple             # low p row over the address devices
    top_head: int          # licon y of the low row's gate contacts
    ntap: tuple
    nwell: int             # bottom of the nwell
    lanes: dict            # met1 lanes across the rows: name -> (bottom, top)
    stub: tuple            # X stubs, bottom and top


def floor():
    cell = bitcell.plan(params.Bitcell())
    height, rail = cell.height, params.COLUMN.nm("rail_width") // 2
    ptap = (DIFF_SPACE // 2, DIFF_SPACE // 2 + LICON)
    n = (ptap[1] + DIFF_SPACE, ptap[1] + DIFF_SPACE + nets.DECODER_ROWS["n"])
    band = n[1] + rule("poly_licon_diff_space") + HALF
    ntap = (height - rule("nwell_enclose_ntap") - LICON, height - rule("nwell_enclose_ntap"))
    p = (band + HALF + rule("poly_licon_pdiff_space"), ntap[0] - DIFF_SPACE)
    if p[1] - p[0] != nets.DECODER_ROWS["p"]:
        raise ValueError(f"the p row holds {p[1] - p[0]} nm, not the {nets.DECODER_ROWS['p']} nm that plan.py splits for")

    lanes = {"T0": cell.wordline, "P0": (p[0], p[0] + PAD)}
    lanes["T1"] = (lanes["T0"][1] + M1_SPACE, lanes["T0"][1] + M1_SPACE + PAD)
    lanes["T2"] = (lanes["T1"][1] + M1_SPACE, lanes["T1"][1] + M1_SPACE + PAD)
    lanes["P1"] = (lanes["P0"][1] + M1_SPACE, lanes["P0"][1] + M1_SPACE + PAD)
    lanes["P2"] = (lanes["P1"][1] + M1_SPACE, lanes["P1"][1] + M1_SPACE + PAD)
    stub = (band - PAD_NEAR, band + PAD_FAR)

    # The low row's gate ends keep poly.2 from the band's poly heads below
    # them, and its diffusion starts 15 nm above the li1 that rises to lane
    # P0, so that no li1 lies over its gates.
    low_bottom = max(band + HEAD_POLY_Y + POLY_SPACE + CAP, mcon_y(lanes["P0"], "P0") + HALF + 15)
    low = (low_bottom, low_bottom + nets.DECODER_ROWS["low"])
    top_head = low[1] + rule("poly_licon_pdiff_space") + HALF
    if top_head + PAD_FAR > height - rail - M1_SPACE or lanes["P2"][1] > height - rail - M1_SPACE:
        raise ValueError("the low row's gate contacts or lane P2 reach the VDD rail")

    # release gates: contacts just above their diffusion, clear of the band's
    release_head = n[0] + nets.DECODER_ROWS["release"] + rule("poly_licon_diff_space") + HALF
    if (release_head + HEAD_POLY_Y + POLY_SPACE > band - HEAD_POLY_Y
            or release_head + PAD_FAR + M1_SPACE > band - PAD_FAR):
        raise ValueError("the release gates' contacts reach the band of gate contacts")
    nwell = n[1] + rule("ndiff_nwell_space")
    return Floor(height, rail, ptap, n, band, release_head, p, low, top_head, ntap, nwell, lanes, stub)


def mcon_y(lane, name):
    """Where a strip's mcon lands on a lane: in the middle, or for P0 at its
    foot, to stay clear of the low row above it."""
    if name == "P0":
        return lane[0] + rule("m1_enclose_mcon") + HALF
    return (lane[0] + lane[1]) // 2


# ---------------------------------- plan ------------------------------------

@dataclass
class Island:
    """One diffusion of equal fingers: strip x, strip nets, gate x."""
    strips: list
    nets: list
    gates: list
    w: int                 # nm, one finger
    y: tuple               # bottom, top

    @property
    def left(self):
        return self.strips[0] - DIFF_END

    @property
    def right(self):
        return self.strips[-1] + DIFF_END


def island(start, pitch, fingers, w, y, net_of):
    strips = [start + pitch * j for j in range(fingers + 1)]
    gates = [x + pitch // 2 for x in strips[:-1]]
    return Island(strips, [net_of(j) for j in range(fingers + 1)], gates, w, y)


@dataclass
class Plan:
    """x from the cell's left edge, in nm. The right driver is the mirror
    image of the left one about the cell's centre line."""
    width: int
    floor: Floor
    up: Island              # left word-line driver's pfets
    down: Island            # its pull-down nfets, under the first pfet gates
    release: Island         # its release nfets, gate contacts inside the n row
    inverter_p: Island
    inverter_n: Island
    foot: Island
    address: Island
    foot_precharge: Island  # MPF, its last strip shared with the precharge
    precharge: Island
    keeper: Island
    foot_column: int        # x where FOOT rises from lane T0 to the foot precharge
    nor_column: int         # MA drain strip whose li1 rises to lane P0 or a low NOR strip
    keeper_drop: int        # x where NORB drops from the keeper's contacts to P0
    crossing: int           # x where NORB rises from lane T1 to lane P0
    tracks: dict


def fingers(cell):
    return {name: found for name, _, _, _, _, found in nets.decoder_devices(cell)}


def plan(cell: params.RowDecoder):
    f = floor()
    split = fingers(cell)
    n_top, p_bottom = f.n[1], f.p[0]
    n_l, p_l = params.to_nm(cell.n_l, "n_l"), params.to_nm(cell.p_l, "p_l")

    # left driver: pfets from LWL_L to WLEN_L, nfets under their first gates
    up_f, down_f, release_f = split["MDPL"], split["MDNL"], split["MRNL"]
    if down_f.count > up_f.count:
        raise ValueError(f"MDN has {down_f.count} fingers against MDP's {up_f.count}; each shares a pfet's gate")
    start = EDGE + DIFF_END
    up = island(start, COLUMN_PITCH, up_f.count, up_f.w, (p_bottom, p_bottom + up_f.w),
                lambda j: ("LWL", "WLEN")[j % 2])
    down = island(start, COLUMN_PITCH, down_f.count, down_f.w, (n_top - down_f.w, n_top),
                  lambda j: ("LWL", "VSS")[j % 2])
    release = island(down.right + DIFF_SPACE + DIFF_END, N_PITCH, release_f.count, release_f.w,
                     (f.n[0], f.n[0] + release_f.w), lambda j: ("LWL", "VSS")[j % 2])
    driver_right = max(up.right, down.right, release.right)

    # inverter: NORB strips at even places, sharing its first gates with the nfets
    p_f, n_f = split["MINVP"], split["MINVN"]
    if n_f.count > p_f.count:
        raise ValueError(f"MINVN has {n_f.count} fingers against MINVP's {p_f.count}; each shares a pfet's gate")
    start = driver_right + DIFF_SPACE + DIFF_END
    inverter_p = island(start, COLUMN_PITCH, p_f.count, p_f.w, (p_bottom, p_bottom + p_f.w),
                        lambda j: ("NORB", "VDD")[j % 2])
    inverter_n = island(start, COLUMN_PITCH, n_f.count, n_f.w, (n_top - n_f.w, n_top),
                        lambda j: ("NORB", "VSS")[j % 2])

    foot_f, address_f = split["MFOOT"], split["MA0"]
    if address_f.count > 1:
        raise ValueError(f"address_w = {cell.address_w} um is wider than the n row's "
                         f"{nets.DECODER_ROWS['n'] / 1000} um; each address device is one finger")
    foot_least = max(inverter_n.right + DIFF_SPACE + DIFF_END,
                     inverter_p.gates[-1] + head_gap(p_l, n_l) - N_PITCH // 2)
    low_start = inverter_p.right + DIFF_SPACE + DIFF_END

    # MPF opens the low row, so that FOOT rises to it on an li1 column right of
    # the inverter, where the band holds no gate contact. The foot and address
    # devices shift right to clear that column, and across one period of the
    # address strips' nets to find where the NOR column suits the low row best.
    first_foot = low_start + COLUMN_PITCH * (1 - split["MPF"].count % 2)
    shift = max(0, first_foot + COLUMN_REACH - foot_least)
    best = None
    for foot_start in range(foot_least + shift, foot_least + shift + 2 * BIT_PITCH, 10):
        foot, address = address_row(foot_start, foot_f, address_f, n_top)
        for column in address.strips[1::2]:
            foot_precharge, precharge, keeper = low_row(low_start, column, split, cell, f.low)
            foot_column = foot_precharge.strips[foot_precharge.nets.index("FOOT")]
            if foot.strips[0] - foot_column < COLUMN_REACH:
                continue
            found = arranged(f, cell, up, down, release, inverter_p, inverter_n, foot, address,
                             foot_precharge, precharge, keeper, foot_column, column)
            if best is None or found.width < best.width:
                best = found
    if best is None:
        raise ValueError("no placement of the foot keeps FOOT's column clear of it")
    check(best)
    return best


def address_row(start, foot_f, address_f, n_top):
    """Foot and address devices, one diffusion where their widths agree."""
    foot = island(start, N_PITCH, foot_f.count, foot_f.w, (n_top - foot_f.w, n_top),
                  lambda j: ("FOOT", "VSS")[(foot_f.count - j) % 2])
    address_start = foot.strips[-1] if foot_f.w == address_f.w else foot.right + DIFF_SPACE + DIFF_END
    address = island(address_start, BIT_PITCH, params.ROW_BITS, address_f.w,
                     (n_top - address_f.w, n_top), lambda j: ("FOOT", "NOR")[j % 2])
    return foot, address


def low_row(start, column, split, cell, y):
    """Foot precharge and precharge on one diffusion, then the keeper, each
    strip clear of the NOR column or standing on it as a NOR strip."""
    foot_f, pre_f, keeper_f = split["MPF"], split["MPRE"], split["MKEEP"]
    keeper_pitch = max(COLUMN_PITCH, gate_pitch(params.to_nm(cell.keeper_l, "l")))

    def foot_net(j):
        return ("VDD", "FOOT")[(foot_f.count - j) % 2]

    def pre_net(j):
        return ("VDD", "NOR")[j % 2]

    def keeper_net(j):
        return ("NOR", "VDD")[j % 2]

    strip_nets = [foot_net(j) for j in range(foot_f.count)] + [pre_net(j) for j in range(pre_f.count + 1)]
    start = clear(start, COLUMN_PITCH, strip_nets, column)
    foot_precharge = island(start, COLUMN_PITCH, foot_f.count, foot_f.w, y, foot_net)
    precharge = island(foot_precharge.strips[-1], COLUMN_PITCH, pre_f.count, pre_f.w, y, pre_net)
    keeper_start = clear(precharge.right + DIFF_SPACE + DIFF_END, keeper_pitch,
                         [keeper_net(j) for j in range(keeper_f.count + 1)], column)
    keeper = island(keeper_start, keeper_pitch, keeper_f.count, keeper_f.w, y, keeper_net)
    return foot_precharge, precharge, keeper


def arranged(f, cell, up, down, release, inverter_p, inverter_n, foot, address,
             foot_precharge, precharge, keeper, foot_column, nor_column):
    """The plan of one placement of the middle, with the width it needs."""
    n_l, p_l = params.to_nm(cell.n_l, "n_l"), params.to_nm(cell.p_l, "p_l")

    # NORB reaches the keeper's gate contacts and lane P0 right of the NOR lane
    nor_right = max([nor_column] + [x for x, n in zip(precharge.strips + keeper.strips,
                                                       precharge.nets + keeper.nets) if n == "NOR"]) + LANE_END
    keeper_drop = max(keeper.gates[-1], nor_right + M1_SPACE + LANE_END)
    crossing = max(address.gates[-1] + STUB_HALF, nor_right) + M1_SPACE + LANE_END

    # tracks of the left half; the right driver's are their mirror images
    tracks = {"WLEN_L": up.strips[1], "WLENB_L": release.gates[0], "CLKF": foot.gates[0]}
    for bit, x in enumerate(address.gates):
        tracks[f"A{bit}"], tracks[f"AB{bit}"] = x - TRACK_PITCH // 2, x + TRACK_PITCH // 2
    tracks["PCH"] = tracks["A0"] - TRACK_PITCH
    if abs(tracks["PCH"] - tracks["CLKF"]) < TRACK_PITCH:
        tracks["PCH"] = tracks["CLKF"] - TRACK_PITCH

    # width: the right driver stands clear of everything in the middle
    middle_n = max(address.right, foot.right, inverter_n.right)
    middle_p = max(keeper.right, precharge.right, inverter_p.right)
    up_lanes = up.strips[-1] + LANE_END
    width = max(
        middle_n + DIFF_SPACE + max(down.right, release.right),
        middle_p + DIFF_SPACE + up.right,
        crossing + LANE_END + M1_SPACE + PAD // 2 + up.gates[-1],
        address.gates[-1] + head_gap(n_l, p_l) + up.gates[-1],
        crossing + LANE_END + M1_SPACE + PAD // 2 + release.gates[-1],
        keeper_drop + LANE_END + M1_SPACE + up_lanes,
        tracks[f"AB{params.ROW_BITS - 1}"] + TRACK_PITCH + tracks["WLENB_L"],
    )
    width += (-width) % 10
    tracks["WLENB_R"], tracks["WLEN_R"] = width - tracks["WLENB_L"], width - tracks["WLEN_L"]
    return Plan(width, f, up, down, release, inverter_p, inverter_n, foot, address, foot_precharge,
                precharge, keeper, foot_column, nor_column, keeper_drop, crossing, tracks)


def check(p: Plan):
    """Spacings that other sizes could break, which the placement above
    does not enforce by itself."""
    xs = sorted(p.tracks.values())
    if any(b - a < TRACK_PITCH for a, b in zip(xs, xs[1:])):
        raise ValueError(f"tracks closer than the {TRACK_PITCH} nm met2 pitch: {p.tracks}")
    if p.foot.gates[-1] + PAD // 2 + M1_SPACE > p.address.gates[0] - STUB_HALF:
        raise ValueError("the CLKF contacts come within m1.2 of X0's stub")
    pch_gates = p.foot_precharge.gates + p.precharge.gates
    pch_bar = max([p.tracks["PCH"]] + pch_gates) + PAD // 2
    if pch_bar + M1_SPACE > p.keeper.gates[0] - PAD // 2:
        raise ValueError("the PCH bar comes within m1.2 of the keeper's gate contacts")
    if min([p.tracks["PCH"]] + pch_gates) - PAD // 2 < p.up.strips[-1] + LANE_END + M1_SPACE:
        raise ValueError("the PCH bar reaches the left driver's lanes")


def head_gap(l_left, l_right):
    """Least distance between two gate contacts of different nets in the
    band: poly.2 between their poly heads, m1.2 between their pads."""
    poly = max(l_left // 2, HEAD_POLY_X) + max(l_right // 2, HEAD_POLY_X) + POLY_SPACE
    gap = max(poly, PAD + M1_SPACE)
    return gap + (-gap) % 10


def clear(start, pitch, strip_nets, column):
    """Least start from start on, 10 nm steps, at which every strip of the
    row either keeps clear of the NOR column (li.3 between their li1, ct.2
    between their mcons on lane P0) or is a NOR strip on it."""
    def fits(x, net):
        return abs(x - column) >= COLUMN_REACH or (x == column and net == "NOR")

    while not all(fits(start + pitch * j, net) for j, net in enumerate(strip_nets)):
        start += 10
    return start


def tracks(cell: params.RowDecoder):
    """x in nm from the left edge of the 14 vertical met2 tracks: the six
    control lines and the address lines that the column draws."""
    found = plan(cell).tracks
    order = ["WLEN_L", "WLENB_L", "CLKF", "PCH"]
    order += [f"{net}{bit}" for bit in range(params.ROW_BITS) for net in ("A", "AB")]
    return {net: found[net] for net in order + ["WLENB_R", "WLEN_R"]}


def stub_y(cell: params.RowDecoder):
    """y of the X stubs' centre line, where the column lands its via1."""
    bottom, top = plan(cell).floor.stub
    return (bottom + top) // 2


def stub(cell: params.RowDecoder, bit):
    """x extent of X<bit>'s stub, which spans the tracks A<bit> and AB<bit>."""
    x = plan(cell).address.gates[bit]
    return x - STUB_HALF, x + STUB_HALF


# ---------------------------------- pen -------------------------------------

class Pen:
    """Draws on a canvas as planned, or mirrored about the cell's centre line."""

    def __init__(self, canvas, width, mirrored=False):
        self.canvas, self.width, self.mirrored = canvas, width, mirrored

    def x(self, value):
        return self.width - value if self.mirrored else value

    def box(self, layer, x1, y1, x2, y2):
        a, b = self.x(x1), self.x(x2)
        return self.canvas.box(layer, min(a, b), y1, max(a, b), y2)

    def square(self, layer, x, y, size):
        return self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


# --------------------------------- pieces -----------------------------------

def diffusion(pen, x1, x2, y, device=None, gates=(), l=0):
    pen.box("diff", x1, y[0], x2, y[1])
    if device is not None and tech.device(device).lvt:
        pen.box("lvtn", min(gates) - l // 2 - LVTN, y[0] - LVTN, max(gates) + l // 2 + LVTN, y[1] + LVTN)


def contacts(y, floor=None, ceiling=None):
    """Licon centres along a strip over the diffusion y, shifted so that
    none lies below floor or above ceiling; the diffusion keeps licon.5a."""
    ys = bitcell.contacts(*y)
    least = y[0] + rule("diff_enclose_licon") + HALF
    most = y[1] - rule("diff_enclose_licon") - HALF
    if ceiling is not None and ys[-1] > ceiling:
        ys = [each - (ys[-1] - ceiling) for each in ys]
    if floor is not None and ys[0] < floor:
        ys = [each + (floor - ys[0]) for each in ys]
    ys = [each for each in ys if least <= each <= most]
    if not ys:
        raise ValueError(f"a strip over {y} nm holds no contact clear of the gate contacts")
    return ys


def strip(pen, f, x, y):
    """Licon and li1 down a source or drain strip, bare of met1. Its li1
    keeps li.3 from the gate contacts in the band. Returns the li1's
    bottom and top."""
    band_li = (f.band - HEAD_LI_Y - rule("li_space") - LI_REACH, f.band + HEAD_LI_Y + rule("li_space") + LI_REACH)
    if y[1] <= f.band:
        ys = contacts(y, ceiling=band_li[0])
    else:
        ys = contacts(y, floor=band_li[1])
    for each in ys:
        pen.square("licon1", x, each, LICON)
    pen.box("li1", x - HALF, ys[0] - LI_REACH, x + HALF, ys[-1] + LI_REACH)
    return ys[0] - LI_REACH, ys[-1] + LI_REACH


def column(pen, x, y1, y2):
    pen.box("li1", x - HALF, min(y1, y2), x + HALF, max(y1, y2))


def landing(pen, x, y):
    """mcon from an li1 column up to a lane of met1 at y."""
    pen.square("mcon", x, y, LICON)
    column(pen, x, y - HALF, y + HALF)


def head(pen, x, y, l, facing):
    """A contacted gate end at licon y; facing is +1 where the gate comes
    from below. Its li1 runs along the gate, so that an li1 column passes
    0.34 um from the gate. Returns the met1 pad as (bottom, top)."""
    half_poly = max(l // 2, HEAD_POLY_X)
    pen.box("poly", x - half_poly, y - HEAD_POLY_Y, x + half_poly, y + HEAD_POLY_Y)
    pen.square("licon1", x, y, LICON)
    pen.box("li1", x - HALF, y - HEAD_LI_Y, x + HALF, y + HEAD_LI_Y)
    pen.square("mcon", x, y, LICON)
    near, far = y - facing * PAD_NEAR, y + facing * PAD_FAR
    pen.box("met1", x - PAD // 2, min(near, far), x + PAD // 2, max(near, far))
    return min(near, far), max(near, far)


def gate(pen, x, l, y1, y2):
    pen.box("poly", x - l // 2, min(y1, y2), x + l // 2, max(y1, y2))


def lane(pen, f, name, x1, x2):
    bottom, top = f.lanes[name]
    pen.box("met1", min(x1, x2) - LANE_END, bottom, max(x1, x2) + LANE_END, top)


def wire(pen, x, y1, y2):
    pen.box("met1", x - PAD // 2, min(y1, y2), x + PAD // 2, max(y1, y2))


def via(pen, x, y, landing=True):
    """via1 on a track; landing draws its met1 pad, which a lane does not need."""
    pen.square("via", x, y, VIA1)
    if landing:
        pen.box("met1", x - VIA1_PAD[0] // 2, y - VIA1_PAD[1] // 2, x + VIA1_PAD[0] // 2, y + VIA1_PAD[1] // 2)


def to_vss(pen, f, x, y_from):
    """li1 from a strip down to the p-tap under the VSS rail. The column
    ends 40 nm below the tap's licon, so a wider li1 holds it by li.5."""
    tap_y = (f.ptap[0] + f.ptap[1]) // 2
    column(pen, x, bitcell.VSS_MCON - HALF, y_from)
    pen.box("li1", x - LI_REACH, f.ptap[0], x + LI_REACH, f.ptap[1])
    pen.square("licon1", x, tap_y, LICON)
    pen.square("mcon", x, bitcell.VSS_MCON, LICON)


def to_vdd(pen, f, x, y_from):
    """li1 from a strip up to the n-tap under the VDD rail."""
    tap_y = (f.ntap[0] + f.ntap[1]) // 2
    column(pen, x, y_from, f.height - bitcell.VSS_MCON + HALF)
    pen.square("licon1", x, tap_y, LICON)
    pen.square("mcon", x, f.height - bitcell.VSS_MCON, LICON)


def landing_y(f, name):
    return mcon_y(f.lanes[name], name)


# --------------------------------- driver -----------------------------------

def driver(pen, p: Plan, cell):
    """One word-line driver: its pfets from LWL to WLEN, the nfets that
    share their first gates, the release nfets beside them, and their lanes.
    The left driver is drawn as planned, the right one mirrored."""
    f = p.floor
    up, down, release = p.up, p.down, p.release
    n_l, p_l = params.to_nm(cell.n_l, "n_l"), params.to_nm(cell.p_l, "p_l")

    # diffusions
    diffusion(pen, up.left, up.right, up.y, cell.p_device, up.gates, p_l)
    diffusion(pen, down.left, down.right, down.y)
    diffusion(pen, release.left, release.right, release.y)

    # pfet strips: LWL on lane P1, WLEN on lane P2
    for x, net in zip(up.strips, up.nets):
        reach = strip(pen, f, x, up.y)
        lane_name = "P1" if net == "LWL" else "P2"
        landing(pen, x, landing_y(f, lane_name))
        column(pen, x, landing_y(f, lane_name), reach[0])
    for lane_name, net in (("P1", "LWL"), ("P2", "WLEN")):
        xs = [x for x, n in zip(up.strips, up.nets) if n == net]
        lane(pen, f, lane_name, xs[0], xs[-1])

    # nfet strips: LWL on lane T0, VSS on the p-tap
    lwl_n = []
    for row in (down, release):
        for x, net in zip(row.strips, row.nets):
            reach = strip(pen, f, x, row.y)
            if net == "LWL":
                landing(pen, x, landing_y(f, "T0"))
                column(pen, x, landing_y(f, "T0"), reach[0])
                lwl_n.append(x)
            else:
                to_vss(pen, f, x, reach[0])

    # LWL column from the nfet strip through the band to the pfet strip above
    column(pen, up.strips[0], landing_y(f, "T0"), landing_y(f, "P1"))
    pen.box("met1", 0, f.lanes["T0"][0], max(lwl_n) + LANE_END, f.lanes["T0"][1])

    # NORB gates: one poly from the nfet to the pfet where they share it
    for j, x in enumerate(up.gates):
        gate(pen, x, p_l, f.band, up.y[1] + CAP)
        if j < len(down.gates):
            gate(pen, x, n_l, down.y[0] - CAP, f.band)
        bottom, top = head(pen, x, f.band, p_l, -1)
        wire(pen, x, top, f.lanes["P0"][0])
    lane(pen, f, "P0", up.gates[0], up.gates[-1])

    # release gates: contacts inside the n row, via1 to WLENB
    for x in release.gates:
        gate(pen, x, n_l, release.y[0] - CAP, f.release_head)
        bottom, top = head(pen, x, f.release_head, n_l, 1)
    pen.box("npc", release.gates[0] - NPC, f.release_head - NPC, release.gates[-1] + NPC, f.band - NPC)
    pen.box("met1", release.gates[0] - PAD // 2, bottom, release.gates[-1] + PAD // 2, top)
    via(pen, release.gates[0], (bottom + top) // 2)

    # WLEN: via1 from lane P2 to its track
    via(pen, up.strips[1], (f.lanes["P2"][0] + f.lanes["P2"][1]) // 2, landing=False)


# --------------------------------- middle -----------------------------------

def middle(pen, p: Plan, cell):
    """Inverter, foot, address devices, foot precharge, precharge and keeper,
    with the lanes that join them to each other and to both drivers."""
    f = p.floor
    n_l, p_l = params.to_nm(cell.n_l, "n_l"), params.to_nm(cell.p_l, "p_l")
    keeper_l = params.to_nm(cell.keeper_l, "keeper_l")
    ip, inn, foot, address = p.inverter_p, p.inverter_n, p.foot, p.address
    foot_precharge, precharge, keeper = p.foot_precharge, p.precharge, p.keeper
    pch_gates = foot_precharge.gates + precharge.gates
    width = p.width

    # diffusions
    diffusion(pen, ip.left, ip.right, ip.y, cell.p_device, ip.gates, p_l)
    diffusion(pen, inn.left, inn.right, inn.y)
    diffusion(pen, foot.left, foot.right, foot.y)
    diffusion(pen, address.left, address.right, address.y)
    diffusion(pen, foot_precharge.left, precharge.right, precharge.y, cell.p_device, pch_gates, p_l)
    diffusion(pen, keeper.left, keeper.right, keeper.y, cell.keeper_device, keeper.gates, keeper_l)

    # inverter strips: NORB on lanes P0 and T1, VDD and VSS on the taps
    for x, net in zip(ip.strips, ip.nets):
        reach = strip(pen, f, x, ip.y)
        if net == "NORB":
            landing(pen, x, landing_y(f, "P0"))
            column(pen, x, landing_y(f, "P0"), reach[0])
        else:
            to_vdd(pen, f, x, reach[1])
    for x, net in zip(inn.strips, inn.nets):
        reach = strip(pen, f, x, inn.y)
        if net == "NORB":
            landing(pen, x, landing_y(f, "T1"))
            column(pen, x, landing_y(f, "T1"), reach[0])
        else:
            to_vss(pen, f, x, reach[0])
    column(pen, ip.strips[0], landing_y(f, "T1"), landing_y(f, "P0"))

    # foot and address strips: FOOT on lane T0, NOR on lane T2
    drawn = set()
    for row in (foot, address):
        for x, net in zip(row.strips, row.nets):
            if x in drawn:
                continue
            drawn.add(x)
            reach = strip(pen, f, x, row.y)
            if net == "FOOT":
                landing(pen, x, landing_y(f, "T0"))
                column(pen, x, landing_y(f, "T0"), reach[0])
            elif net == "NOR":
                landing(pen, x, landing_y(f, "T2"))
                column(pen, x, landing_y(f, "T2"), reach[1])
            else:
                to_vss(pen, f, x, reach[0])
    column(pen, p.nor_column, landing_y(f, "T2"), landing_y(f, "P0"))
    low_nor = [x for row in (precharge, keeper) for x, n in zip(row.strips, row.nets) if n == "NOR"]
    if p.nor_column not in low_nor:
        landing(pen, p.nor_column, landing_y(f, "P0"))

    # low p row: NOR and the further FOOT strips on lane P0, VDD on the n-tap
    foot_low = [x for x, n in zip(foot_precharge.strips, foot_precharge.nets) if n == "FOOT"]
    drawn = set()
    for row in (foot_precharge, precharge, keeper):
        for x, net in zip(row.strips, row.nets):
            if x in drawn:
                continue
            drawn.add(x)
            reach = strip(pen, f, x, row.y)
            if net == "NOR" or (net == "FOOT" and len(foot_low) > 1):
                landing(pen, x, landing_y(f, "P0"))
                column(pen, x, landing_y(f, "P0"), reach[0])
            elif net == "FOOT":
                column(pen, x, landing_y(f, "P0"), reach[0])
            else:
                to_vdd(pen, f, x, reach[1])

    # FOOT column: from lane T0 beside the foot, through the band, to the foot precharge
    landing(pen, p.foot_column, landing_y(f, "T0"))
    column(pen, p.foot_column, landing_y(f, "T0"), landing_y(f, "P0"))

    # inverter gates: NOR from lane T2
    for j, x in enumerate(ip.gates):
        gate(pen, x, p_l, f.band, ip.y[1] + CAP)
        if j < len(inn.gates):
            gate(pen, x, n_l, inn.y[0] - CAP, f.band)
        bottom, top = head(pen, x, f.band, p_l, -1)
        wire(pen, x, f.lanes["T2"][1], bottom)

    # foot gates: CLKF bar, via1 to its track
    for x in foot.gates:
        gate(pen, x, n_l, foot.y[0] - CAP, f.band)
        bottom, top = head(pen, x, f.band, n_l, 1)
    pen.box("met1", foot.gates[0] - PAD // 2, bottom, foot.gates[-1] + PAD // 2, top)
    via(pen, p.tracks["CLKF"], (bottom + top) // 2)

    # address gates: each contact holds an X stub across its bit's two tracks
    for bit, x in enumerate(address.gates):
        gate(pen, x, n_l, address.y[0] - CAP, f.band)
        head(pen, x, f.band, n_l, 1)
        pen.box("met1", x - STUB_HALF, f.stub[0], x + STUB_HALF, f.stub[1])

    # band of gate contacts
    heads = ip.gates + foot.gates + address.gates
    drivers = [p.up.gates[0], width - p.up.gates[0]]
    pen.box("npc", min(heads + drivers) - NPC, f.band - NPC, max(heads + drivers) + NPC, f.band + NPC)

    # low row gates: contacts on top, PCH bar to its track
    for gates, l in ((pch_gates, p_l), (keeper.gates, keeper_l)):
        for x in gates:
            gate(pen, x, l, f.low[0] - CAP, f.top_head)
            bottom, top = head(pen, x, f.top_head, l, 1)
        pen.box("npc", gates[0] - NPC, f.top_head - NPC, gates[-1] + NPC, f.top_head + NPC)
    pch = p.tracks["PCH"]
    pen.box("met1", min([pch] + pch_gates) - PAD // 2, bottom, max([pch] + pch_gates) + PAD // 2, top)
    via(pen, pch, (bottom + top) // 2)
    pen.box("met1", keeper.gates[0] - PAD // 2, bottom, p.keeper_drop + PAD // 2, top)
    wire(pen, p.keeper_drop, f.lanes["P0"][1], bottom)

    # lanes: FOOT on T0 and P0, NORB on T1 and P0, NOR on T2 and P0
    foot_x = [x for row in (foot, address) for x, n in zip(row.strips, row.nets) if n == "FOOT"]
    lane(pen, f, "T0", p.foot_column, max(foot_x))
    if len(foot_low) > 1:
        lane(pen, f, "P0", min(foot_low), max(foot_low))
    lane(pen, f, "T1", inn.strips[0], p.crossing)
    nor_x = [x for x, n in zip(address.strips, address.nets) if n == "NOR"]
    lane(pen, f, "T2", ip.gates[0], max(nor_x))
    norb_x = [x for x, n in zip(ip.strips, ip.nets) if n == "NORB"]
    lane(pen, f, "P0", p.up.gates[-1], max(norb_x))
    lane(pen, f, "P0", min(low_nor + [p.nor_column]), max(low_nor + [p.nor_column]))
    lane(pen, f, "P0", min(p.keeper_drop, p.crossing), width - p.up.gates[-1])
    wire(pen, p.crossing, f.lanes["T1"][0], f.lanes["P0"][1])


# ---------------------------------- cell ------------------------------------

def draw(canvas, cell: params.RowDecoder):
    p = plan(cell)
    f, width = p.floor, p.width
    pen = Pen(canvas, width)

    # rails, taps and the nwell
    canvas.box("met1", 0, 0, width, f.rail)
    canvas.box("met1", 0, f.height - f.rail, width, f.height)
    canvas.box("tap", EDGE, f.ptap[0], width - EDGE, f.ptap[1])
    canvas.box("psdm", IMPLANT_EDGE, 0, width - IMPLANT_EDGE, f.ptap[1] + IMPLANT)
    canvas.box("tap", EDGE, f.ntap[0], width - EDGE, f.ntap[1])
    canvas.box("nsdm", IMPLANT_EDGE, f.ntap[0] - IMPLANT, width - IMPLANT_EDGE, f.height)
    canvas.box("nwell", 0, f.nwell, width, f.height)
    canvas.box("nsdm", IMPLANT_EDGE, f.n[0] - IMPLANT, width - IMPLANT_EDGE, f.n[1] + IMPLANT)
    canvas.box("psdm", IMPLANT_EDGE, f.p[0] - IMPLANT, width - IMPLANT_EDGE, f.p[1] + IMPLANT)

    driver(pen, p, cell)
    driver(Pen(canvas, width, mirrored=True), p, cell)
    middle(pen, p, cell)

    # control tracks on met2 over the full height
    for net in ("WLEN_L", "WLENB_L", "CLKF", "PCH", "WLENB_R", "WLEN_R"):
        x = p.tracks[net]
        canvas.box("met2", x - M2_WIRE // 2, 0, x + M2_WIRE // 2, f.height)
    return p


def build(name, cell: params.RowDecoder, kit="sky130A"):
    canvas = Canvas(name, kit)
    p = draw(canvas, cell)
    f, width = p.floor, p.width
    canvas.label("met1", "VSS", width // 2 // 5 * 5, f.rail // 2)
    canvas.label("met1", "VDD", width // 2 // 5 * 5, f.height - f.rail // 2)
    # LWL_R's text would run off the cell's edge, so it stands on the lane's far end
    wordline = (f.lanes["T0"][0] + f.lanes["T0"][1]) // 2
    canvas.label("met1", "LWL_L", PAD // 2, wordline)
    canvas.label("met1", "LWL_R", width - max(p.down.strips[-1], p.release.strips[0]), wordline)
    for bit, x in enumerate(p.address.gates):
        canvas.label("met1", f"X{bit}", x, (f.stub[0] + f.stub[1]) // 2)
    for k, net in enumerate(("WLEN_L", "WLENB_L", "CLKF", "PCH", "WLENB_R", "WLEN_R")):
        canvas.label("met2", net, p.tracks[net], f.height // 2 + (-1) ** k * 300)
    canvas.plan = p
    return canvas

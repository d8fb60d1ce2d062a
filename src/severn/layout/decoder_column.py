# ----------------------------------------------------------------------------
# decoder_column.py    Rows, timing cell and latches, with their channel
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from severn import params
from severn.layout import address_latch, decoder_timing, logic, row_decoder
from severn.layout.canvas import Canvas
from severn.layout.route import VIA1, VIA2_PAD_M3, via2
from severn.tech import rule

WIRE         = logic.WIRE                 # met2 pins and met1 tracks
VIA_LONG     = logic.VIA_LONG             # metal past a via1's centre at a wire's end
TRACK_PITCH  = logic.TRACK_PITCH
RAIL         = logic.RAIL
M1_SPACE     = rule("m1_space")
M2_SPACE     = rule("m2_space")
M3_WIRE      = rule("m3_width")
M3_SPACE     = rule("m3_space")

ROW_STRAP    = 400                        # the rows' rail straps, in from each side
FOOT_STRAP   = 1000                       # the foot's rail straps, out from its widest cell
CELL_GAP     = 400                        # between the cells of the foot
PIN_PITCH    = WIRE + M2_SPACE            # met2 pins of different nets
PIN_CLEAR    = 420                        # the same, with a via2 pad on one of them
RISER_PITCH  = 640                        # met3 risers of different nets
RISER_END    = VIA2_PAD_M3[1] // 2        # riser past its via2's centre

# The lowest track keeps m1.2 from the timing cell's top rail and m2.2 from
# the tops of its port stubs, which a pin coming down to that track would
# otherwise meet.
FIRST_TRACK  = 300
LAST_TRACK   = WIRE // 2 + M1_SPACE       # top track's centre to the rows' bottom rail

# Latches from the timing cell down. A4's sits next to the timing cell, which
# reads it as the side select.
LATCH_ORDER  = (params.SIDE_BIT,) + tuple(range(params.ROW_BITS))

# The rows and each latch are searched for in steps of one logic site.
STEP         = logic.SITE
LATCH_STEPS  = range(-30, 31)
ROW_STEPS    = range(0, 90)

# timing cell port -> the column's net
TIMING_NETS  = {"SEL_L": f"LAB{params.SIDE_BIT}", "SEL_R": f"LA{params.SIDE_BIT}"}


# --------------------------------- pieces -----------------------------------

@dataclass
class Piece:
    """A cell of the foot as placed: outline, met2 port stubs (x and top)
    and met1 rails (centre y and x extent) in the column's coordinates."""
    cell: db.Cell
    trans: db.Trans
    box: db.Box
    ports: dict
    rails: dict
    rail_span: tuple


def imported(canvas, source):
    """A copy of source's cell in canvas's layout, without its labels."""
    cell = canvas.layout.create_cell(source.cell.name)
    cell.copy_tree(source.cell)
    for index in canvas.layout.layer_indexes():
        if canvas.layout.get_info(index).datatype == 5:
            cell.shapes(index).clear()
    return cell


def placed(source, cell, x, y, mirrored=False):
    """cell, drawn from source, with its left edge at x and its origin at y,
    mirrored about a vertical line if asked."""
    box = source.cell.bbox()
    trans = db.Trans(db.Trans.M90, x + box.right, y) if mirrored else db.Trans(x - box.left, y)
    ports = {}
    for net, (layer, px, py) in source.ports.items():
        if layer == "met2":
            point = trans * db.Point(px, py + VIA_LONG)
            ports[net] = (point.x, point.y)
    ends = sorted((trans * db.Point(px, 0)).x for px in source.rail_span)
    rails = {net: [y + each for each in ys] for net, ys in source.rails.items()}
    return Piece(cell, trans, box.transformed(trans), ports, rails, tuple(ends))


# --------------------------------- risers -----------------------------------

@dataclass(frozen=True)
class Riser:
    """A met3 wire from a port's via2 up into the channel or down to the
    column's bottom edge."""
    net: str
    x: int
    low: int
    high: int


def clashes(one, other):
    if one.net == other.net:
        return False
    apart = one.low > other.high + M3_SPACE or other.low > one.high + M3_SPACE
    return not apart and abs(one.x - other.x) < RISER_PITCH


def latch_risers(bit, piece, channel, bottom):
    """Q, QB and EN rise into the channel, D falls to the bottom edge."""
    found = []
    for port, net in (("Q", f"LA{bit}"), ("QB", f"LAB{bit}"), ("EN", "LEN")):
        x, top = piece.ports[port]
        found.append(Riser(net, x, top - 2 * RISER_END, channel + 2 * RISER_END))
    x, top = piece.ports["D"]
    found.append(Riser(f"A{bit}", x, bottom, top))
    return found


# ---------------------------------- floor -----------------------------------

@dataclass
class Floor:
    row_x: int
    row_y: int                    # bottom of the rows
    row_plan: object
    timing: Piece
    latches: dict                 # bit -> Piece
    risers: list
    pins: list                    # (net, x, side), side "top" or "bottom"
    tracks: dict                  # net -> index from the channel's bottom
    channel: int                  # bottom of the channel, the timing cell's top
    straps: dict                  # net -> x of the foot's strap
    bottom: int

    def track_y(self, net):
        return self.channel + FIRST_TRACK + self.tracks[net] * TRACK_PITCH


def row_track_x(row_plan, row_x):
    found = {}
    for name, x in row_plan.tracks.items():
        found["L" + name if name[0] == "A" else name] = row_x + x
    return found


def route(pins):
    """Tracks of every net with pins at more than one x."""
    xs = {}
    for net, x, _ in pins:
        xs.setdefault(net, set()).add(x)
    spans = {net: (min(found) - VIA_LONG, max(found) + VIA_LONG) for net, found in xs.items() if len(found) > 1}
    above = {}
    for net, x, side in pins:
        for other, x_other, side_other in pins:
            if net == other or abs(x - x_other) >= PIN_CLEAR:
                continue
            if side == side_other and abs(x - x_other) < PIN_PITCH:
                raise ValueError(f"pins of {net} and {other} are {abs(x - x_other)} nm apart on one side")
            if side == "top" and side_other == "bottom":
                above.setdefault(net, set()).add(other)
    return logic.assign_tracks(spans, above, gap=2)


def floorplan(cell: params.DecoderColumn, row_plan, timing_source, latch_source, timing_cell, latch_cells):
    timing = placed(timing_source, timing_cell, 0, 0)
    channel = timing.box.top

    # latches stacked under the timing cell
    tops, top = {}, timing.box.bottom - CELL_GAP
    latch_box = latch_source.cell.bbox()
    for bit in LATCH_ORDER:
        tops[bit] = top
        top -= latch_box.height() + CELL_GAP
    bottom = top + CELL_GAP

    clk_x, clk_top = timing.ports["CLK"]
    clock = Riser("CLK", clk_x, bottom, clk_top)
    timing_pins = [(TIMING_NETS.get(port, port), x, "bottom")
                   for port, (x, _) in timing.ports.items() if port != "CLK"]

    for step in ROW_STEPS:
        row_x = step * STEP
        tracks = row_track_x(row_plan, row_x)
        straps = {"VSS": row_x + ROW_STRAP, "VDD": row_x + row_plan.width - ROW_STRAP}
        top_pins = [(net, x, "top") for net, x in tracks.items()] + [(net, x, "top") for net, x in straps.items()]
        targets = dict(tracks, LEN=timing.ports["LEN"][0],
                       **{net: x for net, x, _ in timing_pins if net.endswith(str(params.SIDE_BIT))})

        latches, risers, fits = {}, [clock], True
        for bit in LATCH_ORDER:
            best = None
            for offset in LATCH_STEPS:
                for mirrored in (False, True):
                    piece = placed(latch_source, latch_cells[bit], offset * STEP, tops[bit] - latch_box.top, mirrored)
                    own = latch_risers(bit, piece, channel, bottom)
                    if any(clashes(a, b) for a in own for b in risers):
                        continue
                    ups = [r for r in own if r.high > channel]
                    if any(abs(r.x - x) < PIN_CLEAR for r in ups for net, x, _ in timing_pins if net != r.net):
                        continue
                    cost = (sum(abs(r.x - targets[r.net]) for r in ups), abs(offset), mirrored)
                    if best is None or cost < best[0]:
                        best = (cost, piece, own)
            if best is None:
                fits = False
                break
            latches[bit] = best[1]
            risers += best[2]
        if not fits:
            continue

        # foot straps beside the widest cell
        boxes = [timing.box] + [p.box for p in latches.values()]
        foot = {"VSS": min(b.left for b in boxes) - FOOT_STRAP, "VDD": max(b.right for b in boxes) + FOOT_STRAP}
        pins = top_pins + timing_pins + [(net, x, "bottom") for net, x in foot.items()]
        pins += [(r.net, r.x, "bottom") for r in risers if r.high > channel]
        try:
            assigned = route(pins)
        except ValueError:
            continue
        count = max(assigned.values()) + 1
        row_y = channel + FIRST_TRACK + (count - 1) * TRACK_PITCH + LAST_TRACK
        row_y += (-row_y) % 10
        return Floor(row_x, row_y, row_plan, timing, latches, risers, pins, assigned, channel, foot, bottom)
    raise ValueError("no placement of the rows and latches routes")


# ---------------------------------- draw ------------------------------------

def via1(canvas, x, y):
    """The cut alone: the column's met1 tracks and met2 pins, drawn at
    their own width, enclose it, where route.via1's pads would meet the
    next pin."""
    canvas.square("via", x, y, VIA1)


def vertical(canvas, layer, x, low, high, width=WIRE):
    canvas.box(layer, x - width // 2, min(low, high), x + width // 2, max(low, high))


def rows(canvas, unit, floor):
    """16 rows, the odd ones mirrored so that each pair shares a rail."""
    height = floor.row_plan.floor.height
    for row in range(params.ROWS):
        if row % 2:
            trans = db.Trans(db.Trans.M0, floor.row_x, floor.row_y + (row + 1) * height)
        else:
            trans = db.Trans(floor.row_x, floor.row_y + row * height)
        canvas.cell.insert(db.CellInstArray(unit.cell_index(), trans))


def row_y(floor, row, y):
    """A y of the row cell's own frame in the column."""
    height = floor.row_plan.floor.height
    if row % 2:
        return floor.row_y + (row + 1) * height - y
    return floor.row_y + row * height + y


def address_tracks(canvas, floor, cell):
    """The literal of each row's address devices, by a via1 on its stub."""
    tracks = row_track_x(floor.row_plan, floor.row_x)
    stub = row_decoder.stub_y(cell.row)
    for bit in range(params.ROW_BITS):
        for literal in (f"A{bit}", f"AB{bit}"):
            rows_on = [row for row in range(params.ROWS) if params.literal(row, bit) == literal]
            x = tracks["L" + literal]
            ys = [row_y(floor, row, stub) for row in rows_on]
            for y in ys:
                via1(canvas, x, y)
            vertical(canvas, "met2", x, floor.row_y, max(ys) + VIA_LONG)


def row_straps(canvas, floor):
    """VSS on the rows' left, VDD on their right, a via1 on every rail."""
    height = floor.row_plan.floor.height
    for net, first in (("VSS", 0), ("VDD", 1)):
        ys = [floor.row_y + edge * height for edge in range(first, params.ROWS + 1, 2)]
        x = floor.row_x + (ROW_STRAP if net == "VSS" else floor.row_plan.width - ROW_STRAP)
        # the rails at the rows' ends are half rails, so their vias sit inside
        centres = [min(max(y, floor.row_y + VIA_LONG), floor.row_y + params.ROWS * height - VIA_LONG) for y in ys]
        for y in centres:
            via1(canvas, x, y)
        vertical(canvas, "met2", x, floor.row_y, max(centres) + VIA_LONG)


def channel(canvas, floor):
    """A met1 track a net, and a met2 pin from each pin's edge to it."""
    xs = {}
    for net, x, _ in floor.pins:
        xs.setdefault(net, []).append(x)
    for net, track in floor.tracks.items():
        y = floor.track_y(net)
        canvas.box("met1", min(xs[net]) - VIA_LONG, y - WIRE // 2, max(xs[net]) + VIA_LONG, y + WIRE // 2)
    risen = {(r.net, r.x) for r in floor.risers}
    for net, x, side in floor.pins:
        if net not in floor.tracks:
            continue
        y = floor.track_y(net)
        # a bottom pin right under a top pin of its own net shares that
        # pin's via1 through a met2 jog along the track
        partner = [x_top for other, x_top, top in floor.pins
                   if other == net and top == "top" and side == "bottom" and abs(x_top - x) < PIN_CLEAR]
        if partner:
            canvas.box("met2", min(x, partner[0]) - WIRE // 2, y - VIA_LONG,
                       max(x, partner[0]) + WIRE // 2, y + VIA_LONG)
        else:
            via1(canvas, x, y)
        if side == "top":
            vertical(canvas, "met2", x, y - VIA_LONG, floor.row_y)
        elif (net, x) in risen:
            vertical(canvas, "met2", x, floor.channel + RISER_END, y + VIA_LONG)
        else:
            vertical(canvas, "met2", x, floor.channel - VIA_LONG, y + VIA_LONG)


def risers(canvas, floor):
    for riser in floor.risers:
        canvas.box("met3", riser.x - M3_WIRE // 2, riser.low, riser.x + M3_WIRE // 2, riser.high)
        if riser.high > floor.channel:
            via2(canvas, riser.x, riser.high - RISER_END)
            via2(canvas, riser.x, riser.low + RISER_END)
        else:
            via2(canvas, riser.x, riser.high - RISER_END)


def foot_straps(canvas, floor):
    """Every rail of the foot reaches its net's strap beside the foot."""
    pieces = [floor.timing] + list(floor.latches.values())
    for net, x in floor.straps.items():
        for piece in pieces:
            for y in piece.rails[net]:
                left, right = piece.rail_span
                if net == "VSS":
                    canvas.box("met1", x - VIA_LONG, y - RAIL // 2, left, y + RAIL // 2)
                else:
                    canvas.box("met1", right, y - RAIL // 2, x + VIA_LONG, y + RAIL // 2)
                via1(canvas, x, y)
        low = min(y for piece in pieces for y in piece.rails[net]) - VIA_LONG
        vertical(canvas, "met2", x, low, floor.channel)


def draw(canvas, cell: params.DecoderColumn, kit):
    unit = canvas.child("row_decoder")
    row_plan = row_decoder.draw(unit, cell.row)
    timing_source = decoder_timing.build("decoder_timing", cell.timing, kit)
    latch_source = address_latch.build("address_latch", cell.latch, kit)
    timing_cell = imported(canvas, timing_source)
    latch_cell = imported(canvas, latch_source)
    floor = floorplan(cell, row_plan, timing_source, latch_source, timing_cell,
                      {bit: latch_cell for bit in LATCH_ORDER})

    rows(canvas, unit.cell, floor)
    for piece in [floor.timing] + list(floor.latches.values()):
        canvas.cell.insert(db.CellInstArray(piece.cell.cell_index(), piece.trans))
    address_tracks(canvas, floor, cell)
    row_straps(canvas, floor)
    channel(canvas, floor)
    risers(canvas, floor)
    foot_straps(canvas, floor)
    canvas.cell.flatten(True)
    return floor


def build(name, cell: params.DecoderColumn, kit="sky130A"):
    canvas = Canvas(name, kit)
    floor = draw(canvas, cell, kit)
    p = floor.row_plan
    height = p.floor.height

    # word lines at the ends of lane T0, the rails on the lowest row
    lane = sum(p.floor.lanes["T0"]) // 2
    right = p.width - max(p.down.strips[-1], p.release.strips[0])
    for row in range(params.ROWS):
        y = row_y(floor, row, lane)
        canvas.label("met1", f"LWL_L{row}", floor.row_x + row_decoder.PAD // 2, y)
        canvas.label("met1", f"LWL_R{row}", floor.row_x + right, y)
    middle = floor.row_x + p.width // 2 // 5 * 5
    canvas.label("met1", "VSS", middle, floor.row_y + p.floor.rail // 2)
    canvas.label("met1", "VDD", middle, floor.row_y + height)

    # inputs at the bottom ends of their risers
    for riser in floor.risers:
        if riser.low == floor.bottom:
            canvas.label("met3", riser.net, riser.x, floor.bottom + RISER_END)
    canvas.floor = floor
    return canvas

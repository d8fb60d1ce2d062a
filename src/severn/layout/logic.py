# ----------------------------------------------------------------------------
# logic.py    Rows of static gates drawn from a gate list
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from severn import params, plan, tech
from severn.layout import bitcell, column, mos
from severn.layout.canvas import Canvas
from severn.tech import rule

# --------------------------------- geometry ---------------------------------

# Strips sit on a 0.64 um pitch, so that a met2 riser with its via fits on
# every strip. Met2 sites are counted in half pitches: strips on even sites,
# gates on odd ones, and two risers keep at least two sites apart.
PITCH       = 640
SITE        = PITCH // 2

LICON       = rule("licon_size")
HALF_LICON  = LICON // 2
STRIP_END   = HALF_LICON + rule("diff_enclose_licon_one")     # strip centre to diffusion end
EDGE        = STRIP_END + rule("nwell_enclose_ntap")          # outer strip to the cell's side
RAIL        = 480
FLOOR       = column.TAP // 2 + column.TAP_TO_DIFF            # rail centre to the nearest diffusion

# One row of contacted heads between the n and p diffusions carries every
# input, under a met1 bar a met1 space clear of the strips on both sides.
TO_HEAD_N   = rule("poly_licon_diff_space") + HALF_LICON
TO_HEAD_P   = rule("poly_licon_pdiff_space") + HALF_LICON
GAP         = TO_HEAD_N + TO_HEAD_P
BAR         = 260
BAR_END     = HALF_LICON + rule("m1_enclose_mcon_one")

VIA         = rule("via_size")
VIA_LONG    = VIA // 2 + rule("m1_enclose_via_one")           # metal past a via's centre, long sides
VIA_SHORT   = VIA // 2 + rule("m1_enclose_via")
WIRE        = 2 * VIA_SHORT                                   # met2 risers and met1 tracks
M1_SPACE    = rule("m1_space")
TRACK_PITCH = WIRE + M1_SPACE

MAX_WIDTH   = 40000
RAILS       = ("VDD", "VSS")
RAIL_NET    = {"n": "VSS", "p": "VDD"}


# ---------------------------------- plans -----------------------------------

@dataclass
class Half:
    """One polarity of a gate: input net by column and net by strip
    position, the strips contiguous and every column between them gated."""
    gates: dict
    strips: dict
    width: int

    @property
    def span(self):
        return min(self.strips), max(self.strips)


@dataclass
class GatePlan:
    gate: plan.Gate
    size: int                                  # positions, slots included
    halves: dict                               # "n", "p" -> Half
    routed: set = field(default_factory=set)   # strip nets that rise to the channel
    vias: list = field(default_factory=list)   # (net, columns, site) of each input bar

    def riser(self, position):
        nets = {half.strips.get(position) for half in self.halves.values()} & self.routed
        return nets.pop() if nets else None


def columns(middle, count, left, right):
    gates = {j: left for j in range(middle - count, middle)}
    gates.update({j: right for j in range(middle, middle + count)})
    return gates


def inverter(gate, n, p):
    (a,), out = gate.inputs, gate.output
    halves = {}
    for polarity, (count, width) in (("n", n), ("p", p)):
        strips = {s: (out, RAIL_NET[polarity])[s % 2] for s in range(count + 1)}
        halves[polarity] = Half({j: a for j in range(count)}, strips, width)
    return halves, max(n[0], p[0]) + 1


def two_input(gate, n, p):
    """The series row holds the output-side device's fingers left of a shared
    inner strip and the rail-side device's to its right; the parallel row
    takes the same gate order on alternate rail and output strips. A slot at
    each end is left for the input vias."""
    a, b = gate.inputs
    out, inner = gate.output, f"{gate.name}_X"
    # the NAND's A and the NOR's B sit on the output
    if gate.kind == "nand2":
        series, parallel, left, right = "n", "p", a, b
    else:
        series, parallel, left, right = "p", "n", b, a
    sizes = {"n": n, "p": p}
    middle = max(n[0], p[0]) + 1

    count, width = sizes[series]
    strips = {middle + k: inner if k % 2 == 0 else (out if k < 0 else RAIL_NET[series])
              for k in range(-count, count + 1)}
    halves = {series: Half(columns(middle, count, left, right), strips, width)}
    count, width = sizes[parallel]
    strips = {middle + k: RAIL_NET[parallel] if k % 2 == 0 else out for k in range(-count, count + 1)}
    halves[parallel] = Half(columns(middle, count, left, right), strips, width)
    return halves, 2 * middle + 1


def clocked(gate, n, p):
    """EN's n fingers on the output side, then A's on VSS; to their right
    A's p fingers on VDD, then ENB's on the output side. A's bar crosses a
    column of its own between the two, which widens to a slot when either
    row ends on an inner strip."""
    a, en, enb = gate.inputs
    out = gate.output
    (count_n, width_n), (count_p, width_p) = n, p
    middle_n = 1 + count_n
    strips = {middle_n + k: f"{gate.name}_XN" if k % 2 == 0 else (out if k < 0 else "VSS")
              for k in range(-count_n, count_n + 1)}
    halves = {"n": Half(columns(middle_n, count_n, en, a), strips, width_n)}

    between = 2 if count_n % 2 == 0 or count_p % 2 == 0 else 1
    middle_p = middle_n + count_n + between + count_p
    strips = {middle_p + k: f"{gate.name}_XP" if k % 2 == 0 else ("VDD" if k < 0 else out)
              for k in range(-count_p, count_p + 1)}
    halves["p"] = Half(columns(middle_p, count_p, a, enb), strips, width_p)
    return halves, middle_p + count_p + 2


KINDS = {"inv": inverter, "nand2": two_input, "nor2": two_input, "clocked_inv": clocked}


def gate_plan(gate):
    if gate.kind not in KINDS:
        raise ValueError(f"gate {gate.name}: no layout for kind {gate.kind!r}")
    halves, size = KINDS[gate.kind](gate, gate.fingers("n"), gate.fingers("p"))
    found = GatePlan(gate, size, halves)

    # an inner net on a single strip needs no wire
    counts = {}
    for half in halves.values():
        for net in half.strips.values():
            counts[net] = counts.get(net, 0) + 1
    inner = f"{gate.name}_"
    found.routed = {net for net, count in counts.items()
                    if net not in RAILS and not (net.startswith(inner) and count == 1)}

    for position in range(size):
        nets = {half.strips.get(position) for half in halves.values()} & found.routed
        if len(nets) > 1:
            raise ValueError(f"gate {gate.name}: strips {sorted(nets)} share position {position}")
    for j in set(halves["n"].gates) & set(halves["p"].gates):
        if halves["n"].gates[j] != halves["p"].gates[j]:
            raise ValueError(f"gate {gate.name}: column {j} joins {halves['n'].gates[j]} and {halves['p'].gates[j]}")
    place_vias(found)
    return found


# ------------------------------- input vias ---------------------------------

def pads(gate_plan):
    found = {}
    for half in gate_plan.halves.values():
        found.update(half.gates)
    return found


def bar_groups(gate_plan):
    """Runs of columns of one input with no other input's pad between them."""
    found = []
    for j, net in sorted(pads(gate_plan).items()):
        if found and found[-1][0] == net:
            found[-1][1].append(j)
        else:
            found.append((net, [j]))
    return found


def bar_extent(columns_, site=None):
    xs = [(2 * j + 1) * SITE for j in columns_]
    low, high = min(xs) - BAR_END, max(xs) + BAR_END
    if site is not None:
        low, high = min(low, site * SITE - VIA_LONG), max(high, site * SITE + VIA_LONG)
    return low, high


def apart(one, other, space=M1_SPACE):
    return one[1] + space <= other[0] or other[1] + space <= one[0]


def place_vias(gate_plan):
    """A via for each bar, on a site with no met2 within a site of it, and
    on a strip only where no other input's pad stands beside it."""
    taken = {2 * s for s in range(gate_plan.size) if gate_plan.riser(s)}
    owner = pads(gate_plan)
    groups = bar_groups(gate_plan)
    bars = {i: bar_extent(cols) for i, (_, cols) in enumerate(groups)}
    for i, (net, cols) in enumerate(groups):
        centre = cols[0] + cols[-1] + 1
        sites = range(max(0, 2 * cols[0] - 2), min(2 * gate_plan.size - 2, 2 * cols[-1] + 4) + 1)
        for site in sorted(sites, key=lambda h: (abs(h - centre), h)):
            if any(abs(site - other) <= 1 for other in taken):
                continue
            if site % 2 == 0 and any(owner.get(j, net) != net for j in (site // 2 - 1, site // 2)):
                continue
            extent = bar_extent(cols, site)
            if all(apart(extent, bars[k]) for k in bars if k != i):
                break
        else:
            raise ValueError(f"gate {gate_plan.gate.name}: no site for the via of input {net}")
        taken.add(site)
        bars[i] = extent
        gate_plan.vias.append((net, cols, site))


# ---------------------------------- rows ------------------------------------

@dataclass(frozen=True)
class Section:
    """Heights of a row, from its VSS rail's centre."""
    height: int
    n_top: int
    head: int
    p_bottom: int


def section(plans):
    widest = {polarity: max(p.halves[polarity].width for p in plans) for polarity in ("n", "p")}
    n_top = FLOOR + widest["n"]
    p_bottom = n_top + GAP
    needed = p_bottom + widest["p"] + FLOOR
    height = max(bitcell.plan(params.Bitcell()).height, needed)
    height += (-height) % 10
    return Section(height, n_top, n_top + TO_HEAD_N, p_bottom)


@dataclass(frozen=True)
class Pin:
    net: str
    site: int          # from position 0 of the cell
    row: int           # 0 rises into the channel from below, 1 comes down into it


class Flipped:
    """A canvas seen upside down about y = top / 2, for the upper row."""

    def __init__(self, canvas, top):
        self.canvas, self.top = canvas, top

    def box(self, layer, x1, y1, x2, y2):
        return self.canvas.box(layer, x1, self.top - y2, x2, self.top - y1)

    def square(self, layer, x, y, size):
        return self.canvas.square(layer, x, self.top - y, size)


def row_pins(placed, row):
    found = []
    for start, gate_plan in placed:
        for s in range(gate_plan.size):
            net = gate_plan.riser(s)
            if net:
                found.append(Pin(net, 2 * (start + s), row))
        for net, _, site in gate_plan.vias:
            found.append(Pin(net, 2 * start + site, row))
    return found


def draw_row(canvas, cell, placed, sec, left, right):
    """Rails, taps, wells and gates of one row in its own frame: VSS rail on
    y = 0, VDD rail on sec.height, risers up to the VDD rail's centre.
    Returns the y of each riser's lowest via, by site."""
    height = sec.height
    x_left, x_right = left * PITCH - EDGE, right * PITCH + EDGE

    # rails on their taps
    for net, kind, y in (("VSS", "ptap", 0), ("VDD", "ntap", height)):
        tap = (left * PITCH - STRIP_END, y - column.TAP // 2, right * PITCH + STRIP_END, y + column.TAP // 2)
        canvas.box("tap", *tap)
        canvas.box("li1", *tap)
        grow = rule("implant_enclose_diff")
        canvas.box("psdm" if kind == "ptap" else "nsdm", tap[0] - grow, tap[1] - grow, tap[2] + grow, tap[3] + grow)
        count = (tap[2] - tap[0] - 2 * rule("tap_enclose_licon_one") - LICON) // column.TAP_PITCH + 1
        first = (tap[0] + tap[2]) // 2 - (count - 1) * column.TAP_PITCH // 2
        for k in range(count):
            canvas.square("licon1", first + k * column.TAP_PITCH, y, LICON)
            canvas.square("mcon", first + k * column.TAP_PITCH, y, LICON)
        canvas.box("met1", x_left, y - RAIL // 2, x_right, y + RAIL // 2)

    # one implant, lvtn and nwell band along each row of diffusion
    plans = [p for _, p in placed]
    widest_n = max(p.halves["n"].width for p in plans)
    widest_p = max(p.halves["p"].width for p in plans)
    grow = rule("implant_enclose_diff")
    inner_left, inner_right = left * PITCH - STRIP_END - grow, right * PITCH + STRIP_END + grow
    canvas.box("nsdm", inner_left, sec.n_top - widest_n - grow, inner_right, sec.n_top + grow)
    canvas.box("psdm", inner_left, sec.p_bottom - grow, inner_right, sec.p_bottom + widest_p + grow)
    if tech.device(cell.p_device).lvt:
        grow = rule("lvtn_enclose_gate")
        canvas.box("lvtn", inner_left, sec.p_bottom - grow, inner_right, sec.p_bottom + widest_p + grow)
    canvas.box("nwell", x_left, sec.p_bottom - rule("nwell_enclose_pdiff"),
               x_right, height + column.TAP // 2 + rule("nwell_enclose_ntap"))

    lengths = {"n": params.to_nm(cell.n_l, "n_l"), "p": params.to_nm(cell.p_l, "p_l")}
    devices = {"n": cell.n_device, "p": cell.p_device}
    pins = {}
    heads = []
    for start, gate_plan in placed:
        x0 = start * PITCH
        rows = {}
        for polarity, half in gate_plan.halves.items():
            first, last = half.span
            if polarity == "n":
                y = sec.n_top - half.width // 2
            else:
                y = sec.p_bottom + half.width // 2
            rows[polarity] = mos.draw_row(
                canvas, devices[polarity], half.width, lengths[polarity],
                [half.gates[j] for j in range(first, last)], [half.strips[s] for s in range(first, last + 1)],
                y, heads={"top": set(), "bottom": set()}, x_center=x0 + (first + last) * SITE, pitch=PITCH)

        # gates run on into the head row
        for j, net in sorted(pads(gate_plan).items()):
            x = x0 + (2 * j + 1) * SITE
            shared = [polarity for polarity, half in gate_plan.halves.items() if j in half.gates]
            if "n" in shared:
                canvas.box("poly", x - lengths["n"] // 2, sec.n_top, x + lengths["n"] // 2, sec.head)
            if "p" in shared:
                canvas.box("poly", x - lengths["p"] // 2, sec.head, x + lengths["p"] // 2, sec.p_bottom)
            length = lengths["p"] if "p" in shared else lengths["n"]
            mos.draw_head(canvas, x, sec.head, length, 1, metal=False)
            canvas.square("mcon", x, sec.head, LICON)
            heads.append(x)

        # input bars and their vias
        for net, cols, site in gate_plan.vias:
            low, high = bar_extent(cols, site)
            canvas.box("met1", x0 + low, sec.head - BAR // 2, x0 + high, sec.head + BAR // 2)
            x = x0 + site * SITE
            canvas.square("via", x, sec.head, VIA)
            canvas.box("met2", x - WIRE // 2, sec.head - VIA_LONG, x + WIRE // 2, height)
            pins[2 * start + site] = sec.head

        # rail strips down or up to their rails, routed strips up to the channel
        far = {}
        for polarity, row in rows.items():
            for x, net in zip(row.strip_x, row.strip_nets):
                half = mos.STRIP_M1 // 2
                if net == "VSS":
                    canvas.box("met1", x - half, 0, x + half, row.m1_bottom + 10)
                elif net == "VDD":
                    canvas.box("met1", x - half, row.m1_top - 10, x + half, height)
                elif net in gate_plan.routed:
                    canvas.square("via", x, row.y_center, VIA)
                    far[x] = min(far.get(x, height), row.y_center)
        for x, y in far.items():
            canvas.box("met2", x - WIRE // 2, y - VIA_LONG, x + WIRE // 2, height)
            pins[x // SITE] = y

    grow = rule("npc_enclose_licon")
    canvas.box("npc", min(heads) - HALF_LICON - grow, sec.head - HALF_LICON - grow,
               max(heads) + HALF_LICON + grow, sec.head + HALF_LICON + grow)
    return pins


# --------------------------------- channel ----------------------------------

def assign_tracks(spans, below, gap=1):
    """Left-edge track assignment from the bottom of the channel. below maps
    a net to the nets whose tracks must lie at least gap tracks under its
    own, because their risers come up where its own comes down."""
    track, placed = 0, {}
    order = sorted(spans, key=lambda net: (spans[net][0], net))
    while len(placed) < len(spans):
        end = None
        for net in order:
            if net in placed:
                continue
            if any(placed.get(other, track) > track - gap for other in below.get(net, ())):
                continue
            if end is not None and spans[net][0] < end + M1_SPACE:
                continue
            placed[net] = track
            end = spans[net][1]
        # gap empty tracks in a row mean that the rest wait on each other
        if track - max(placed.values(), default=-1) >= gap:
            raise ValueError("the channel's risers cross: " + ", ".join(sorted(set(spans) - set(placed))))
        track += 1
    return placed


def channel_nets(pins):
    """Nets that need a track, with their sites and the order their risers
    impose on the tracks."""
    sites = {}
    for pin in pins:
        sites.setdefault(pin.net, set()).add(pin.site)
    nets = {net for net, found in sites.items() if len(found) > 1}
    spans = {net: (min(sites[net]) * SITE - VIA_LONG, max(sites[net]) * SITE + VIA_LONG) for net in nets}
    below = {}
    for up in pins:
        for down in pins:
            if (up.row, down.row) == (0, 1) and up.net != down.net and abs(up.site - down.site) <= 1:
                if up.net in nets and down.net in nets:
                    below.setdefault(down.net, set()).add(up.net)
    return spans, below


# ---------------------------------- cell ------------------------------------

def check_gates(cell, gates):
    names = [g.name for g in gates]
    if not gates:
        raise ValueError("a logic cell needs at least one gate")
    if len(set(names)) != len(names):
        raise ValueError(f"gate names repeat: {', '.join(sorted({n for n in names if names.count(n) > 1}))}")
    ports = set(cell.ports) - set(RAILS)
    driven, read = {}, set()
    for g in gates:
        for net in g.inputs + (g.output,):
            if net in RAILS:
                raise ValueError(f"gate {g.name}: {net} is a rail, not a signal")
        driven.setdefault(g.output, []).append(g)
        read.update(g.inputs)
    for net, drivers in driven.items():
        if len(drivers) > 1 and any(d.kind != "clocked_inv" for d in drivers):
            raise ValueError(f"net {net} has {len(drivers)} drivers, not all of them clocked")
    for net in sorted(read - set(driven) - ports):
        raise ValueError(f"net {net} is read but nothing drives it")
    for net in sorted(set(driven) - read - ports):
        raise ValueError(f"net {net} is driven but nothing reads it")
    for net in sorted(ports - set(driven) - read):
        raise ValueError(f"port {net} is on no gate")


def fold(plans):
    """One row, or two when one is wider than MAX_WIDTH, split where the
    wider of the two is narrowest."""
    total = sum(p.size for p in plans)
    if (total - 1) * PITCH + 2 * EDGE <= MAX_WIDTH or len(plans) == 1:
        return [plans]
    best = min(range(1, len(plans)), key=lambda k: max(sum(p.size for p in plans[:k]),
                                                       sum(p.size for p in plans[k:])))
    return [plans[:best], plans[best:]]


def place(plans, start):
    placed = []
    for gate_plan in plans:
        placed.append((start, gate_plan))
        start += gate_plan.size
    return placed, start


def free_sites(pins, lowest, highest):
    taken = {pin.site for pin in pins}
    return [2 * s for s in range(lowest, highest)
            if not any(abs(2 * s - site) <= 1 for site in taken)]


@dataclass
class Floor:
    rows: list                  # [(placed, pins)], the lower row first
    positions: int
    ports: dict                 # port -> Pin it leaves the cell from
    feeds: dict                 # port -> site of its feedthrough in the upper row
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)

    @property
    def pins(self):
        return [pin for _, row in self.rows for pin in row] + [Pin(n, s, 1) for n, s in self.feeds.items()]


def floorplan(cell, plans, shift=0):
    rows = fold(plans)
    signals = [p for p in cell.ports if p not in RAILS]
    if len(rows) == 1:
        placed, end = place(rows[0], 0)
        pins = row_pins(placed, 0)
        ports = {net: next(pin for pin in pins if pin.net == net) for net in signals}
        return Floor([(placed, pins)], end, ports, {})

    # two rows face one channel; positions 0 and 1 carry the VSS and VDD straps
    lower, end_lower = place(rows[0], 2)
    upper, end_upper = place(rows[1], 2 + shift)
    lower_pins, upper_pins = row_pins(lower, 0), row_pins(upper, 1)
    end = max(end_lower, end_upper)
    ports, feeds = {}, {}
    for net in signals:
        mine = [pin for pin in upper_pins if pin.net == net]
        if mine:
            ports[net] = mine[0]
            continue

        # a port of the lower row crosses the upper one where it holds no met2
        used = upper_pins + [Pin("", site, 1) for site in [2] + list(feeds.values())]
        sites = free_sites(used, 2, end)
        if not sites:
            sites, end = [2 * end], end + 1
        below = [pin.site for pin in lower_pins if pin.net == net]
        centre = sum(below) / len(below)
        feeds[net] = min(sites, key=lambda site: (abs(site - centre), site))
        ports[net] = Pin(net, feeds[net], 1)
    return Floor([(lower, lower_pins), (upper, upper_pins)], end, ports, feeds)


def build(name, cell, gates, kit="sky130A"):
    """Draws gates left to right in one row, or in two facing a channel.
    cell gives the ports, n_device, n_l, p_device and p_l."""
    check_gates(cell, gates)
    plans = [gate_plan(g) for g in gates]
    sec = section(plans)

    # a crossing in the channel may clear once the upper row moves along
    for shift in range(4):
        floor = floorplan(cell, plans, shift)
        floor.spans, below = channel_nets(floor.pins)
        try:
            floor.tracks = assign_tracks(floor.spans, below)
            break
        except ValueError:
            if len(floor.rows) == 1 or shift == 3:
                raise
    return draw(name, cell, floor, sec, kit)


def draw(name, cell, floor, sec, kit):
    canvas = Canvas(name, kit)
    height = sec.height
    last = floor.positions - 1
    tracks = max(floor.tracks.values(), default=-1) + 1
    channel = (height + RAIL // 2, height + RAIL // 2 + tracks * TRACK_PITCH + M1_SPACE)
    track_y = {net: channel[0] + M1_SPACE + WIRE // 2 + t * TRACK_PITCH for net, t in floor.tracks.items()}

    # rows, the upper one upside down over the channel
    frames = [canvas]
    if len(floor.rows) == 2:
        frames.append(Flipped(canvas, channel[1] + RAIL // 2 + height))
    outer = {}
    for index, ((placed, _), frame) in enumerate(zip(floor.rows, frames)):
        for site, y in draw_row(frame, cell, placed, sec, 0, last).items():
            outer[(index, site)] = y - VIA_LONG if index == 0 else frame.top - y + VIA_LONG
    ends = (height, channel[1] + RAIL // 2)

    # tracks, with each riser's last stretch to its own
    for net, y in track_y.items():
        low, high = floor.spans[net]
        canvas.box("met1", low, y - WIRE // 2, high, y + WIRE // 2)
    for pin in floor.pins:
        if pin.net not in track_y:
            continue
        x, y = pin.site * SITE, track_y[pin.net]
        canvas.square("via", x, y, VIA)
        canvas.box("met2", x - VIA_LONG, y - WIRE // 2, x + VIA_LONG, y + WIRE // 2)
        if pin.row == 0:
            canvas.box("met2", x - WIRE // 2, ends[0], x + WIRE // 2, y + WIRE // 2)
        elif floor.feeds.get(pin.net) == pin.site:
            outer[(1, pin.site)] = y - WIRE // 2
        else:
            canvas.box("met2", x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, ends[1])

    # a feed right over its lower pin has no track and rises from that pin
    for net, site in floor.feeds.items():
        if (1, site) not in outer:
            outer[(1, site)] = outer[(0, site)]

    # straps join the two rows' rails, and one nwell spans the channel
    if len(floor.rows) == 2:
        for position, low, high in ((0, 0, frames[1].top), (1, height, ends[1])):
            x = position * PITCH
            canvas.box("met2", x - WIRE // 2, low - VIA_LONG, x + WIRE // 2, high + VIA_LONG)
            canvas.square("via", x, low, VIA)
            canvas.square("via", x, high, VIA)
        canvas.box("nwell", -EDGE, height, last * PITCH + EDGE, ends[1])

    # every signal port on met2 up to the top edge, the rails on met1
    edge = max(canvas.cell.bbox().top, channel[1])
    canvas.ports = {}
    for net, pin in floor.ports.items():
        x = pin.site * SITE
        canvas.box("met2", x - WIRE // 2, outer[(len(floor.rows) - 1, pin.site)], x + WIRE // 2, edge)
        canvas.ports[net] = ("met2", x, edge - VIA_LONG)
    middle = last * SITE
    canvas.ports.update(VSS=("met1", middle, 0), VDD=("met1", middle, height))
    for net, (layer, x, y) in canvas.ports.items():
        canvas.label(layer, net, x, y)

    # rail centres by net, and the x extent that every rail shares
    canvas.rails = {"VSS": [0], "VDD": [height]}
    if len(frames) == 2:
        canvas.rails["VSS"].append(frames[1].top)
        canvas.rails["VDD"].append(frames[1].top - height)
    canvas.rail_span = (-EDGE, last * PITCH + EDGE)
    canvas.floor, canvas.section = floor, sec
    return canvas

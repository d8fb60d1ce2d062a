# ----------------------------------------------------------------------------
# params.py    Device sizes of every signed-off cell
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from severn import tech


def to_nm(value_um, what):
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6:
        raise ValueError(f"{what} = {value_um} um is finer than 1 nm")
    return nm


def check_device(device, w, l):
    dev = tech.device(device)
    if w <= 0:
        raise ValueError(f"w = {w} um: a finger width must be positive")
    for name, value in (("w", w), ("l", l)):
        nm = to_nm(value, name)
        if nm % (2 * tech.GRID):
            raise ValueError(f"{name} = {value} um must be a multiple of 10 nm to centre on the grid")
    if to_nm(w, "w") < dev.w_min:
        raise ValueError(f"w = {w} um is below the {dev.name} minimum of {dev.w_min / 1000} um")
    if to_nm(l, "l") < dev.l_min:
        raise ValueError(f"l = {l} um is below the {dev.name} minimum of {dev.l_min / 1000} um")
    return dev


def check_dummies(dummies):
    if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
        raise ValueError(f"dummies = {dummies!r}: a matched row needs a dummy at each end")


class Sized:
    """Finger size in nm, polarity and rail of a cell with device, w and l."""

    @property
    def w_nm(self):
        return to_nm(self.w, "w")

    @property
    def l_nm(self):
        return to_nm(self.l, "l")

    @property
    def polarity(self):
        return tech.device(self.device).polarity

    @property
    def rail(self):
        return "VSS" if self.polarity == "n" else "VDD"


# ------------------------------- matched pair -------------------------------

STYLES = ("interdigitated", "common_centroid")


@dataclass(frozen=True)
class MatchedPair(Sized):
    device: str
    w: float                 # um, one finger
    l: float                 # um
    fingers: int = 2         # per device
    style: str = "common_centroid"
    order: str = ""          # gate order of one interdigitated row, such as ABBA
    dummies: int = 1         # dummy gates at each end of a row

    def __post_init__(self):
        check_device(self.device, self.w, self.l)
        if self.style not in STYLES:
            raise ValueError(f"style {self.style!r} is not one of {', '.join(STYLES)}")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"fingers = {self.fingers!r}: a device needs at least one finger")
        check_dummies(self.dummies)

        if self.style == "common_centroid":
            if self.order:
                raise ValueError("a common-centroid pair takes no order; its rows are AB over BA")
            if self.fingers != 2:
                raise ValueError(f"fingers = {self.fingers}: the common-centroid pair draws one finger a row, two a device")
        else:
            check_order(self.order or default_order(self.fingers), self.fingers)

    @property
    def gate_order(self):
        return self.order or default_order(self.fingers)


def default_order(fingers):
    if fingers % 2 == 0:
        return "ABBA" * (fingers // 2)
    return "AB" + "BAAB" * ((fingers - 1) // 2)


def check_order(order, fingers):
    """A row with a shared source alternates drain and source strips, so the
    two gates on each side of a drain strip belong to one device."""
    if set(order) - set("AB"):
        raise ValueError(f"order {order!r} may hold only A and B")
    if order.count("A") != fingers or order.count("B") != fingers:
        raise ValueError(f"order {order!r} must hold {fingers} A and {fingers} B gates")
    for i in range(1, len(order) - 1, 2):
        if order[i] != order[i + 1]:
            raise ValueError(f"order {order!r}: gates {i} and {i + 1} share a drain strip but are different devices")


# -------------------------------- guard ring --------------------------------

RING_KINDS = ("ptap", "ntap")


@dataclass(frozen=True)
class GuardRing:
    kind: str
    inner_w: float           # um, clear opening
    inner_h: float

    def __post_init__(self):
        if self.kind not in RING_KINDS:
            raise ValueError(f"ring kind {self.kind!r} is not one of {', '.join(RING_KINDS)}")
        for name, value in (("inner_w", self.inner_w), ("inner_h", self.inner_h)):
            if value <= 0:
                raise ValueError(f"{name} = {value} um: a ring opening must be positive")
            if to_nm(value, name) % (2 * tech.GRID):
                raise ValueError(f"{name} = {value} um must be a multiple of 10 nm")

    @property
    def rail(self):
        return "VSS" if self.kind == "ptap" else "VDD"


# --------------------------- cross-coupled pair -----------------------------

CROSS_STYLES = ("common_centroid", "interdigitated", "stacked")


@dataclass(frozen=True)
class CrossCoupledPair(Sized):
    """Device A has its drain on X and its gate on Y, device B the reverse.
    The stacked style has separate sources SA and SB, one device a row."""
    device: str
    w: float                 # um, one finger
    l: float                 # um
    fingers: int = 2         # per device
    style: str = "common_centroid"
    dummies: int = 1

    def __post_init__(self):
        check_device(self.device, self.w, self.l)
        if self.style not in CROSS_STYLES:
            raise ValueError(f"style {self.style!r} is not one of {', '.join(CROSS_STYLES)}")
        check_dummies(self.dummies)
        allowed = {"common_centroid": (2,), "interdigitated": (1, 2), "stacked": (1,)}[self.style]
        if self.fingers not in allowed:
            raise ValueError(f"fingers = {self.fingers!r}: the {self.style} cross-coupled pair draws "
                             f"{' or '.join(str(n) for n in allowed)} a device")

    @property
    def separate_sources(self):
        return self.style == "stacked"

    @property
    def ports(self):
        sources = ("SA", "SB") if self.separate_sources else ("S",)
        return ("X", "Y") + sources + (self.rail,)


# ------------------------------ current mirror ------------------------------

@dataclass(frozen=True)
class CurrentMirror(Sized):
    """Reference R with gate and drain on REF, output O on OUT, both on S.
    A unit is two fingers that share a drain strip, so R has two fingers
    and O has 2 N."""
    device: str
    w: float                 # um, one finger
    l: float                 # um
    ratio: int = 1           # N of 1:N
    dummies: int = 1

    def __post_init__(self):
        check_device(self.device, self.w, self.l)
        if not isinstance(self.ratio, int) or isinstance(self.ratio, bool) or self.ratio < 1:
            raise ValueError(f"ratio = {self.ratio!r}: a 1:N mirror needs a whole N of at least 1")
        check_dummies(self.dummies)

    @property
    def ports(self):
        return ("REF", "OUT", "S", self.rail)


# -------------------------------- dummy rows --------------------------------

@dataclass(frozen=True)
class WithDummyRows:
    """A device group with full rows of dummy gates above and below it, on
    the group's pitch and finger width, inside one guard ring."""
    group: object
    above: int = 1
    below: int = 1

    def __post_init__(self):
        if self.group is None:
            raise ValueError("a dummy row needs a device group to stand beside")
        if not isinstance(self.group, MatchedPair):
            raise ValueError(f"dummy rows are drawn beside a matched pair, not a {type(self.group).__name__}")
        for name, count in (("above", self.above), ("below", self.below)):
            if count not in (0, 1) or isinstance(count, bool):
                raise ValueError(f"{name} = {count!r}: a side holds 0 or 1 dummy row, "
                                 "because the row's plate runs out to the ring")
        if self.above + self.below == 0:
            raise ValueError("a group with dummy rows needs at least one of them")

    @property
    def rail(self):
        return self.group.rail

    @property
    def polarity(self):
        return self.group.polarity


# ------------------------------- column tracks ------------------------------

@dataclass(frozen=True)
class ColumnTracks:
    """Tracks that every column cell shares. x is taken from the column's
    centre line, where the sense amplifier's INP and INN meet BL and BLB."""
    pitch: float = 5.0            # um
    bitline_x: float = 1.10       # BL at -x, BLB at +x, on met2
    bitline_width: float = 0.20
    rail_width: float = 0.60      # met1, half in each of two mirrored rows
    wordline_layer: str = "met1"
    wordline_width: float = 0.23

    def nm(self, name):
        return to_nm(getattr(self, name), name)


COLUMN = ColumnTracks()


# ---------------------------------- bitcell ---------------------------------

@dataclass(frozen=True)
class Bitcell:
    """Own 6T cell. The pull-down and pull-up of each inverter share one
    poly line, so they share a length."""
    pull_down_w: float = 1.26     # um
    access_w: float = 0.55
    pull_up_w: float = 0.42
    l: float = 0.18               # pull-down and pull-up
    access_l: float = 0.15
    n_device: str = "nfet_01v8"
    p_device: str = "pfet_01v8"

    def __post_init__(self):
        for device, w, l in ((self.n_device, self.pull_down_w, self.l),
                             (self.n_device, self.access_w, self.access_l),
                             (self.p_device, self.pull_up_w, self.l)):
            check_device(device, w, l)
        if tech.device(self.n_device).polarity != "n" or tech.device(self.p_device).polarity != "p":
            raise ValueError(f"{self.n_device} and {self.p_device} must be an n and a p device")
        if self.access_w > self.pull_down_w:
            raise ValueError(f"access_w = {self.access_w} um: the access device is drawn on the "
                             "narrow end of the pull-down's diffusion")
        if self.cell_ratio < 1.5:
            raise ValueError(f"cell ratio {self.cell_ratio:.2f} is under 1.5, so a read can flip the cell")
        if self.pull_up_ratio > 1.0:
            raise ValueError(f"pull-up ratio {self.pull_up_ratio:.2f} is over 1.0, so a write may not flip the cell")

    @property
    def cell_ratio(self):
        return (self.pull_down_w / self.l) / (self.access_w / self.access_l)

    @property
    def pull_up_ratio(self):
        return (self.pull_up_w / self.l) / (self.access_w / self.access_l)

    @property
    def ports(self):
        return ("BL", "BLB", "WL", "VDD", "VSS")


@dataclass(frozen=True)
class BitcellArray:
    """Rows mirrored about their shared rails, columns side by side."""
    cell: Bitcell
    rows: int = 2
    columns: int = 2

    def __post_init__(self):
        for name, count in (("rows", self.rows), ("columns", self.columns)):
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise ValueError(f"{name} = {count!r}: an array needs a whole number of at least 1")

    @property
    def ports(self):
        bitlines = [f"{net}{c}" for c in range(self.columns) for net in ("BL", "BLB")]
        return tuple(bitlines + [f"WL{r}" for r in range(self.rows)] + ["VDD", "VSS"])


# ------------------------------ column periphery -----------------------------

def check_polarity(device, polarity, what):
    if tech.device(device).polarity != polarity:
        article = "an" if polarity == "n" else "a"
        raise ValueError(f"{what} {device} must be {article} {polarity} device")


@dataclass(frozen=True)
class Precharge:
    """Pull-ups from BL and BLB to VDD and an equaliser from BL to BLB, all
    gated by PCHB, in one row of equal fingers."""
    w: float = 1.0                # um, one finger
    l: float = 0.15
    fingers: int = 3              # per pull-up; the equaliser has one
    device: str = "pfet_01v8"

    def __post_init__(self):
        check_device(self.device, self.w, self.l)
        check_polarity(self.device, "p", "precharge device")
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers not in (1, 2, 3):
            raise ValueError(f"fingers = {self.fingers!r}: a pull-up has 1 to 3 fingers, because a fourth "
                             "takes the row past the column pitch")

    @property
    def pull_up_w(self):
        return self.w * self.fingers

    @property
    def ports(self):
        return ("BL", "BLB", "PCHB", "VDD")


@dataclass(frozen=True)
class WriteDriver:
    """Two series n devices from each bitline to VSS, the one on the bitline
    gated by WE and the one on VSS by DB (for BL) or D (for BLB). A local
    inverter makes DB from D."""
    series_w: float = 2.0         # um
    inverter_pull_down_w: float = 0.42
    inverter_pull_up_w: float = 0.84
    l: float = 0.15
    n_device: str = "nfet_01v8"
    p_device: str = "pfet_01v8"

    def __post_init__(self):
        for device, w in ((self.n_device, self.series_w), (self.n_device, self.inverter_pull_down_w),
                          (self.p_device, self.inverter_pull_up_w)):
            check_device(device, w, self.l)
        check_polarity(self.n_device, "n", "series and pull-down device")
        check_polarity(self.p_device, "p", "pull-up device")

    @property
    def ports(self):
        return ("BL", "BLB", "WE", "D", "VDD", "VSS")


# -------------------------------- generators --------------------------------

# module of severn.layout and severn.schematic that draws each kind of cell
MODULES = {
    MatchedPair:      "matched_pair",
    CrossCoupledPair: "cross_coupled",
    CurrentMirror:    "current_mirror",
    WithDummyRows:    "dummy_rows",
    GuardRing:        "guard_ring",
    Bitcell:          "bitcell",
    BitcellArray:     "bitcell_array",
    Precharge:        "precharge",
    WriteDriver:      "write_driver",
}


# primitives, each drawn inside its own guard ring
RINGED = (MatchedPair, CrossCoupledPair, CurrentMirror, WithDummyRows, GuardRing)


# --------------------------------- instances --------------------------------

CELLS = {
    "matched_pair_cc_n": MatchedPair("nfet_01v8_lvt", w=1.25, l=0.35, fingers=2, style="common_centroid"),
    "matched_pair_cc_p": MatchedPair("pfet_01v8_lvt", w=1.25, l=0.35, fingers=2, style="common_centroid"),
    "matched_pair_id_n": MatchedPair("nfet_01v8_lvt", w=1.0, l=0.35, fingers=2, style="interdigitated", order="ABBA"),
    "matched_pair_cc_n_std": MatchedPair("nfet_01v8", w=0.84, l=0.15, fingers=2, style="common_centroid"),
    "matched_pair_id_p_std": MatchedPair("pfet_01v8", w=1.0, l=0.15, fingers=2, style="interdigitated", order="ABBA"),
    "cross_coupled_cc_n": CrossCoupledPair("nfet_01v8_lvt", w=0.5, l=0.35, fingers=2, style="common_centroid"),
    "cross_coupled_cc_p": CrossCoupledPair("pfet_01v8_lvt", w=0.5, l=0.35, fingers=2, style="common_centroid"),
    "cross_coupled_id_n": CrossCoupledPair("nfet_01v8_lvt", w=0.5, l=0.35, fingers=2, style="interdigitated"),
    "cross_coupled_ab_n": CrossCoupledPair("nfet_01v8_lvt", w=1.0, l=0.35, fingers=1, style="interdigitated"),
    "cross_coupled_split_n": CrossCoupledPair("nfet_01v8_lvt", w=1.0, l=0.35, fingers=1, style="stacked"),
    "current_mirror_n_1to2": CurrentMirror("nfet_01v8_lvt", w=1.0, l=0.5, ratio=2),
    "current_mirror_p_1to4": CurrentMirror("pfet_01v8_lvt", w=1.0, l=0.5, ratio=4),
    "input_pair_rows":   WithDummyRows(MatchedPair("nfet_01v8_lvt", w=1.25, l=0.35, fingers=2, style="common_centroid")),
    "guard_ring_ptap":   GuardRing("ptap", inner_w=3.0, inner_h=2.0),
    "guard_ring_ntap":   GuardRing("ntap", inner_w=3.0, inner_h=2.0),
    "bitcell":           Bitcell(),
    "bitcell_array_2x2": BitcellArray(Bitcell(), rows=2, columns=2),
    "bitcell_array_4x2": BitcellArray(Bitcell(), rows=4, columns=2),
    "precharge":         Precharge(),
    "write_driver":      WriteDriver(),
}

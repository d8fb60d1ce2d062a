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


# ---------------------------------- decoder ---------------------------------

ROW_BITS = 4                      # A[3:0] picks one of 16 rows
SIDE_BIT = 4                      # A[4] picks the side: 0 left, 1 right
ROWS = 2 ** ROW_BITS


def check_sizes(cell, names, device, l):
    for name in names:
        check_device(device, getattr(cell, name), l)


def literal(row, bit):
    """The address line that pulls row's NOR node down for bit: A when the
    row's bit is 0, its complement AB when it is 1, so that the row's NOR
    node stays high only for its own address."""
    return f"AB{bit}" if (row >> bit) & 1 else f"A{bit}"


class Logic:
    """n devices at n_l and p devices at p_l. At 1.2 V a pfet_01v8 gives
    18 uA/um at ss and -40 C against 37 uA/um for a pfet_01v8_lvt at its
    0.35 um minimum length, so the decoder's pull-ups are lvt."""

    def check(self, n_names, p_names):
        check_sizes(self, n_names, self.n_device, self.n_l)
        check_sizes(self, p_names, self.p_device, self.p_l)
        check_polarity(self.n_device, "n", "pull-down device")
        check_polarity(self.p_device, "p", "pull-up device")


@dataclass(frozen=True)
class RowDecoder(Logic):
    """One row of the clocked NOR local row decoder, at the bitcell's row
    height. The NOR node is precharged by a pfet on PCH, pulled down by four
    address devices (gates X0 to X3) through a foot on CLKF, and held high by
    a weak keeper on its complement NORB. The node between the address
    devices and the foot is precharged too, so that an address device turned
    on late in the precharge shares no charge with the NOR node. Each local word line has a pfet
    from its side's enable WLEN_L or WLEN_R, gated by NORB, so the enable line
    drives the one selected word line; an nfet on NORB holds an unselected
    line low and an nfet on WLENB_L or WLENB_R pulls the selected line the
    last threshold down when its enable falls."""
    precharge_w: float = 2.52     # um
    keeper_w: float = 0.42        # a pfet_01v8, kept weak by its length
    keeper_l: float = 1.0
    address_w: float = 1.0
    foot_w: float = 2.0
    foot_precharge_w: float = 0.84 # FOOT to VDD on PCH
    inverter_n_w: float = 0.84    # NOR node to NORB
    inverter_p_w: float = 0.84
    driver_p_w: float = 3.0       # enable line to word line, gated by NORB
    driver_n_w: float = 1.0       # word line to VSS, gated by NORB
    release_n_w: float = 0.84     # word line to VSS, gated by WLENB
    n_l: float = 0.15
    p_l: float = 0.35
    n_device: str = "nfet_01v8"
    p_device: str = "pfet_01v8_lvt"
    keeper_device: str = "pfet_01v8"

    def __post_init__(self):
        self.check(("address_w", "foot_w", "inverter_n_w", "driver_n_w", "release_n_w"),
                   ("precharge_w", "foot_precharge_w", "inverter_p_w", "driver_p_w"))
        check_device(self.keeper_device, self.keeper_w, self.keeper_l)
        check_polarity(self.keeper_device, "p", "keeper")
        if self.keeper_w / self.keeper_l >= self.address_w / self.n_l / 4:
            raise ValueError(f"keeper {self.keeper_w}/{self.keeper_l} um is not weak against one "
                             f"{self.address_w}/{self.n_l} um address device")

    @property
    def ports(self):
        return tuple(f"X{bit}" for bit in range(ROW_BITS)) + (
            "CLKF", "PCH", "WLEN_L", "WLENB_L", "WLEN_R", "WLENB_R", "LWL_L", "LWL_R", "VDD", "VSS")


@dataclass(frozen=True)
class AddressLatch(Logic):
    """One address bit, transparent while EN is high and holding while it is
    low, with buffered true and complement outputs for 16 rows of NOR
    inputs. EN is the timing cell's LEN, low while CLK or CLKD is high; the
    input clocked inverter's nfet takes EN itself and its pfet a local
    inverter of EN, so the latch shuts one and two gates after LEN falls."""
    clock_n_w: float = 2.0        # the inverter of EN
    clock_p_w: float = 4.0
    input_n_w: float = 2.0        # input clocked inverter
    input_p_w: float = 6.0
    inverter_n_w: float = 1.26    # M to MB
    inverter_p_w: float = 3.78
    hold_n_w: float = 0.63        # feedback clocked inverter
    hold_p_w: float = 1.26
    output_n_w: float = 2.0       # output inverters Q and QB
    output_p_w: float = 5.0
    n_l: float = 0.15
    p_l: float = 0.35
    n_device: str = "nfet_01v8"
    p_device: str = "pfet_01v8_lvt"

    def __post_init__(self):
        self.check(("clock_n_w", "input_n_w", "inverter_n_w", "hold_n_w", "output_n_w"),
                   ("clock_p_w", "input_p_w", "inverter_p_w", "hold_p_w", "output_p_w"))

    @property
    def ports(self):
        return ("D", "EN", "Q", "QB", "VDD", "VSS")


@dataclass(frozen=True)
class DecoderTiming(Logic):
    """Buffers CLK to the feet (CLKF), delays it through a chain (CLKD),
    and makes for each side WLENB = NAND(CLK, CLKD AND SEL) and its buffered
    complement WLEN, which drives the selected word line, and the precharge
    clock PCH = CLK OR WLEN_L OR WLEN_R, and the latch enable LEN =
    NOT CLK for the address latches (severn.plan.timing_gates).
    SEL_L and SEL_R are complements."""
    delay_stages: int = 2         # stages of the chain, an even number: inverters, then a NOR2
    delay_n_w: float = 3.0        # the chain and its NOR2s
    delay_p_w: float = 12.0
    buffer_n_w: float = 3.0       # clock buffers to CLKB and CLKF
    buffer_p_w: float = 9.0
    side_n_w: float = 4.0         # side NAND2s to WLENB_L and WLENB_R
    side_p_w: float = 8.0
    enable_n_w: float = 4.0       # inverters to WLEN_L and WLEN_R, which feed the word lines
    enable_p_w: float = 14.0
    off_n_w: float = 3.0          # the NOR2 that reads both enable lines
    off_p_w: float = 16.0
    pch_n_w: float = 16.0         # the NAND2 that drives PCH
    pch_p_w: float = 8.0
    latch_n_w: float = 6.0        # the inverter that drives LEN
    latch_p_w: float = 12.0
    n_l: float = 0.15
    p_l: float = 0.35
    n_device: str = "nfet_01v8"
    p_device: str = "pfet_01v8_lvt"

    def __post_init__(self):
        if (not isinstance(self.delay_stages, int) or isinstance(self.delay_stages, bool)
                or self.delay_stages < 2 or self.delay_stages % 2):
            raise ValueError(f"delay_stages = {self.delay_stages!r}: CLKD needs an even number "
                             "of stages, at least 2, to follow CLK")
        self.check(("delay_n_w", "buffer_n_w", "side_n_w", "enable_n_w", "off_n_w", "pch_n_w",
                    "latch_n_w"),
                   ("delay_p_w", "buffer_p_w", "side_p_w", "enable_p_w", "off_p_w", "pch_p_w",
                    "latch_p_w"))

    @property
    def ports(self):
        return ("CLK", "SEL_L", "SEL_R", "CLKF", "PCH", "LEN", "WLEN_L", "WLENB_L", "WLEN_R",
                "WLENB_R", "VDD", "VSS")


@dataclass(frozen=True)
class DecoderColumn:
    """16 row decoders at the bitcell's row pitch, the timing cell and five
    address latches, as one cell for the tile."""
    row: RowDecoder = RowDecoder()
    timing: DecoderTiming = DecoderTiming()
    latch: AddressLatch = AddressLatch()

    @property
    def ports(self):
        return (tuple(f"A{bit}" for bit in range(ROW_BITS + 1)) + ("CLK",)
                + tuple(f"LWL_L{row}" for row in range(ROWS))
                + tuple(f"LWL_R{row}" for row in range(ROWS)) + ("VDD", "VSS"))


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
    RowDecoder:       "row_decoder",
    AddressLatch:     "address_latch",
    DecoderTiming:    "decoder_timing",
    DecoderColumn:    "decoder_column",
}


# cells with a netlist and no signed-off layout yet, each on signoff/pending
SCHEMATIC_ONLY = ()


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
    "row_decoder":       RowDecoder(),
    "address_latch":     AddressLatch(),
    "decoder_timing":    DecoderTiming(),
    "decoder_column":    DecoderColumn(),
}

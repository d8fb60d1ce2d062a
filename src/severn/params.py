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


# ------------------------------- matched pair -------------------------------

STYLES = ("interdigitated", "common_centroid")


@dataclass(frozen=True)
class MatchedPair:
    device: str
    w: float                 # um, one finger
    l: float                 # um
    fingers: int = 2         # per device
    style: str = "common_centroid"
    order: str = ""          # gate order of one interdigitated row, such as ABBA
    dummies: int = 1         # dummy gates at each end of a row

    def __post_init__(self):
        dev = tech.device(self.device)
        if self.style not in STYLES:
            raise ValueError(f"style {self.style!r} is not one of {', '.join(STYLES)}")
        if not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"fingers = {self.fingers!r}: a device needs at least one finger")
        if not isinstance(self.dummies, int) or self.dummies < 1:
            raise ValueError(f"dummies = {self.dummies!r}: a matched row needs a dummy at each end")
        if self.w <= 0:
            raise ValueError(f"w = {self.w} um: a finger width must be positive")
        if self.w_nm < dev.w_min:
            raise ValueError(f"w = {self.w} um is below the {dev.name} minimum of {dev.w_min / 1000} um")
        if self.l_nm < dev.l_min:
            raise ValueError(f"l = {self.l} um is below the {dev.name} minimum of {dev.l_min / 1000} um")
        for name, value in (("w", self.w_nm), ("l", self.l_nm)):
            if value % (2 * tech.GRID):
                raise ValueError(f"{name} = {value / 1000} um must be a multiple of 10 nm to centre on the grid")

        if self.style == "common_centroid":
            if self.order:
                raise ValueError("a common-centroid pair takes no order; its rows are AB over BA")
            if self.fingers != 2:
                raise ValueError(f"fingers = {self.fingers}: the common-centroid pair draws one finger a row, two a device")
        else:
            check_order(self.order or default_order(self.fingers), self.fingers)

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


# --------------------------------- instances --------------------------------

CELLS = {
    "matched_pair_cc_n": MatchedPair("nfet_01v8_lvt", w=1.25, l=0.35, fingers=2, style="common_centroid"),
    "matched_pair_cc_p": MatchedPair("pfet_01v8_lvt", w=1.25, l=0.35, fingers=2, style="common_centroid"),
    "matched_pair_id_n": MatchedPair("nfet_01v8_lvt", w=1.0, l=0.35, fingers=2, style="interdigitated", order="ABBA"),
    "matched_pair_cc_n_std": MatchedPair("nfet_01v8", w=0.84, l=0.15, fingers=2, style="common_centroid"),
    "matched_pair_id_p_std": MatchedPair("pfet_01v8", w=1.0, l=0.15, fingers=2, style="interdigitated", order="ABBA"),
    "guard_ring_ptap":   GuardRing("ptap", inner_w=3.0, inner_h=2.0),
    "guard_ring_ntap":   GuardRing("ntap", inner_w=3.0, inner_h=2.0),
}

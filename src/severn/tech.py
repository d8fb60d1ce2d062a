# ----------------------------------------------------------------------------
# tech.py    SKY130 layers, rule values and device limits
# ----------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from pathlib import Path

GRID = 5          # manufacturing grid, nm


class UnknownKit(ValueError):
    pass


# ------------------------------- rule values --------------------------------

@dataclass(frozen=True)
class Rule:
    name: str
    value: int     # nm

# Values are the kit's periphery rules. Where the drawer keeps more than the
# minimum, the rule keeps the kit's number and the margin sits in the drawer.
RULES = {
    "diff_width":          Rule("difftap.1", 150),
    "diff_space":          Rule("difftap.3", 270),
    "nwell_width":         Rule("nwell.1", 840),
    "nwell_enclose_pdiff": Rule("difftap.8", 180),
    "nwell_enclose_ntap":  Rule("difftap.10", 180),
    "ndiff_nwell_space":   Rule("difftap.9", 340),
    "poly_width":          Rule("poly.1a", 150),
    "poly_space":          Rule("poly.2", 210),
    "poly_diff_space":     Rule("poly.4", 75),
    "poly_tap_space":      Rule("poly.5", 55),
    "diff_past_gate":      Rule("poly.7", 250),
    "poly_past_diff":      Rule("poly.8", 130),
    "licon_size":          Rule("licon.1", 170),
    "licon_space":         Rule("licon.2", 170),
    "diff_enclose_licon":  Rule("licon.5a", 40),
    "diff_enclose_licon_one": Rule("licon.5c", 60),
    "tap_enclose_licon_one": Rule("licon.7", 120),
    "poly_enclose_licon":  Rule("licon.8", 50),
    "poly_enclose_licon_one": Rule("licon.8a", 80),
    "licon_gate_space":    Rule("licon.11", 55),
    "poly_licon_diff_space": Rule("licon.14", 190),
    "poly_licon_pdiff_space": Rule("licon.9+psd.5a", 235),
    "npc_enclose_licon":   Rule("licon.15", 100),
    "npc_width":           Rule("npc.1", 270),
    "npc_space":           Rule("npc.2", 270),
    "li_width":            Rule("li.1", 170),
    "li_space":            Rule("li.3", 170),
    "li_enclose_licon_one": Rule("li.5", 80),
    "li_area":             Rule("li.6", 56100),       # nm^2
    "mcon_size":           Rule("ct.1", 170),
    "mcon_space":          Rule("ct.2", 190),
    "m1_width":            Rule("m1.1", 140),
    "m1_space":            Rule("m1.2", 140),
    "m1_enclose_mcon":     Rule("m1.4", 30),
    "m1_enclose_mcon_one": Rule("m1.5", 60),
    "m1_area":             Rule("m1.6", 83000),       # nm^2
    "via_size":            Rule("via.1a", 150),
    "via_space":           Rule("via.2", 170),
    "m1_enclose_via":      Rule("via.4a", 55),
    "m1_enclose_via_one":  Rule("via.5a", 85),
    "m2_width":            Rule("m2.1", 140),
    "m2_space":            Rule("m2.2", 140),
    "m2_enclose_via":      Rule("m2.4", 55),
    "m2_enclose_via_one":  Rule("m2.5", 85),
    "via2_size":           Rule("via2.1a", 200),
    "via2_space":          Rule("via2.2", 200),
    "m2_enclose_via2":     Rule("via2.4", 40),
    "m3_enclose_via2_one": Rule("via2.5", 85),
    "m3_width":            Rule("m3.1", 300),
    "m3_space":            Rule("m3.2", 300),
    "m3_enclose_via2":     Rule("m3.4", 65),
    "implant_enclose_diff": Rule("nsd.5a", 125),
    "implant_width":       Rule("nsd.1", 380),
    "lvtn_enclose_gate":   Rule("lvtn.4b", 180),
    "lvtn_width":          Rule("lvtn.1a", 380),
}


def rule(key):
    return RULES[key].value


# ------------------------------- device limits ------------------------------

@dataclass(frozen=True)
class Device:
    name: str         # model name without the sky130_fd_pr__ prefix
    polarity: str     # "n" or "p"
    lvt: bool
    w_min: int        # nm, per finger
    l_min: int        # nm

    @property
    def model(self):
        return "sky130_fd_pr__" + self.name


DEVICES = {
    "nfet_01v8":     Device("nfet_01v8", "n", False, 420, 150),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", True, 420, 150),
    "pfet_01v8":     Device("pfet_01v8", "p", False, 420, 150),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", True, 420, 350),
}


def device(name):
    if name not in DEVICES:
        raise ValueError(f"unknown device {name!r}; known: {', '.join(DEVICES)}")
    return DEVICES[name]


# --------------------------------- layers -----------------------------------

KITS = {"sky130A": "sky130A.lyp"}

LAYER_NAMES = (
    "nwell.drawing", "diff.drawing", "tap.drawing", "psdm.drawing",
    "nsdm.drawing", "poly.drawing", "lvtn.drawing", "licon1.drawing",
    "npc.drawing", "li1.drawing", "li1.label", "li1.pin", "mcon.drawing",
    "met1.drawing", "met1.label", "met1.pin", "via.drawing", "met2.drawing",
    "met2.label", "met2.pin", "via2.drawing", "met3.drawing", "met3.label",
    "met3.pin", "prBoundary.boundary",
)

_ENTRY = re.compile(r"<name>\s*([A-Za-z0-9_]+\.[A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*</name>")


@dataclass(frozen=True)
class Tech:
    kit: str
    layers: dict       # "diff.drawing" -> (65, 20)

    def layer(self, name):
        if "." not in name:
            name += ".drawing"
        return self.layers[name]


def kit_root(kit="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UnknownKit(f"PDK_ROOT is not set; set PDK_ROOT to the folder that holds {kit}")
    return Path(root)


def layer_properties(kit="sky130A"):
    """The kit's KLayout layer properties file."""
    if kit not in KITS:
        raise UnknownKit(f"unknown kit {kit!r}; this library draws for: {', '.join(KITS)}")
    path = kit_root(kit) / kit / "libs.tech" / "klayout" / "tech" / KITS[kit]
    if not path.is_file():
        raise UnknownKit(f"{path} not found; set PDK_ROOT to the folder that holds {kit}")
    return path


def load(kit="sky130A"):
    path = layer_properties(kit)
    try:
        text = path.read_text()
    except OSError as error:
        raise UnknownKit(f"cannot read {path}: {error.strerror}") from None

    found = {}
    for name, layer, datatype in _ENTRY.findall(text):
        found.setdefault(name, (int(layer), int(datatype)))

    missing = [n for n in LAYER_NAMES if n not in found]
    if missing:
        raise UnknownKit(f"{path} lacks layers: {', '.join(missing)}")
    return Tech(kit, {n: found[n] for n in LAYER_NAMES})


def on_grid(value):
    return value % GRID == 0


def snap_up(value):
    return -(-value // GRID) * GRID

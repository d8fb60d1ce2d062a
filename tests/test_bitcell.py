# ----------------------------------------------------------------------------
# test_bitcell.py    Devices, tracks and abutment of the bitcell
# ----------------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from netlist_text import devices, ports
from severn import params
from severn.layout import bitcell, bitcell_array
from shapes import difference, flipped

CELL = params.CELLS["bitcell"]
TRACKS = params.COLUMN


# --------------------------------- netlist ----------------------------------

def test_netlist_holds_two_cross_coupled_inverters(netlists):
    found = devices(netlists["bitcell"])
    assert ports(netlists["bitcell"]) == ("bitcell", ["BL", "BLB", "WL", "VDD", "VSS"])
    assert {name: nets for name, (nets, _, _) in found.items()} == {
        "xMPGL": ["BL", "WL", "Q", "VSS"], "xMPDL": ["Q", "QB", "VSS", "VSS"], "xMPUL": ["Q", "QB", "VDD", "VDD"],
        "xMPGR": ["BLB", "WL", "QB", "VSS"], "xMPDR": ["QB", "Q", "VSS", "VSS"], "xMPUR": ["QB", "Q", "VDD", "VDD"],
    }
    widths = {name: w for name, (_, w, _) in found.items()}
    assert widths["xMPDL"] == widths["xMPDR"] == CELL.pull_down_w
    assert widths["xMPGL"] == widths["xMPGR"] == CELL.access_w
    assert widths["xMPUL"] == widths["xMPUR"] == CELL.pull_up_w


def test_array_netlist_shares_word_lines_by_row_and_bitlines_by_column(netlists):
    text = netlists["bitcell_array_2x2"]
    header = re.search(r"\.SUBCKT bitcell_array_2x2\n\+ ([^\n]*)", text)
    assert header.group(1).split() == ["BL0", "BLB0", "BL1", "BLB1", "WL0", "WL1", "VDD", "VSS"]
    for row in range(2):
        for column in range(2):
            assert f"xXR{row}C{column}\n+ BL{column} BLB{column} WL{row} VDD VSS" in text


# ---------------------------------- layout ----------------------------------

@pytest.fixture(scope="module")
def drawn():
    return bitcell.build("bitcell", CELL)


def test_cell_is_one_pitch_wide_and_under_the_stretch_area(drawn):
    box = drawn.cell.bbox()
    assert box.width() == TRACKS.nm("pitch")
    assert box.left == -box.right
    assert box.width() * box.height() / 1e6 < 25.0


def test_bitlines_run_the_full_height_on_their_tracks(drawn):
    height = drawn.cell.bbox().height()
    half = TRACKS.nm("bitline_width") // 2
    wires = [p.bbox() for p in drawn.region("met2").each()]
    for x in (-TRACKS.nm("bitline_x"), TRACKS.nm("bitline_x")):
        assert any(b.bottom == 0 and b.top == height and b.center().x == x and b.width() >= 2 * half
                   for b in wires), x


def test_rails_and_word_line_run_the_full_width(drawn):
    box = drawn.cell.bbox()
    plan = bitcell.plan(CELL)
    rail = TRACKS.nm("rail_width") // 2
    metal = drawn.region("met1")
    for y1, y2 in ((0, rail), (box.top - rail, box.top), plan.wordline):
        band = db.Region(db.Box(box.left, y1, box.right, y2))
        assert (band - metal).is_empty(), (y1, y2)


def test_edges_leave_room_for_a_mirrored_neighbour(drawn):
    """A shape either runs out to an edge, where it meets its mirror image,
    or keeps half of its spacing rule from it."""
    box = drawn.cell.bbox()
    for layer, space in (("diff", 270), ("tap", 270), ("poly", 210), ("li1", 170), ("met1", 140),
                         ("nsdm", 380), ("psdm", 380), ("npc", 270),
                         ("mcon", 190), ("licon1", 170), ("via", 170)):
        for shape in drawn.region(layer).each():
            b = shape.bbox()
            assert b.bottom == 0 or b.bottom >= space // 2, (layer, b)
            assert b.top == box.top or box.top - b.top >= space // 2, (layer, b)


def test_drawn_layers_are_symmetric_about_the_column_centre_but_the_cross_coupling(drawn):
    plan = bitcell.plan(CELL)
    window = (-plan.node_x - 200, plan.cross_q - 200, plan.node_x + 200, plan.cross_qb + 200)
    assert difference(drawn, flipped(drawn), outside=window) == {}


def test_array_rows_are_mirrored_about_their_shared_rail():
    array = params.CELLS["bitcell_array_2x2"]
    p = bitcell.plan(array.cell)
    spots = bitcell_array.place(array, p)
    assert spots[(0, 0)][1:] == (0, False)
    assert spots[(1, 0)][1:] == (2 * p.height, True)
    assert bitcell_array.rails(array, p) == {"VSS": [0, 2 * p.height], "VDD": [p.height]}


# ------------------------------ garbled sizes -------------------------------

def test_ratio_limits_are_inclusive():
    assert params.Bitcell(pull_down_w=0.9, access_w=0.6, l=0.15).cell_ratio >= 1.5
    assert params.Bitcell(pull_up_w=0.55, access_w=0.55, l=0.15).pull_up_ratio == 1.0


@pytest.mark.parametrize("change, message", [
    (dict(pull_down_w=0.89, access_w=0.6, l=0.15), "cell ratio 1.48 is under 1.5"),
    (dict(pull_up_w=0.56, access_w=0.55, l=0.15), "pull-up ratio 1.02 is over 1.0"),
    (dict(access_w=1.3), "narrow end"),
    (dict(n_device="pfet_01v8", p_device="nfet_01v8"), "an n and a p device"),
    (dict(n_device="nfet_nokit"), "unknown device"),
    (dict(access_l=0.14), "below the nfet_01v8 minimum"),
    (dict(pull_up_w=0.41), "below the pfet_01v8 minimum"),
])
def test_garbled_bitcell_fails(change, message):
    with pytest.raises(ValueError, match=message):
        params.Bitcell(**change)


@pytest.mark.parametrize("rows, columns", [(0, 2), (2, 0), (2.0, 2), (True, 2)])
def test_garbled_array_fails(rows, columns):
    with pytest.raises(ValueError, match="whole number"):
        params.BitcellArray(params.Bitcell(), rows=rows, columns=columns)

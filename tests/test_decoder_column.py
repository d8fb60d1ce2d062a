# ----------------------------------------------------------------------------
# test_decoder_column.py    The decoder column's floor, literals and channel
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from severn import layout, params
from severn.layout import decoder_column as column
from severn.layout import row_decoder
from shapes import labels

CELL = params.CELLS["decoder_column"]


@pytest.fixture(scope="module")
def built():
    return layout.build("decoder_column")


def vias_at(canvas, x, y):
    spot = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    return not (canvas.region("via") & spot).is_empty()


# ---------------------------------- ports -----------------------------------

def test_every_port_is_labelled(built):
    assert set(labels(built)) == set(CELL.ports)


def test_address_inputs_and_clock_enter_at_the_bottom_on_met3(built):
    found = labels(built)
    bottom = built.cell.bbox().bottom
    for net in [f"A{bit}" for bit in range(params.ROW_BITS + 1)] + ["CLK"]:
        layer, point = found[net]
        assert layer == "met3"
        assert point.y - bottom < 1000


# --------------------------------- literals ---------------------------------

@pytest.mark.parametrize("row", range(params.ROWS))
def test_each_address_gate_lands_on_its_own_literal(built, row):
    floor = built.floor
    tracks = column.row_track_x(floor.row_plan, floor.row_x)
    stub = row_decoder.stub_y(CELL.row)
    y = column.row_y(floor, row, stub)
    for bit in range(params.ROW_BITS):
        own = params.literal(row, bit)
        other = f"AB{bit}" if own == f"A{bit}" else f"A{bit}"
        assert vias_at(built, tracks["L" + own], y), f"row {row} bit {bit} misses L{own}"
        assert not vias_at(built, tracks["L" + other], y), f"row {row} bit {bit} lands on L{other}"


def test_rows_alternate_in_mirror_so_rails_are_shared(built):
    floor = built.floor
    height = floor.row_plan.floor.height
    assert column.row_y(floor, 0, 0) == floor.row_y
    for row in range(1, params.ROWS - 1, 2):
        assert column.row_y(floor, row, 0) == column.row_y(floor, row + 1, 0) == floor.row_y + (row + 1) * height


# ---------------------------------- channel ---------------------------------

def test_pins_of_two_nets_on_one_side_just_under_the_pitch_are_refused():
    close = column.PIN_PITCH - 10
    with pytest.raises(ValueError, match="apart on one side"):
        column.route([("A", 0, "bottom"), ("B", close, "bottom"), ("A", 5000, "top"), ("B", 6000, "top")])


def test_pins_of_two_nets_at_the_pitch_take_tracks():
    tracks = column.route([("A", 0, "bottom"), ("B", column.PIN_PITCH, "bottom"),
                           ("A", 5000, "top"), ("B", 6000, "top")])
    assert set(tracks) == {"A", "B"}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_a_top_pin_over_a_bottom_pin_puts_its_track_higher(order):
    upper, lower = order
    tracks = column.route([(upper, 1000, "top"), (lower, 1000 + column.PIN_PITCH, "bottom"),
                           (upper, 8000, "bottom"), (lower, 9000, "top")])
    assert tracks[upper] >= tracks[lower] + 2


def test_a_bottom_pin_under_a_top_pin_of_its_net_shares_one_via(built):
    floor = built.floor
    pairs = [(net, x, x_top) for net, x, side in floor.pins if side == "bottom" and net in floor.tracks
             for other, x_top, top in floor.pins
             if other == net and top == "top" and 0 < abs(x_top - x) < column.PIN_CLEAR]
    assert pairs, "no such pair in this floor; the case needs one"
    for net, x, x_top in pairs:
        y = floor.track_y(net)
        span = db.Region(db.Box(min(x, x_top) - 200, y - 200, max(x, x_top) + 200, y + 200))
        assert vias_at(built, x_top, y)
        assert (built.region("via") & span).count() == 1, f"{net} at {x} and {x_top}"


def test_rows_stand_over_the_channel(built):
    floor = built.floor
    assert floor.row_y > floor.channel + max(floor.tracks.values()) * column.TRACK_PITCH

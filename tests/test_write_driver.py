# ----------------------------------------------------------------------------
# test_write_driver.py    Write driver netlist, footprint and bitline tracks
# ----------------------------------------------------------------------------

import pytest

from netlist_text import devices, ports
from severn import layout, params
from severn.layout import write_driver
from severn.params import COLUMN, WriteDriver
from shapes import bitline_is_on_its_track, labels, piece_under

PITCH = COLUMN.nm("pitch")


@pytest.fixture(scope="module")
def canvas():
    return layout.build("write_driver")


# --------------------------------- netlist ----------------------------------

def test_ports(netlists):
    assert ports(netlists["write_driver"]) == ("write_driver", ["BL", "BLB", "WE", "D", "VDD", "VSS"])


def test_stacks_and_inverter(netlists):
    found = devices(netlists["write_driver"])
    assert {name: nets for name, (nets, _, _) in found.items()} == {
        "xMWEL":  ["BL", "WE", "NL", "VSS"],
        "xMDL":   ["NL", "DB", "VSS", "VSS"],
        "xMWER":  ["BLB", "WE", "NR", "VSS"],
        "xMDR":   ["NR", "D", "VSS", "VSS"],
        "xMINVN": ["DB", "D", "VSS", "VSS"],
        "xMINVP": ["DB", "D", "VDD", "VDD"],
    }


def test_writing_a_one_pulls_blb_and_leaves_bl(netlists):
    """With D = 1 the BLB stack conducts and the inverter holds DB, and so
    the BL stack, off."""
    found = devices(netlists["write_driver"])
    assert found["xMDR"][0][1] == "D" and found["xMWER"][0][0] == "BLB"
    assert found["xMDL"][0][1] == "DB" and found["xMWEL"][0][0] == "BL"


def test_device_sizes(netlists):
    cell = params.CELLS["write_driver"]
    found = devices(netlists["write_driver"])
    for name in ("xMWEL", "xMDL", "xMWER", "xMDR"):
        assert found[name][1:] == (cell.series_w, 1)
    assert found["xMINVN"][1] == cell.inverter_pull_down_w
    assert found["xMINVP"][1] == cell.inverter_pull_up_w


# --------------------------------- layout -----------------------------------

def test_footprint_is_exactly_the_pitch(canvas):
    box = canvas.cell.bbox()
    assert (box.left, box.right) == (-PITCH // 2, PITCH // 2)
    assert layout.footprint("write_driver")[0] == COLUMN.pitch


@pytest.mark.parametrize("net, sign", [("BL", -1), ("BLB", 1)])
def test_bitline_runs_the_full_height_on_its_track(canvas, net, sign):
    assert bitline_is_on_its_track(canvas, sign * COLUMN.nm("bitline_x"))


def test_track_check_sees_a_jog():
    canvas = write_driver.build("jog", params.CELLS["write_driver"])
    box = canvas.cell.bbox()
    x = COLUMN.nm("bitline_x")
    canvas.box("met2", x, box.top - 300, x + 400, box.top)
    assert not bitline_is_on_its_track(canvas, x)


def test_every_port_is_labelled_on_its_metal(canvas):
    found = labels(canvas)
    for port in params.CELLS["write_driver"].ports:
        layer, point = found[port]
        assert layer in ("met1", "met2")
        assert piece_under(canvas, layer, point) is not None


@pytest.mark.parametrize("net", ["VDD", "VSS", "WE"])
def test_rails_and_we_cross_the_whole_cell(canvas, net):
    layer, point = labels(canvas)[net]
    piece = piece_under(canvas, layer, point).bbox()
    assert (layer, piece.left, piece.right) == ("met1", -PITCH // 2, PITCH // 2)


def test_both_wells_are_tied_inside_the_cell(canvas):
    well = canvas.region("nwell")
    taps = canvas.region("tap")
    assert not (taps & well).is_empty()
    assert not (taps - well).is_empty()


def test_narrower_stack_still_fits_the_pitch():
    canvas = write_driver.build("narrow", WriteDriver(series_w=0.42, inverter_pull_up_w=0.42))
    assert canvas.cell.bbox().width() == PITCH


# ---------------------------------- sizes -----------------------------------

@pytest.mark.parametrize("change, message", [
    (dict(series_w=0.41), "below the nfet_01v8 minimum"),
    (dict(inverter_pull_down_w=0.41), "below the nfet_01v8 minimum"),
    (dict(inverter_pull_up_w=0.41), "below the pfet_01v8 minimum"),
    (dict(l=0.14), "below the nfet_01v8 minimum"),
    (dict(series_w=2.005), "multiple of 10 nm"),
    (dict(n_device="pfet_01v8"), "must be an n device"),
    (dict(p_device="nfet_01v8"), "must be a p device"),
    (dict(n_device="nfet_nokit"), "unknown device"),
])
def test_garbled_write_driver_fails(change, message):
    with pytest.raises(ValueError, match=message):
        WriteDriver(**change)


def test_limits_are_inclusive():
    assert WriteDriver(series_w=0.42, inverter_pull_down_w=0.42, inverter_pull_up_w=0.42).l == 0.15

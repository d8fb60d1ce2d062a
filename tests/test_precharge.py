# ----------------------------------------------------------------------------
# test_precharge.py    Precharge netlist, footprint and bitline tracks
# ----------------------------------------------------------------------------

import pytest

from netlist_text import devices, ports
from severn import layout, params
from severn.params import COLUMN, Precharge
from severn.layout import precharge
from shapes import bitline_is_on_its_track, labels, piece_under

PITCH = COLUMN.nm("pitch")


@pytest.fixture(scope="module")
def canvas():
    return layout.build("precharge")


# --------------------------------- netlist ----------------------------------

def test_ports_are_the_bitlines_pchb_and_vdd(netlists):
    assert ports(netlists["precharge"]) == ("precharge", ["BL", "BLB", "PCHB", "VDD"])


def test_pull_ups_and_equaliser_are_gated_by_pchb(netlists):
    cell = params.CELLS["precharge"]
    found = devices(netlists["precharge"])
    fingers = range(1, cell.fingers + 1)
    expected = {f"xMPUL{k}": ["BL", "PCHB", "VDD", "VDD"] for k in fingers}
    expected.update({f"xMPUR{k}": ["BLB", "PCHB", "VDD", "VDD"] for k in fingers})
    expected["xMEQ"] = ["BL", "PCHB", "BLB", "VDD"]
    assert {name: nets for name, (nets, _, _) in found.items()} == expected
    assert all((w, nf) == (cell.w, 1) for _, w, nf in found.values())


def test_pull_up_width_adds_up():
    assert Precharge(w=1.0, fingers=2).pull_up_w == pytest.approx(2.0)


# --------------------------------- layout -----------------------------------

def test_footprint_is_exactly_the_pitch(canvas):
    box = canvas.cell.bbox()
    assert (box.left, box.right) == (-PITCH // 2, PITCH // 2)
    assert layout.footprint("precharge")[0] == COLUMN.pitch


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_every_finger_count_fits_the_pitch(fingers):
    canvas = precharge.build("fingers", Precharge(fingers=fingers))
    assert canvas.cell.bbox().width() == PITCH


@pytest.mark.parametrize("net, sign", [("BL", -1), ("BLB", 1)])
def test_bitline_runs_the_full_height_on_its_track(canvas, net, sign):
    assert bitline_is_on_its_track(canvas, sign * COLUMN.nm("bitline_x"))


def test_every_port_is_labelled_on_its_metal(canvas):
    found = labels(canvas)
    for port in params.CELLS["precharge"].ports:
        layer, point = found[port]
        assert layer in ("met1", "met2")
        assert piece_under(canvas, layer, point) is not None


@pytest.mark.parametrize("net", ["VDD", "PCHB"])
def test_rail_and_pchb_cross_the_whole_cell(canvas, net):
    layer, point = labels(canvas)[net]
    piece = piece_under(canvas, layer, point).bbox()
    assert (layer, piece.left, piece.right) == ("met1", -PITCH // 2, PITCH // 2)


def test_cell_sits_in_one_nwell_tied_by_its_own_tap(canvas):
    well = canvas.region("nwell")
    assert well.count() == 1
    assert (canvas.region("diff") - well).is_empty()
    assert not (canvas.region("tap") & well).is_empty()


# ---------------------------------- sizes -----------------------------------

@pytest.mark.parametrize("change, message", [
    (dict(w=0.41), "below the pfet_01v8 minimum"),
    (dict(l=0.14), "below the pfet_01v8 minimum"),
    (dict(w=1.005), "multiple of 10 nm"),
    (dict(fingers=0), "1 to 3 fingers"),
    (dict(fingers=4), "1 to 3 fingers"),
    (dict(fingers=True), "1 to 3 fingers"),
    (dict(device="nfet_01v8"), "must be a p device"),
    (dict(device="pfet_nokit"), "unknown device"),
])
def test_garbled_precharge_fails(change, message):
    with pytest.raises(ValueError, match=message):
        Precharge(**change)


def test_limits_are_inclusive():
    assert Precharge(w=0.42, fingers=3).pull_up_w == pytest.approx(1.26)

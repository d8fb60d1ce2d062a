# ----------------------------------------------------------------------------
# test_cross_coupled.py    Symmetry, windows and wiring of the latches
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from netlist_text import devices, ports
from severn import params, plan
from severn.checks import capacitance
from severn.layout import cross_coupled
from severn.layout.cross_coupled import Window, check_window
from shapes import difference, flipped, turned

CROSS = [n for n, c in params.CELLS.items() if isinstance(c, params.CrossCoupledPair)]
TURNED = [n for n in CROSS if params.CELLS[n].style in ("common_centroid", "stacked")]


def window_box(canvas):
    return canvas.window.box() if canvas.window else None


# --------------------------------- symmetry ---------------------------------

@pytest.mark.parametrize("name", TURNED)
def test_cell_equals_its_rotation(cells, name):
    canvas = cells[name]
    assert difference(canvas, turned(canvas)) == {}


def test_rotation_check_sees_a_moved_via(cells):
    canvas = cross_coupled.build("moved", params.CELLS["cross_coupled_cc_n"])
    canvas.square("via", 700, 300, 150)
    assert set(difference(canvas, turned(canvas))) == {"via"}


def test_single_row_pair_equals_its_mirror_outside_its_window(cells):
    canvas = cells["cross_coupled_ab_n"]
    assert difference(canvas, flipped(canvas), outside=window_box(canvas)) == {}


def test_single_row_pair_differs_from_its_mirror_inside_its_window(cells):
    canvas = cells["cross_coupled_ab_n"]
    inside = difference(canvas, flipped(canvas))
    assert {"met1", "met2"} <= set(inside)
    window = db.Region(db.Box(*window_box(canvas)))
    for xor in inside.values():
        assert (xor - window).is_empty()


def test_abba_pair_needs_no_window(cells):
    canvas = cells["cross_coupled_id_n"]
    assert canvas.window is None
    assert difference(canvas, flipped(canvas)) == {}


def test_common_centroid_crossing_lies_in_its_window(cells):
    # the rows outside the window are each other's mirror image, with X and
    # Y exchanged, so the mirror differs only inside the window
    canvas = cells["cross_coupled_cc_n"]
    outside = difference(canvas, flipped(canvas), outside=window_box(canvas))
    assert outside == {}
    assert difference(canvas, flipped(canvas))


def test_mirror_check_sees_a_stray_box(cells):
    canvas = cross_coupled.build("stray", params.CELLS["cross_coupled_ab_n"])
    row = canvas.rows[0]
    canvas.box("met3", row.strip_x[0] - 150, row.y_center - 150, row.strip_x[0] + 150, row.y_center + 150)
    assert set(difference(canvas, flipped(canvas), outside=window_box(canvas))) == {"met3"}


# ---------------------------------- windows ---------------------------------

@pytest.mark.parametrize("name", [n for n in CROSS if params.CELLS[n].style != "stacked"])
def test_window_is_recorded_on_the_axis(cells, name):
    canvas = cells[name]
    if canvas.window is None:
        return
    box = canvas.cell.bbox()
    x1, _, x2, _ = canvas.window.box()
    assert x1 + x2 == box.left + box.right
    check_window(canvas.window, box)


def test_window_wider_than_the_cell_fails(cells):
    box = cells["cross_coupled_cc_n"].cell.bbox()
    wide = Window(box.left - 10, -100, box.right + 10, 100)
    with pytest.raises(ValueError, match="wider than the cell"):
        check_window(wide, box)


def test_window_off_the_axis_fails(cells):
    box = cells["cross_coupled_cc_n"].cell.bbox()
    with pytest.raises(ValueError, match="not centred"):
        check_window(Window(-500, -100, 700, 100), box)


def test_window_taller_than_the_cell_fails(cells):
    box = cells["cross_coupled_cc_n"].cell.bbox()
    with pytest.raises(ValueError, match="height"):
        check_window(Window(-500, box.bottom - 10, 500, 100), box)


# ---------------------------------- wiring ----------------------------------

def test_common_centroid_rows_are_ab_over_ba(cells):
    upper, lower = cells["cross_coupled_cc_n"].rows
    assert upper.gate_nets == ["VSS", "Y", "X", "VSS"]
    assert upper.strip_nets == ["X", "X", "S", "Y", "Y"]
    assert lower.gate_nets == ["VSS", "X", "Y", "VSS"]
    assert lower.strip_nets == ["Y", "Y", "S", "X", "X"]


def test_stacked_rows_keep_one_device_each(cells):
    upper, lower = cells["cross_coupled_split_n"].rows
    assert [n for n in upper.gate_nets if n != "VSS"] == ["Y"]
    assert set(upper.strip_nets) == {"X", "SA"}
    assert [n for n in lower.gate_nets if n != "VSS"] == ["X"]
    assert set(lower.strip_nets) == {"SB", "Y"}


@pytest.mark.parametrize("name", CROSS)
def test_every_end_dummy_shares_one_net(cells, name):
    pair = params.CELLS[name]
    for row in cells[name].rows:
        for i, gate in enumerate(row.gate_nets):
            if gate == pair.rail:
                assert row.strip_nets[i] == row.strip_nets[i + 1] != pair.rail


# --------------------------------- netlist ----------------------------------

@pytest.mark.parametrize("name", CROSS)
def test_netlist_crosses_gates_and_drains(netlists, name):
    pair = params.CELLS[name]
    rail = pair.rail
    assert ports(netlists[name]) == (name, list(pair.ports))
    found = devices(netlists[name])
    source_a, source_b = ("SA", "SB") if pair.separate_sources else ("S", "S")
    assert found["xMA"][0] == ["X", "Y", source_a, rail]
    assert found["xMB"][0] == ["Y", "X", source_b, rail]
    assert found["xMA"][1] == pytest.approx(pair.w * pair.fingers)
    assert found["xMA"][2] == pair.fingers
    dummies = {n[len("xMDUM"):]: nets for n, (nets, _, _) in found.items() if n.startswith("xMDUM")}
    assert set(dummies) == set(plan.dummies(plan.cross_rows(pair), rail))
    for net, nets in dummies.items():
        assert nets == [net, rail, net, rail]


# -------------------------------- balance -----------------------------------

def test_capacitance_check_takes_every_balanced_latch():
    checked = {cell: nets for cell, *nets in capacitance.balanced_nets()}
    for name in ("cross_coupled_cc_n", "cross_coupled_cc_p", "cross_coupled_ab_n", "cross_coupled_split_n"):
        assert checked[name] == ["X", "Y"]
    assert "cross_coupled_id_n" not in checked
    assert checked["input_pair_rows"] == ["DA", "DB"]


# -------------------------------- parameters --------------------------------

@pytest.mark.parametrize("change, message", [
    (dict(style="diagonal"), "is not one of"),
    (dict(style="common_centroid", fingers=1), "draws 2 a device"),
    (dict(style="interdigitated", fingers=3), "draws 1 or 2 a device"),
    (dict(style="stacked", fingers=2), "draws 1 a device"),
    (dict(dummies=0), "dummy at each end"),
    (dict(w=0.41), "below the nfet_01v8_lvt minimum"),
    (dict(device="nfet_nokit"), "unknown device"),
])
def test_bad_cross_coupled_pair_fails(change, message):
    size = dict(device="nfet_01v8_lvt", w=0.5, l=0.35, fingers=2, style="common_centroid")
    size.update(change)
    with pytest.raises(ValueError, match=message):
        params.CrossCoupledPair(**size)

# ----------------------------------------------------------------------------
# test_current_mirror.py    Ratio, symmetry and gate wiring of the mirrors
# ----------------------------------------------------------------------------

from collections import Counter

import klayout.db as db
import pytest

from netlist_text import devices, ports
from severn import params, plan
from severn.layout import current_mirror
from shapes import difference, flipped

SIGNED_OFF = ["current_mirror_n_1to2", "current_mirror_p_1to4"]
RATIOS = [1, 2, 3, 4]


def mirror(ratio, device="nfet_01v8_lvt"):
    return params.CurrentMirror(device, w=1.0, l=0.5, ratio=ratio)


def drawn_devices(row):
    """R or O for each active gate, read from the strips beside it."""
    found = []
    for i, gate in enumerate(row.gate_nets):
        beside = {row.strip_nets[i], row.strip_nets[i + 1]}
        if gate == "REF":
            found.append("R" if "REF" in beside else "O")
    return "".join(found)


# ---------------------------------- layout ----------------------------------

@pytest.mark.parametrize("ratio", RATIOS)
def test_layout_ratio_is_n(ratio):
    canvas = current_mirror.build("ratio", mirror(ratio))
    (row,) = canvas.rows
    assert drawn_devices(row) == canvas.order
    assert Counter(canvas.order) == {"R": 2, "O": 2 * ratio}


@pytest.mark.parametrize("ratio", RATIOS)
def test_reference_centroid_sits_on_the_output_centroid(ratio):
    order, _ = plan.mirror_order(ratio)
    assert order == order[::-1]

    (row,) = current_mirror.build("centroid", mirror(ratio)).rows
    xs = [x for x, net in zip(row.gate_x, row.gate_nets) if net == "REF"]
    centre = {device: sum(x for x, d in zip(xs, order) if d == device) / order.count(device)
              for device in "RO"}
    assert centre["R"] == centre["O"]


@pytest.mark.parametrize("name", SIGNED_OFF)
def test_cell_equals_its_mirror_image(name):
    canvas = current_mirror.build(name, params.CELLS[name])
    assert difference(canvas, flipped(canvas)) == {}


def test_mirror_check_sees_a_moved_via():
    canvas = current_mirror.build("moved", params.CELLS["current_mirror_n_1to2"])
    canvas.square("via", 1000, 0, 150)
    assert set(difference(canvas, flipped(canvas))) == {"via"}


@pytest.mark.parametrize("ratio", RATIOS)
def test_gate_bar_joins_the_active_pads_only(ratio):
    canvas = current_mirror.build("gates", mirror(ratio))
    (row,) = canvas.rows
    pads = {i: db.Region(db.Box(*row.heads[("top", i)])) for i in range(len(row.gate_nets))}
    active = row.gates_for("REF")
    bar = canvas.region("met1").interacting(pads[active[0]])
    for i, pad in pads.items():
        assert bar.interacting(pad).is_empty() == (i not in active), i


# --------------------------------- netlist ----------------------------------

@pytest.mark.parametrize("name", SIGNED_OFF)
def test_netlist_ratio_is_n(netlists, name):
    cell = params.CELLS[name]
    rail = cell.rail
    assert ports(netlists[name]) == (name, list(cell.ports))

    found = devices(netlists[name])
    assert set(found) == {"xMREF", "xMOUT", "xMDUMS"}
    reference, output = found["xMREF"], found["xMOUT"]
    assert reference[0] == ["REF", "REF", "S", rail]
    assert output[0] == ["OUT", "REF", "S", rail]
    assert output[1] == pytest.approx(cell.ratio * reference[1])
    assert (reference[2], output[2]) == (2, 2 * cell.ratio)
    assert found["xMDUMS"][0] == ["S", rail, "S", rail]


# -------------------------------- parameters --------------------------------

@pytest.mark.parametrize("change, message", [
    (dict(ratio=0), "whole N of at least 1"),
    (dict(ratio=-1), "whole N of at least 1"),
    (dict(ratio=1.5), "whole N of at least 1"),
    (dict(w=0.41), "below the nfet_01v8_lvt minimum of 0.42 um"),
])
def test_bad_mirror_fails(change, message):
    size = dict(device="nfet_01v8_lvt", w=1.0, l=0.5, ratio=2)
    size.update(change)
    with pytest.raises(ValueError, match=message):
        params.CurrentMirror(**size)

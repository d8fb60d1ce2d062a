# ----------------------------------------------------------------------------
# test_logic_layout.py    Logic rows drawn from their gate lists
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import klayout.db as db
import pytest

import pending
from netlist_text import devices
from severn import layout, params, plan
from severn.layout import bitcell, logic
from severn.plan import Gate
from shapes import labels, piece_under

CELLS = ["address_latch", "decoder_timing"]
GATES = {"address_latch": plan.latch_gates, "decoder_timing": plan.timing_gates}
ROW = bitcell.plan(params.Bitcell()).height


@pytest.fixture(scope="module")
def built():
    return {name: layout.build(name) for name in CELLS}


def logic_cell(*ports):
    return SimpleNamespace(ports=ports + ("VDD", "VSS"), n_device="nfet_01v8", n_l=0.15,
                           p_device="pfet_01v8_lvt", p_l=0.35)


def transistors(canvas):
    return (canvas.region("poly") & canvas.region("diff")).count()


# -------------------------------- footprints --------------------------------

# The timing cell's drivers, sized for the decoder bench on the extracted
# column, take 74.9 um in two rows, and the generator folds into two rows
# only. A listed miss while signoff/pending holds this row.
WIDE = {"decoder_timing": "unbuilt:cell:decoder_timing:fold"}


@pytest.mark.parametrize("name", CELLS)
def test_cell_is_at_most_40_um_wide_on_bitcell_rows(built, name):
    canvas = built[name]
    assert canvas.section.height == ROW
    if name in WIDE:
        assert WIDE[name] in pending.keys(), f"{name} is wide and {WIDE[name]} is not listed"
        if canvas.cell.bbox().width() > logic.MAX_WIDTH:
            pytest.xfail(f"{name} is {canvas.cell.bbox().width() / 1000} um wide ({WIDE[name]})")
    assert canvas.cell.bbox().width() <= logic.MAX_WIDTH


def test_latch_is_one_row_and_timing_cell_two(built):
    assert len(built["address_latch"].floor.rows) == 1
    assert len(built["decoder_timing"].floor.rows) == 2


def test_a_port_fed_right_over_its_one_lower_pin_rises_from_that_pin():
    # D's one pin, the DIN inverter's input, lies under the free site that
    # the floor picks for its feed, so D needs no channel track
    gates = [Gate("DIN", "inv", ("D",), "DB", 0.84, 3.0),
             Gate("ENI", "inv", ("EN",), "ENB", 1.0, 2.5),
             Gate("IN", "clocked_inv", ("DB", "EN", "ENB"), "M", 4.0, 12.0),
             Gate("MBI", "inv", ("M",), "MB", 1.26, 3.78),
             Gate("FB", "clocked_inv", ("MB", "ENB", "EN"), "M", 0.63, 1.26),
             Gate("QI", "inv", ("MB",), "Q", 2.0, 5.0),
             Gate("QBI", "inv", ("M",), "QB", 2.0, 5.0)]
    canvas = logic.build("fed", params.AddressLatch(), gates)
    assert "D" in canvas.floor.feeds and "D" not in canvas.floor.tracks
    layer, x, y = canvas.ports["D"]
    piece = piece_under(canvas, layer, db.Point(x, y)).bbox()
    assert piece.bottom < canvas.section.height
    assert piece.top == canvas.cell.bbox().top


def test_gates_are_placed_in_list_order(built):
    placed = [p for placed, _ in built["decoder_timing"].floor.rows for p in placed]
    assert [p.gate.name for _, p in placed] == [g.name for g in plan.timing_gates(params.DecoderTiming())]
    for row, _ in built["decoder_timing"].floor.rows:
        starts = [start for start, _ in row]
        assert starts == sorted(starts)


# ---------------------------------- ports -----------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_every_port_is_labelled_on_its_metal(built, name):
    found = labels(built[name])
    assert set(found) == set(params.CELLS[name].ports)
    for port, (layer, point) in found.items():
        assert layer in ("met1", "met2")
        assert piece_under(built[name], layer, point) is not None


@pytest.mark.parametrize("name", CELLS)
def test_signal_ports_run_on_met2_to_the_top_edge(built, name):
    canvas = built[name]
    top = canvas.cell.bbox().top
    for port, (layer, point) in labels(canvas).items():
        if port in logic.RAILS:
            continue
        assert layer == "met2"
        above = db.Region(db.Box(point.x - 130, point.y, point.x + 130, top))
        assert (above - canvas.region("met2")).is_empty()


@pytest.mark.parametrize("name", CELLS)
def test_rails_cross_the_whole_cell(built, name):
    canvas = built[name]
    box = canvas.cell.bbox()
    for port in logic.RAILS:
        layer, point = labels(canvas)[port]
        piece = piece_under(canvas, layer, point).bbox()
        assert (layer, piece.left, piece.right) == ("met1", box.left, box.right)


# ---------------------------------- gates -----------------------------------

@pytest.mark.parametrize("kind", plan.GATE_KINDS)
@pytest.mark.parametrize("n_w, p_w", [(0.42, 0.84), (2.0, 2.5)])
def test_each_kind_draws_a_device_for_every_finger(kind, n_w, p_w):
    inputs = tuple(f"I{k}" for k in range(len(plan.GATE_KINDS[kind])))
    gate = Gate("G", kind, inputs, "Y", n_w, p_w)
    canvas = logic.build("one", logic_cell(*inputs, "Y"), [gate])
    assert transistors(canvas) == len(gate.devices())
    assert set(labels(canvas)) == set(inputs) | {"Y", "VDD", "VSS"}


def test_wide_devices_split_into_equal_fingers():
    gate = Gate("I", "inv", ("A",), "Y", 2.0, 6.0)
    assert gate.fingers("n") == (2, 1000) and gate.fingers("p") == (5, 1200)
    found = {name: (polarity, w) for name, polarity, _, _, _, w in gate.devices()}
    assert found == {"IN1": ("n", 1.0), "IN2": ("n", 1.0),
                     **{f"IP{k}": ("p", 1.2) for k in range(1, 6)}}


@pytest.mark.parametrize("name", CELLS)
def test_netlist_holds_each_finger_as_a_device(netlists, built, name):
    found = devices(netlists[name])
    gates = GATES[name](params.CELLS[name])
    assert len(found) == sum(len(g.devices()) for g in gates) == transistors(built[name])
    assert all(nf == 1 and w * 1000 <= max(plan.FINGER_MAX.values()) for _, w, nf in found.values())


def test_crossed_risers_fail():
    with pytest.raises(ValueError, match="risers cross"):
        logic.assign_tracks({"A": (0, 500), "B": (0, 500)}, {"A": {"B"}, "B": {"A"}})


def test_a_gap_of_two_leaves_one_track_empty_between_ordered_nets():
    tracks = logic.assign_tracks({"A": (0, 500), "B": (1000, 1500)}, {"B": {"A"}}, gap=2)
    assert tracks == {"A": 0, "B": 2}


def test_nets_that_wait_on_each_other_fail_with_a_gap_of_two():
    with pytest.raises(ValueError, match="risers cross"):
        logic.assign_tracks({"A": (0, 500), "B": (1000, 1500)}, {"A": {"B"}, "B": {"A"}}, gap=2)


# --------------------------------- refusals ---------------------------------

def test_unknown_kind_fails():
    with pytest.raises(ValueError, match="unknown kind 'xor2'"):
        Gate("G", "xor2", ("A", "B"), "Y", 0.42, 0.84)


@pytest.mark.parametrize("inputs, n_w, message", [
    (("A", "B"), 0.42, "takes 3 inputs"),
    (("A", "B", "C"), 1.01, "does not split into equal fingers"),
])
def test_garbled_gate_fails(inputs, n_w, message):
    with pytest.raises(ValueError, match=message):
        Gate("G", "clocked_inv", inputs, "Y", n_w, 0.84)


def inv(name, a, y):
    return Gate(name, "inv", (a,), y, 0.42, 0.84)


@pytest.mark.parametrize("gates, message", [
    ([], "at least one gate"),
    ([inv("G", "A", "X"), inv("G", "X", "Y")], "gate names repeat: G"),
    ([inv("G1", "A", "X"), inv("G2", "Z", "Y")], "Z is read but nothing drives it"),
    ([inv("G1", "A", "X"), inv("G2", "A", "Y")], "X is driven but nothing reads it"),
    ([inv("G1", "A", "X"), inv("G2", "X", "Y"), inv("G3", "A", "Y")], "Y has 2 drivers"),
    ([inv("G1", "VDD", "X"), inv("G2", "X", "Y")], "VDD is a rail"),
])
def test_garbled_gate_list_fails(gates, message):
    with pytest.raises(ValueError, match=message):
        logic.build("bad", logic_cell("A", "Y"), gates)


def test_port_on_no_gate_fails():
    with pytest.raises(ValueError, match="port B is on no gate"):
        logic.build("bad", logic_cell("A", "B", "Y"), [inv("G1", "A", "Y")])

# ----------------------------------------------------------------------------
# test_mos.py    Finger-row drawer: dummies, contacts and the grid
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from pending import skip_undrawn
from severn import params, plan
from severn.layout import mos
from severn.layout.canvas import Canvas, OffGrid

PAIRS = [n for n, c in params.CELLS.items() if isinstance(c, params.MatchedPair)]


@pytest.mark.parametrize("name", PAIRS)
def test_end_dummies_tie_as_review_r2_says(cells, name):
    canvas = cells[name]
    rail = params.CELLS[name].rail
    for row in canvas.rows:
        for end in (0, -1):
            gate = end if end == 0 else len(row.gate_nets) - 1
            assert row.gate_nets[gate] == rail
            assert row.strip_nets[gate] == row.strip_nets[gate + 1]
            assert row.strip_nets[gate] != rail


@pytest.mark.parametrize("name", PAIRS)
def test_dummy_gates_reach_the_ring_on_met1(cells, name):
    canvas = cells[name]
    rail = params.CELLS[name].rail
    metal = canvas.region("met1")
    ring = metal.interacting(canvas.region("tap"))
    assert ring.count() == 1
    for row in canvas.rows:
        for (end, gate), pad in row.heads.items():
            touches = not ring.interacting(db.Region(db.Box(*pad))).is_empty()
            assert touches == (row.gate_nets[gate] == rail), (end, gate)


@pytest.mark.parametrize("name", PAIRS)
def test_dummy_strips_join_their_neighbour(cells, name):
    canvas = cells[name]
    rail = params.CELLS[name].rail
    m1 = canvas.region("met1")
    via = canvas.region("via")
    for row in canvas.rows:
        for gate, net in enumerate(row.gate_nets):
            if net != rail:
                continue
            pieces = []
            for x in (row.strip_x[gate], row.strip_x[gate + 1]):
                spot = db.Region(db.Box(x - 1, row.y_center - 1, x + 1, row.y_center + 1))
                strip = m1.interacting(spot)
                over = canvas.region("met2").interacting(via & strip)
                pieces.append(over.merged())
            assert not (pieces[0] & pieces[1]).is_empty()


def test_dummy_between_two_nets_fails():
    rows = [plan.RowPlan(("VSS", "GA", "VSS"), ("DA", "DA", "S", "DB"))]
    with pytest.raises(ValueError, match="sits between S and DB"):
        plan.dummies(rows, "VSS")


def test_dummy_count_by_net():
    rows = plan.pair_rows(params.CELLS["matched_pair_cc_n"])
    assert plan.dummies(rows, "VSS") == {"DA": 2, "DB": 2}


def test_strip_count_must_match_gates():
    canvas = Canvas("bad")
    with pytest.raises(ValueError, match="3 gates need 4 strips"):
        mos.draw_row(canvas, "nfet_01v8_lvt", 1000, 350, ["VSS", "GA", "VSS"], ["DA", "DA", "S"], 0)


def test_drawer_refuses_an_undersized_device():
    canvas = Canvas("bad")
    with pytest.raises(ValueError, match="below the device minimum"):
        mos.draw_row(canvas, "pfet_01v8_lvt", 1000, 150, ["VDD", "GA", "VDD"], ["DA", "DA", "S", "S"], 0)


def test_drawer_refuses_a_narrower_pitch():
    canvas = Canvas("bad")
    with pytest.raises(ValueError, match="under the 520 nm gate pitch"):
        mos.draw_row(canvas, "nfet_01v8", 420, 150, ["D"], ["DB", "VSS"], 0, pitch=500)


def test_wider_pitch_moves_the_strips_apart():
    canvas = Canvas("wide")
    row = mos.draw_row(canvas, "nfet_01v8", 420, 150, ["D"], ["DB", "VSS"], 0, pitch=800)
    assert row.strip_x == [-400, 400] and row.pitch == 800


def test_canvas_refuses_off_grid_boxes():
    canvas = Canvas("bad")
    with pytest.raises(OffGrid):
        canvas.box("met1", 0, 0, 142, 500)


def test_gate_pitch_is_contacted():
    assert mos.gate_pitch(350) == 640
    assert mos.gate_pitch(350) - 350 - 170 >= 2 * 55


def read(written, name):
    if name not in written:
        skip_undrawn(name)
    layout = db.Layout()
    layout.read(str(written[name]))
    return layout


@pytest.mark.parametrize("name", list(params.CELLS))
def test_every_written_coordinate_is_on_the_grid(written, name):
    layout = read(written, name)
    assert layout.dbu == pytest.approx(0.001)
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    points = [shape.text.trans.disp]
                else:
                    points = list(shape.polygon.each_point_hull())
                assert all(p.x % 5 == 0 and p.y % 5 == 0 for p in points), (name, shape)


@pytest.mark.parametrize("name", list(params.CELLS))
def test_one_top_cell_a_file(written, name):
    layout = read(written, name)
    assert [c.name for c in layout.top_cells()] == [name]


@pytest.mark.parametrize("l, polarity", [(150, "n"), (150, "p"), (200, "n"), (350, "n"), (500, "p")])
def test_strip_trim_clears_the_gate_pads(l, polarity):
    across = mos.gate_pitch(l) // 2 - mos.STRIP_M1 // 2 - mos.PAD_M1 // 2
    along = mos.head_offset(polarity) - mos.PAD_DOWN

    def space(trim):
        if across >= 0:
            return (max(across, 0) ** 2 + (along + trim) ** 2) ** 0.5
        return along + trim

    trim = mos.strip_trim(l, polarity)
    assert trim % 5 == 0
    assert space(trim) >= 140
    if trim:
        assert space(trim - 5) < 140


def test_short_pitch_n_row_trims_its_strips():
    assert mos.strip_trim(150, "n") == 10
    assert mos.strip_trim(350, "n") == 0


def test_p_row_draws_its_own_nwell():
    canvas = Canvas("p_row")
    row = mos.draw_row(canvas, "pfet_01v8", 420, 150, ["VDD", "GA", "VDD"], ["DA", "DA", "S", "S"], 0)
    well = canvas.region("nwell")
    assert (canvas.region("diff") - well.sized(-180)).is_empty()
    assert well.bbox().height() >= 840
    assert row.device.polarity == "p"


def test_n_row_draws_no_nwell():
    canvas = Canvas("n_row")
    mos.draw_row(canvas, "nfet_01v8", 420, 150, ["VSS", "GA", "VSS"], ["DA", "DA", "S", "S"], 0)
    assert canvas.region("nwell").is_empty()

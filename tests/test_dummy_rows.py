# ----------------------------------------------------------------------------
# test_dummy_rows.py    Dummy rows span their group on its pitch
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from netlist_text import devices
from severn import params
from severn.layout import dummy_rows

GROUPED = [n for n, c in params.CELLS.items() if isinstance(c, params.WithDummyRows)]


@pytest.mark.parametrize("name", GROUPED)
def test_dummy_rows_span_the_group_on_its_pitch(cells, name):
    canvas = cells[name]
    group = canvas.rows
    assert len(canvas.dummy_rows) == 2
    for row in canvas.dummy_rows:
        template = group[0]
        assert row.pitch == template.pitch
        assert (row.w, row.l) == (template.w, template.l)
        assert row.gate_x == template.gate_x
        assert row.x_left <= min(r.x_left for r in group)
        assert row.x_right >= max(r.x_right for r in group)


@pytest.mark.parametrize("name", GROUPED)
def test_one_dummy_row_above_and_one_below(cells, name):
    canvas = cells[name]
    top = max(r.y_top for r in canvas.rows)
    bottom = min(r.y_bottom for r in canvas.rows)
    above, below = canvas.dummy_rows
    assert above.y_bottom > top and below.y_top < bottom


@pytest.mark.parametrize("name", GROUPED)
def test_every_dummy_row_gate_and_strip_is_on_the_rail(cells, name):
    rail = params.CELLS[name].rail
    for row in cells[name].dummy_rows:
        assert set(row.gate_nets) == {rail}
        assert set(row.strip_nets) == {rail}


@pytest.mark.parametrize("name", GROUPED)
def test_dummy_rows_stand_on_their_own_diffusion(cells, name):
    canvas = cells[name]
    islands = list(canvas.region("diff").each())
    for row in canvas.dummy_rows:
        box = db.Box(row.x_left, row.y_bottom, row.x_right, row.y_top)
        assert db.Polygon(box) in islands


@pytest.mark.parametrize("name", GROUPED)
def test_dummy_rows_sit_inside_the_ring(cells, name):
    canvas = cells[name]
    x1, y1, x2, y2 = canvas.inner
    for row in canvas.dummy_rows:
        assert x1 < row.x_left and row.x_right < x2 and y1 < row.y_bottom and row.y_top < y2


def test_schematic_holds_only_the_group(netlists):
    # LVS drops the dummy rows as shorted devices, so the schematic holds
    # the pair's own devices and nothing for the rows
    grouped = devices(netlists["input_pair_rows"])
    bare = devices(netlists["matched_pair_cc_n"])
    assert grouped == bare


def test_layout_holds_the_rows_that_lvs_drops(cells):
    canvas = cells["input_pair_rows"]
    channel = (canvas.region("poly") & canvas.region("diff")).merged()
    bare = (cells["matched_pair_cc_n"].region("poly") & cells["matched_pair_cc_n"].region("diff")).merged()
    assert channel.count() == bare.count() + sum(len(r.gate_nets) for r in canvas.dummy_rows)


# -------------------------------- parameters --------------------------------

PAIR = params.MatchedPair("nfet_01v8_lvt", w=1.25, l=0.35, fingers=2, style="common_centroid")


@pytest.mark.parametrize("change, message", [
    (dict(group=None), "needs a device group"),
    (dict(group=params.GuardRing("ptap", 3.0, 2.0)), "beside a matched pair"),
    (dict(above=-1), "0 or 1"),
    (dict(below=2), "0 or 1"),
    (dict(above=0, below=0), "at least one"),
])
def test_bad_dummy_rows_fail(change, message):
    size = dict(group=PAIR)
    size.update(change)
    with pytest.raises(ValueError, match=message):
        params.WithDummyRows(**size)


def test_one_sided_dummy_rows_build():
    canvas = dummy_rows.build("above_only", params.WithDummyRows(PAIR, above=1, below=0))
    assert len(canvas.dummy_rows) == 1
    assert canvas.dummy_rows[0].y_bottom > canvas.rows[0].y_top

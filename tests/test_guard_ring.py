# ----------------------------------------------------------------------------
# test_guard_ring.py    Rings are closed, contacted and on their rail
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from severn import params

RINGS = {name: ("psdm", "VSS") if cell.rail == "VSS" else ("nsdm", "VDD")
         for name, cell in params.CELLS.items() if isinstance(cell, params.RINGED)}


def closed(region):
    """One polygon with one hole, and nothing else."""
    polygons = list(region.merged().each())
    return len(polygons) == 1 and polygons[0].holes() == 1


def ring_of(canvas):
    taps = canvas.region("tap")
    assert closed(taps)
    return taps


@pytest.mark.parametrize("name", RINGS)
def test_ring_is_closed_on_tap_li_and_met1(cells, name):
    canvas = cells[name]
    taps = ring_of(canvas)
    assert closed(canvas.region("li1") & taps)
    assert closed(canvas.region("met1") & taps)


@pytest.mark.parametrize("name", RINGS)
def test_ring_has_its_implant(cells, name):
    canvas = cells[name]
    implant, _ = RINGS[name]
    assert (ring_of(canvas) - canvas.region(implant)).is_empty()


@pytest.mark.parametrize("name", RINGS)
def test_ring_is_contacted_along_every_side(cells, name):
    canvas = cells[name]
    taps = ring_of(canvas)
    licon = canvas.region("licon1") & taps
    mcon = canvas.region("mcon") & taps
    box = taps.bbox()
    width = 290
    sides = [db.Box(box.left, box.top - width, box.right, box.top),
             db.Box(box.left, box.bottom, box.right, box.bottom + width),
             db.Box(box.left, box.bottom + width, box.left + width, box.top - width),
             db.Box(box.right - width, box.bottom + width, box.right, box.top - width)]
    for side in sides:
        span = max(side.width(), side.height())
        assert (licon & db.Region(side)).count() >= span // 360 - 2
        assert (mcon & db.Region(side)).count() >= span // 360 - 2


def test_ntap_ring_sits_in_nwell(cells):
    canvas = cells["guard_ring_ntap"]
    assert (ring_of(canvas) - canvas.region("nwell")).is_empty()


def test_closed_check_sees_a_gap(cells):
    taps = ring_of(cells["guard_ring_ptap"])
    box = taps.bbox()
    cut = db.Region(db.Box(box.center().x - 100, box.top - 400, box.center().x + 100, box.top))
    assert not closed(taps - cut)


@pytest.mark.parametrize("name", RINGS)
def test_rail_label_sits_on_the_ring(cells, name):
    canvas = cells[name]
    _, rail = RINGS[name]
    metal = canvas.region("met1") & ring_of(canvas)
    texts = canvas.cell.shapes(canvas.index("met1.label"))
    spots = [t.text.trans.disp for t in texts.each() if t.is_text() and t.text.string == rail]
    assert spots and all(metal.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count() for p in spots)

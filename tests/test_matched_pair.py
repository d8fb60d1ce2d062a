# ----------------------------------------------------------------------------
# test_matched_pair.py    Centroids, symmetry, order and pitch of the pairs
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from severn import params, plan
from severn.layout import matched_pair
from shapes import difference, turned

COLUMN_PITCH = 5000       # nm, design review R9
CENTROID = [n for n, c in params.CELLS.items()
            if isinstance(c, params.MatchedPair) and c.style == "common_centroid"]


def gate_boxes(canvas, net):
    boxes = []
    for row in canvas.rows:
        for i, gate in enumerate(row.gate_nets):
            if gate == net:
                x = row.gate_x[i]
                boxes.append((x - row.l // 2, row.y_bottom, x + row.l // 2, row.y_top))
    return boxes


def centroid(boxes):
    area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes)
    cx = sum((x1 + x2) / 2 * (x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes) / area
    cy = sum((y1 + y2) / 2 * (x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes) / area
    return cx, cy


@pytest.mark.parametrize("name", CENTROID)
def test_common_centroid_centroids_coincide(cells, name):
    canvas = cells[name]
    a = centroid(gate_boxes(canvas, "GA"))
    b = centroid(gate_boxes(canvas, "GB"))
    assert abs(a[0] - b[0]) <= 5 and abs(a[1] - b[1]) <= 5


@pytest.mark.parametrize("name", CENTROID)
def test_common_centroid_gates_lie_on_the_drawn_gates(cells, name):
    canvas = cells[name]
    channel = canvas.region("poly") & canvas.region("diff")
    drawn = db.Region()
    for net in ("GA", "GB"):
        for box in gate_boxes(canvas, net):
            drawn.insert(db.Box(*box))
    assert (drawn - channel).is_empty()


@pytest.mark.parametrize("name", CENTROID)
def test_common_centroid_equals_its_rotation(cells, name):
    canvas = cells[name]
    assert difference(canvas, turned(canvas)) == {}


def test_rotation_check_sees_a_moved_gate(cells):
    canvas = matched_pair.build("moved", params.CELLS["matched_pair_cc_n"])
    row = canvas.rows[0]
    canvas.box("poly", row.gate_x[1] - 200, row.y_bottom, row.gate_x[1] - 175, row.y_top)
    assert set(difference(canvas, turned(canvas))) == {"poly"}


def test_common_centroid_rows_are_ab_over_ba(cells):
    upper, lower = cells["matched_pair_cc_n"].rows
    assert [n for n in upper.gate_nets if n != "VSS"] == ["GA", "GB"]
    assert [n for n in lower.gate_nets if n != "VSS"] == ["GB", "GA"]


@pytest.mark.parametrize("order", ["ABBA", "AB", "ABBAABBA", "ABBAAB"])
def test_interdigitated_order_is_as_asked(order):
    pair = params.MatchedPair("nfet_01v8_lvt", w=1.4, l=0.35, fingers=order.count("A"),
                              style="interdigitated", order=order)
    canvas = matched_pair.build("order", pair)
    (row,) = canvas.rows
    by_x = sorted(zip(row.gate_x, row.gate_nets))
    assert "".join(n[1] for _, n in by_x if n != "VSS") == order

    channel = (canvas.region("poly") & canvas.region("diff")).merged()
    assert channel.count() == len(order) + 2


def test_three_tracks_need_a_wider_finger():
    pair = params.MatchedPair("nfet_01v8_lvt", w=1.0, l=0.35, fingers=4, style="interdigitated",
                              order="ABBAABBA")
    with pytest.raises(ValueError, match="too narrow for 3 strip tracks"):
        matched_pair.build("narrow", pair)


def test_interdigitated_signed_off_instance(cells):
    (row,) = cells["matched_pair_id_n"].rows
    assert row.gate_nets == list(plan.gate_nets("ABBA", "VSS"))


def width(canvas):
    return canvas.cell.bbox().width()


def test_sense_amplifier_class_pair_fits_the_column_pitch(cells):
    assert width(cells["matched_pair_cc_n"]) <= COLUMN_PITCH
    assert width(cells["matched_pair_cc_p"]) <= COLUMN_PITCH


def test_pitch_check_sees_a_wide_pair():
    wide = params.MatchedPair("nfet_01v8_lvt", w=1.25, l=0.35, fingers=2, style="interdigitated",
                              order="ABBA", dummies=2)
    assert width(matched_pair.build("wide", wide)) > COLUMN_PITCH


def test_drawn_width_matches_a_hand_count(cells):
    # four gates at 0.64 um, 0.145 um of diffusion past the outer contacts,
    # 0.34 um to the ring (1.765 um, drawn on the 10 nm grid at 1.77 um),
    # a 0.29 um tap, then psdm (0.125 um) for n or nwell (0.18 um) for p
    diffusion = 2 * 640 + 85 + 60
    ring = 1770 + 290
    assert diffusion + 340 <= 1770 < diffusion + 340 + 10
    assert width(cells["matched_pair_cc_n"]) == 2 * (ring + 125)
    assert width(cells["matched_pair_cc_p"]) == 2 * (ring + 180)

# ----------------------------------------------------------------------------
# test_row_decoder.py    Row decoder netlist, floorplan, tracks and abutment
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from netlist_text import devices, instances, ports
from severn import layout, params, plan
from severn.layout import bitcell, row_decoder
from severn.layout.canvas import Canvas
from severn.layout.route import M2_WIRE, VIA1
from severn.params import COLUMN, RowDecoder
from severn.tech import rule
from shapes import labels, piece_under

CELL = params.CELLS["row_decoder"]
ROW = bitcell.plan(params.Bitcell())
RAIL = COLUMN.nm("rail_width") // 2
TRACK_PITCH = M2_WIRE + rule("m2_space")
DECK = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
CONTROL = ("WLEN_L", "WLENB_L", "CLKF", "PCH", "WLENB_R", "WLEN_R")
ADDRESS = tuple(f"{net}{bit}" for bit in range(params.ROW_BITS) for net in ("A", "AB"))


@pytest.fixture(scope="module")
def canvas():
    return layout.build("row_decoder")


@pytest.fixture(scope="module")
def width(canvas):
    return canvas.plan.width


# ----------------------------------- abutment -------------------------------

def abutted(cell, name="abutted"):
    """bitcell | row decoder | bitcell in two rows mirrored about their VDD
    rail, with the address tracks over both rows as the column will draw
    them: row 0 takes each bit's A, row 1 its AB."""
    canvas = Canvas(name)
    unit = canvas.child("bitcell_unit")
    cell_plan = bitcell.draw(unit, params.Bitcell())
    row = canvas.child("row_decoder_unit")
    width = row_decoder.draw(row, cell).width
    height, half = cell_plan.height, cell_plan.half_width
    for mirrored in (False, True):
        for x, target in ((-half, unit), (0, row), (width + half, unit)):
            trans = db.Trans(db.Trans.M0, x, 2 * height) if mirrored else db.Trans(x, 0)
            canvas.cell.insert(db.CellInstArray(target.cell.cell_index(), trans))

    tracks, y = row_decoder.tracks(cell), row_decoder.stub_y(cell)
    for bit in range(params.ROW_BITS):
        for net, row_y in ((f"A{bit}", y), (f"AB{bit}", 2 * height - y)):
            x = tracks[net]
            canvas.box("met2", x - M2_WIRE // 2, 0, x + M2_WIRE // 2, 2 * height)
            canvas.square("via", x, row_y, VIA1)
    canvas.cell.flatten(True)
    return canvas


def kit_deck(gds, folder):
    """Markers of the kit's KLayout deck on gds, by rule."""
    assert shutil.which("klayout"), "klayout is not on PATH"
    report = folder / "drc.lyrdb"
    run = subprocess.run(["klayout", "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}",
                          "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = {}
    for item in ET.parse(report).getroot().iter("item"):
        rule_name = item.find("category").text.strip("'")
        found[rule_name] = found.get(rule_name, 0) + 1
    return found


def test_abutted_rows_pass_the_kits_deck(tmp_path):
    gds = tmp_path / "abutted.gds"
    abutted(CELL).write(gds)
    assert kit_deck(gds, tmp_path) == {}


def test_deck_sees_a_met1_sliver_at_the_boundary(tmp_path):
    canvas = abutted(CELL, "sliver")
    canvas.box("met1", -300, ROW.wordline[1] + 30, 0, ROW.wordline[1] + 90)
    gds = tmp_path / "sliver.gds"
    canvas.write(gds)
    assert "m1.2" in kit_deck(gds, tmp_path)


# --------------------------------- netlist ----------------------------------

def test_ports(netlists):
    assert ports(netlists["row_decoder"]) == ("row_decoder", list(CELL.ports))


def test_every_finger_is_a_device_on_its_nets(netlists):
    found = devices(netlists["row_decoder"])
    assert {name: nets for name, (nets, _, _) in found.items()} == {
        "xMPRE1": ["NOR", "PCH", "VDD", "VDD"], "xMPRE2": ["NOR", "PCH", "VDD", "VDD"],
        "xMPRE3": ["NOR", "PCH", "VDD", "VDD"], "xMPRE4": ["NOR", "PCH", "VDD", "VDD"],
        "xMPRE5": ["NOR", "PCH", "VDD", "VDD"], "xMPRE6": ["NOR", "PCH", "VDD", "VDD"],
        "xMKEEP": ["NOR", "NORB", "VDD", "VDD"],
        "xMPF1": ["FOOT", "PCH", "VDD", "VDD"], "xMPF2": ["FOOT", "PCH", "VDD", "VDD"],
        "xMA0": ["NOR", "X0", "FOOT", "VSS"], "xMA1": ["NOR", "X1", "FOOT", "VSS"],
        "xMA2": ["NOR", "X2", "FOOT", "VSS"], "xMA3": ["NOR", "X3", "FOOT", "VSS"],
        "xMFOOT1": ["FOOT", "CLKF", "VSS", "VSS"], "xMFOOT2": ["FOOT", "CLKF", "VSS", "VSS"],
        "xMINVN": ["NORB", "NOR", "VSS", "VSS"], "xMINVP": ["NORB", "NOR", "VDD", "VDD"],
        "xMDPL1": ["LWL_L", "NORB", "WLEN_L", "VDD"], "xMDPL2": ["LWL_L", "NORB", "WLEN_L", "VDD"],
        "xMDPL3": ["LWL_L", "NORB", "WLEN_L", "VDD"],
        "xMDNL": ["LWL_L", "NORB", "VSS", "VSS"],
        "xMRNL1": ["LWL_L", "WLENB_L", "VSS", "VSS"], "xMRNL2": ["LWL_L", "WLENB_L", "VSS", "VSS"],
        "xMDPR1": ["LWL_R", "NORB", "WLEN_R", "VDD"], "xMDPR2": ["LWL_R", "NORB", "WLEN_R", "VDD"],
        "xMDPR3": ["LWL_R", "NORB", "WLEN_R", "VDD"],
        "xMDNR": ["LWL_R", "NORB", "VSS", "VSS"],
        "xMRNR1": ["LWL_R", "WLENB_R", "VSS", "VSS"], "xMRNR2": ["LWL_R", "WLENB_R", "VSS", "VSS"],
    }
    assert all(nf == 1 for _, _, nf in found.values())


@pytest.mark.parametrize("prefix, field", [
    ("xMPRE", "precharge_w"), ("xMFOOT", "foot_w"), ("xMINVP", "inverter_p_w"),
    ("xMDPL", "driver_p_w"), ("xMDPR", "driver_p_w"), ("xMKEEP", "keeper_w"), ("xMA0", "address_w"),
    ("xMPF", "foot_precharge_w"), ("xMRNL", "release_n_w"),
])
def test_fingers_add_up_to_the_parameter(netlists, prefix, field):
    found = devices(netlists["row_decoder"])
    widths = [w for name, (_, w, _) in found.items()
              if name == prefix or (name.startswith(prefix) and name[len(prefix):].isdigit())]
    assert sum(widths) == pytest.approx(getattr(CELL, field))


def test_keeper_is_a_long_standard_pfet(netlists):
    keeper = {name: (model, size) for name, _, model, size in instances(netlists["row_decoder"])}["xMKEEP"]
    assert keeper[0] == "sky130_fd_pr__pfet_01v8" and "l='1'" in keeper[1]


@pytest.mark.parametrize("width_um, row, device, expected", [
    (3.0, "p", "pfet_01v8_lvt", plan.Fingers(3, 1000)),
    (1.68, "p", "pfet_01v8_lvt", plan.Fingers(2, 840)),
    (0.84, "low", "pfet_01v8_lvt", plan.Fingers(2, 420)),
    (2.0, "n", "nfet_01v8", plan.Fingers(2, 1000)),
    (0.42, "release", "nfet_01v8", plan.Fingers(1, 420)),
])
def test_fingers_rule(width_um, row, device, expected):
    assert plan.decoder_fingers(width_um, row, device, "w") == expected


@pytest.mark.parametrize("width_um, row", [(1.0, "low"), (0.5, "low"), (0.47, "release")])
def test_fingers_rule_refuses_what_cannot_split(width_um, row):
    with pytest.raises(ValueError, match="does not split"):
        plan.decoder_fingers(width_um, row, "pfet_01v8_lvt", "w")


# --------------------------------- floorplan --------------------------------

def test_footprint_is_the_bitcell_row(canvas, width):
    box = canvas.cell.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, width, ROW.height)
    assert layout.footprint("row_decoder")[1] == pytest.approx(ROW.height / 1000)


@pytest.mark.parametrize("net, bottom", [("VSS", 0), ("VDD", ROW.height - RAIL)])
def test_rails_sit_on_the_edges_as_in_the_bitcell(canvas, width, net, bottom):
    layer, point = labels(canvas)[net]
    piece = piece_under(canvas, layer, point).bbox()
    assert (layer, piece.left, piece.bottom, piece.right, piece.top) == ("met1", 0, bottom, width, bottom + RAIL)


@pytest.mark.parametrize("net, side", [("LWL_L", "left"), ("LWL_R", "right")])
def test_word_line_meets_the_bitcells_at_its_edge(canvas, width, net, side):
    """At the edge, met1 holds the two rails and the word line, which lies
    at exactly the bitcell's word line and is labelled."""
    x = 0 if side == "left" else width - 10
    edge = canvas.region("met1") & db.Region(db.Box(x, 0, x + 10, ROW.height))
    expected = db.Region()
    for bottom, top in ((0, RAIL), ROW.wordline, (ROW.height - RAIL, ROW.height)):
        expected.insert(db.Box(x, bottom, x + 10, top))
    assert (edge ^ expected).is_empty()
    layer, point = labels(canvas)[net]
    assert layer == "met1" and ROW.wordline[0] < point.y < ROW.wordline[1]
    assert piece_under(canvas, "met1", point).bbox().contains(db.Point(x, point.y))


def test_n_devices_by_vss_and_p_devices_in_one_nwell_by_vdd(canvas, width):
    well = canvas.region("nwell")
    assert well.count() == 1 and well.bbox() == db.Box(0, canvas.plan.floor.nwell, width, ROW.height)
    n_diff = canvas.region("diff") & canvas.region("nsdm")
    p_diff = canvas.region("diff") & canvas.region("psdm")
    assert (n_diff & well).is_empty() and (p_diff - well).is_empty()
    assert n_diff.bbox().top < well.bbox().bottom < p_diff.bbox().bottom


def test_both_wells_are_tied_under_their_rails(canvas):
    well, taps = canvas.region("nwell"), canvas.region("tap")
    assert (taps & well).bbox().top > ROW.height - 2 * RAIL
    assert (taps - well).bbox().bottom < RAIL


def test_every_port_is_labelled_on_its_metal(canvas):
    found = labels(canvas)
    for port in CELL.ports:
        layer, point = found[port]
        assert layer in ("met1", "met2")
        assert piece_under(canvas, layer, point) is not None


# --------------------------------- devices ----------------------------------

def connectivity(canvas):
    """Nets of the drawn layers, with source and drain cut from the gates."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(canvas.layout, canvas.cell, []))
    layers = {name: l2n.make_layer(canvas.index(name), name)
              for name in ("diff", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")}
    strips = layers["diff"] - layers["poly"]
    l2n.register(strips, "strips")
    chain = [strips] + [layers[name] for name in ("licon1", "li1", "mcon", "met1", "via", "met2")]
    for lower, upper in zip(chain, chain[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(layers["poly"])
    l2n.connect(layers["poly"], layers["licon1"])
    l2n.connect(layers["met2"])
    l2n.extract_netlist()
    return l2n, strips, layers


def test_every_finger_is_a_gate_in_the_layout(canvas, netlists):
    gates = canvas.region("diff") & canvas.region("poly")
    assert gates.count() == len(devices(netlists["row_decoder"]))


def test_foot_precharge_ties_foot_to_vdd_on_pch(canvas):
    """MPF's strips sit on the foot's drain and on the VDD rail, and its
    gate on the PCH track."""
    p, f = canvas.plan, canvas.plan.floor
    l2n, strips, layers = connectivity(canvas)
    low_y, n_y = (f.low[0] + f.low[1]) // 2, (f.n[0] + f.n[1]) // 2

    def net(layer, x, y):
        found = l2n.probe_net(layer, db.Point(x, y))
        assert found is not None, (x, y)
        return found.cluster_id

    mpf = p.foot_precharge
    drain = mpf.strips[mpf.nets.index("FOOT")]
    source = mpf.strips[mpf.nets.index("VDD")]
    foot_drain = p.foot.strips[p.foot.nets.index("FOOT")]
    assert net(strips, drain, low_y) == net(strips, foot_drain, n_y)
    assert net(strips, source, low_y) == net(layers["met1"], p.width // 2, ROW.height - RAIL // 2)
    assert net(strips, drain, low_y) != net(strips, source, low_y)
    pch = row_decoder.tracks(CELL)["PCH"]
    assert net(layers["poly"], mpf.gates[0], low_y) == net(layers["met2"], pch, ROW.height // 2)
    assert net(layers["poly"], mpf.gates[0], low_y) == net(layers["poly"], p.precharge.gates[0], low_y)


# ---------------------------------- tracks ----------------------------------

def test_fourteen_tracks_in_their_order():
    found = row_decoder.tracks(CELL)
    assert list(found) == ["WLEN_L", "WLENB_L", "CLKF", "PCH", *ADDRESS, "WLENB_R", "WLEN_R"]
    xs = list(found.values())
    assert all(b - a >= TRACK_PITCH for a, b in zip(xs, xs[1:]))


def test_address_tracks_sit_at_the_met2_pitch():
    xs = [row_decoder.tracks(CELL)[net] for net in ADDRESS]
    assert [b - a for a, b in zip(xs, xs[1:])] == [TRACK_PITCH] * (len(xs) - 1)


@pytest.mark.parametrize("net", CONTROL)
def test_control_track_runs_the_full_height_alone(canvas, net):
    x = row_decoder.tracks(CELL)[net]
    track = db.Region(db.Box(x - M2_WIRE // 2, 0, x + M2_WIRE // 2, ROW.height))
    assert (track - canvas.region("met2")).is_empty()
    for y in (0, ROW.height - 10):
        end = canvas.region("met2") & db.Region(db.Box(x - TRACK_PITCH, y, x + TRACK_PITCH, y + 10))
        assert (end ^ (track & db.Region(db.Box(x - M2_WIRE, y, x + M2_WIRE, y + 10)))).is_empty()
    layer, point = labels(canvas)[net]
    assert (layer, point.x) == ("met2", x)


def test_address_region_is_free_of_met2(canvas):
    found = row_decoder.tracks(CELL)
    left = found["A0"] - M2_WIRE // 2 - rule("m2_space")
    right = found[f"AB{params.ROW_BITS - 1}"] + M2_WIRE // 2 + rule("m2_space")
    assert (canvas.region("met2") & db.Region(db.Box(left, 0, right, ROW.height))).is_empty()


@pytest.mark.parametrize("bit", range(params.ROW_BITS))
def test_stub_takes_a_via_at_either_track(canvas, bit):
    found, y = row_decoder.tracks(CELL), row_decoder.stub_y(CELL)
    landing = (VIA1 // 2 + rule("m1_enclose_via"), VIA1 // 2 + rule("m1_enclose_via_one"))
    pieces = []
    for net in (f"A{bit}", f"AB{bit}"):
        x = found[net]
        via = db.Region(db.Box(x - landing[0], y - landing[1], x + landing[0], y + landing[1]))
        assert (via - canvas.region("met1")).is_empty()
        pieces.append(piece_under(canvas, "met1", db.Point(x, y)))
    assert pieces[0] == pieces[1]
    assert row_decoder.stub(CELL, bit) == (pieces[0].bbox().left, pieces[0].bbox().right)
    layer, point = labels(canvas)[f"X{bit}"]
    assert layer == "met1" and piece_under(canvas, "met1", point) == pieces[0]


def test_stubs_are_separate_and_hold_their_gate_contacts(canvas):
    gate_contacts = canvas.region("licon1") & canvas.region("poly")
    y = row_decoder.stub_y(CELL)
    pieces = [piece_under(canvas, "met1", db.Point(row_decoder.tracks(CELL)[f"A{bit}"], y))
              for bit in range(params.ROW_BITS)]
    assert len({piece.bbox().left for piece in pieces}) == params.ROW_BITS
    for piece in pieces:
        assert (gate_contacts & db.Region(piece)).count() == 1


# ----------------------------------- sizes ----------------------------------

@pytest.mark.parametrize("change", [
    dict(driver_p_w=4.0), dict(foot_w=3.0), dict(foot_w=1.5), dict(inverter_p_w=2.52, inverter_n_w=1.68),
    dict(driver_n_w=2.0), dict(release_n_w=0.84), dict(precharge_w=1.26), dict(address_w=0.84),
    dict(foot_precharge_w=0.84),
])
def test_other_sizes_draw_at_the_row_height(change):
    canvas = row_decoder.build("sized", RowDecoder(**change))
    box = canvas.cell.bbox()
    assert (box.bottom, box.top) == (0, ROW.height)
    assert row_decoder.tracks(RowDecoder(**change))["WLEN_R"] == box.right - row_decoder.tracks(CELL)["WLEN_L"]


def test_four_driver_fingers_pass_the_kits_deck(tmp_path):
    gds = tmp_path / "four.gds"
    abutted(RowDecoder(driver_p_w=4.0, foot_w=1.5)).write(gds)
    assert kit_deck(gds, tmp_path) == {}


@pytest.mark.parametrize("change, message", [
    (dict(address_w=0.41), "below the nfet_01v8 minimum"),
    (dict(precharge_w=0.845), "finer than 1 nm|multiple of 10 nm"),
    (dict(n_l=0.155), "multiple of 10 nm"),
    (dict(keeper_l=0.15), "not weak"),
    (dict(p_device="nfet_01v8_lvt"), "must be a p device"),
    (dict(keeper_device="pfet_nokit"), "unknown device"),
])
def test_garbled_row_decoder_fails(change, message):
    with pytest.raises(ValueError, match=message):
        RowDecoder(**change)


@pytest.mark.parametrize("change, message", [
    (dict(address_w=1.2), "each address device is one finger"),
    (dict(keeper_w=0.5), "does not split"),
    (dict(precharge_w=1.0), "does not split"),
    (dict(driver_n_w=4.0), "shares a pfet's gate"),
    (dict(inverter_n_w=3.0), "shares a pfet's gate"),
])
def test_sizes_that_do_not_fit_the_row_fail(change, message):
    with pytest.raises(ValueError, match=message):
        row_decoder.plan(RowDecoder(**change))

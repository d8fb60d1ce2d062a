# ----------------------------------------------------------------------------
# test_schematic.py    Hdl21 netlists of every cell
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from netlist_text import instances, ports
from severn import params


@pytest.mark.parametrize("name", [n for n, c in params.CELLS.items() if isinstance(c, params.MatchedPair)])
def test_pair_ports_and_devices(netlists, name):
    text = netlists[name]
    pair = params.CELLS[name]
    assert ports(text) == (name, ["DA", "DB", "GA", "GB", "S", pair.rail])

    found = {n: (nets, model, size) for n, nets, model, size in instances(text)}
    model = "sky130_fd_pr__" + pair.device
    assert found["xMA"][:2] == (["DA", "GA", "S", pair.rail], model)
    assert found["xMB"][:2] == (["DB", "GB", "S", pair.rail], model)
    assert f"w='{pair.w * pair.fingers:g}'" in found["xMA"][2]
    assert f"l='{pair.l:g}'" in found["xMA"][2]


def test_common_centroid_dummies_sit_on_the_drains(netlists):
    found = {n: nets for n, nets, _, _ in instances(netlists["matched_pair_cc_n"])}
    assert found["xMDUMDA"] == ["DA", "VSS", "DA", "VSS"]
    assert found["xMDUMDB"] == ["DB", "VSS", "DB", "VSS"]


def test_interdigitated_dummies_sit_on_drain_a(netlists):
    found = {n: (nets, size) for n, nets, _, size in instances(netlists["matched_pair_id_n"])}
    assert set(found) == {"xMA", "xMB", "xMDUMDA"}
    assert found["xMDUMDA"][0] == ["DA", "VSS", "DA", "VSS"]
    assert "w='2'" in found["xMDUMDA"][1] and "nf='2'" in found["xMDUMDA"][1]


@pytest.mark.parametrize("name, rail", [("guard_ring_ptap", "VSS"), ("guard_ring_ntap", "VDD")])
def test_ring_has_one_port_and_no_device(netlists, name, rail):
    assert ports(netlists[name]) == (name, [rail])
    assert instances(netlists[name]) == []


def test_instances_parser_reads_a_sample():
    sample = (Path(__file__).parent / "cases" / "pair_sample.spice").read_text()
    (name, nets, model, size), = instances(sample)
    assert (name, nets, model) == ("xMA", ["DA", "GA", "S", "VSS"], "sky130_fd_pr__nfet_01v8_lvt")


def test_instances_parser_rejects_a_garbled_sample():
    with pytest.raises(IndexError):
        instances("xMA\n+ DA GA S VSS\n")

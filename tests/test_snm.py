# ----------------------------------------------------------------------------
# test_snm.py    Noise margin squares, curves and write trip
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from severn.checks import margins, snm

CASES = Path(__file__).parent / "cases"
VDD = 1.2
GRID = np.linspace(0, VDD, 1201)
METHODS = [snm.seevinck, snm.direct]


def inverter(vin, start, end):
    """Ideal inverter: VDD up to start, 0 from end, straight between."""
    return np.interp(vin, [0, start, end, VDD], [VDD, VDD, 0, 0])


def butterfly(right, left):
    """right drives QB from Q, left drives Q from QB."""
    return (GRID, inverter(GRID, *right)), (inverter(GRID, *left), GRID)


# ------------------------------ synthetic curves ----------------------------

@pytest.mark.parametrize("method", METHODS)
def test_symmetric_inverters(method):
    # both lobes are the corner square up to the 0.4 V edge of the flat part
    low, high = method(*butterfly((0.4, 0.8), (0.4, 0.8)))
    assert low == pytest.approx(0.400, abs=1e-6)
    assert high == pytest.approx(0.400, abs=1e-6)


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("right, left, lobes", [
    ((0.35, 0.55), (0.65, 0.85), (0.35, 0.65)),
    ((0.65, 0.85), (0.35, 0.55), (0.65, 0.35)),
])
def test_unequal_lobes_in_either_order(method, right, left, lobes):
    # Q low lobe min(a_right, VDD - b_left), Q high lobe min(VDD - b_right, a_left)
    found = method(*butterfly(right, left))
    assert found == pytest.approx(lobes, abs=1e-6)
    assert min(found) == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("edge, limit", [(0.349, 0.350), (0.199, 0.200)])
def test_just_under_the_hold_and_read_limits(method, edge, limit):
    found = min(method(*butterfly((edge, VDD - edge), (edge, VDD - edge))))
    assert limit - 0.0011 < found < limit


@pytest.mark.parametrize("method", METHODS)
@pytest.mark.parametrize("right", [(0.25, 0.35), None])
def test_single_stable_point_has_no_margin(method, right):
    # the left inverter never pulls Q under 0.5 V, so only Q high is stable
    left = np.interp(GRID, [0, VDD], [VDD, 0.5])
    forward = (GRID, inverter(GRID, *right) if right else VDD - 0.5 * GRID)
    assert min(method(forward, (left, GRID))) <= 1e-6


def test_folded_curve_is_refused():
    forward, backward = butterfly((0.4, 0.8), (0.4, 0.8))
    folded = (forward[0], np.where(GRID > 0.6, VDD, forward[1]))
    with pytest.raises(snm.Garbled):
        snm.seevinck(folded, backward)


# ---------------------------- bench read butterfly --------------------------

def test_two_methods_agree_on_the_bench_read_butterfly():
    curves = []
    for forced in ("q", "qb"):
        table = snm.read_table(CASES / f"read_butterfly_tt_{forced}.txt", ["v(q)", "v(qb)"])
        curves.append((table["v(q)"], table["v(qb)"]))
    rotated, searched = min(snm.seevinck(*curves)), min(snm.direct(*curves))
    # tt schematic, 1 mV sweep: 296.08 mV by both
    assert rotated == pytest.approx(0.29608, abs=0.0005)
    assert abs(rotated - searched) < 0.002


# ------------------------------ missing, garbled ----------------------------

def test_missing_curve_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        snm.read_table(tmp_path / "read_q.txt", ["v(q)", "v(qb)"])


def rows(count):
    return "".join(f" {v:.4e} {v:.4e} {VDD - v:.4e}\n" for v in np.linspace(0, VDD, count))


@pytest.mark.parametrize("text", [
    "",
    " v-sweep v(q)\n" + rows(20).replace(" 0.0000e+00\n", "\n"),
    " v-sweep v(q) v(qb)\n" + rows(20).replace("6.3158e-02", "6.3l58e-02", 1),
    " v-sweep v(q) v(qb)\n" + rows(20).replace("1.2000e+00", "nan", 1),
    " v-sweep v(q) v(qb)\n" + rows(20).splitlines()[0] + "\n 1.0e-01 1.0e-01\n",
    " v-sweep v(q) v(qb)\n" + rows(5),
])
def test_garbled_curve_fails(tmp_path, text):
    path = tmp_path / "read_q.txt"
    path.write_text(text)
    with pytest.raises(snm.Garbled):
        snm.read_table(path, ["v(q)", "v(qb)"])


# -------------------------------- write trip --------------------------------

def write_curve(trip):
    time = np.linspace(0, 1e-6, 2001)
    bitline = VDD * (1 - time / 1e-6)
    stored = np.where(bitline > trip, VDD, 0.0)
    return time, bitline, stored, VDD - stored


def test_write_trip_just_under_the_limit():
    found = margins.write_trip(*write_curve(0.149), start=0)
    assert 0.1485 < found < 0.150


def test_cell_that_never_flips_fails():
    time, bitline, stored, other = write_curve(-1.0)
    with pytest.raises(margins.SimulationFailed, match="did not flip"):
        margins.write_trip(time, bitline, stored, other, start=0)


def test_cell_that_lost_its_one_fails():
    time, bitline, stored, other = write_curve(0.3)
    with pytest.raises(margins.SimulationFailed, match="did not hold"):
        margins.write_trip(time, bitline, other, stored, start=0)


# ------------------------------- storage nets -------------------------------

CELL = """.subckt cell BL BLB WL VDD VSS
xA BL WL Q VSS sky130_fd_pr__nfet_01v8 w='0.55' l='0.15'
xB Q QB VSS VSS sky130_fd_pr__nfet_01v8 w='1.26'
+ l='0.15'
xC Q QB VDD VDD sky130_fd_pr__pfet_01v8 w='0.42' l='0.15'
xD BLB WL QB VSS sky130_fd_pr__nfet_01v8 w='0.55' l='0.15'
xE QB Q VSS VSS sky130_fd_pr__nfet_01v8 w='1.26' l='0.15'
xF QB Q VDD VDD sky130_fd_pr__pfet_01v8 w='0.42' l='0.15'
.ends cell
"""


def test_storage_nets_of_a_6t_cell():
    ports, body = margins.subcircuit(CELL, "cell")
    assert margins.storage_nets(ports, body) == {"BL": "Q", "BLB": "QB"}
    probed = margins.probed("cell", ports, body, {"BL": "Q", "BLB": "QB"}, "cell_probed")
    assert probed.splitlines()[1] == ".subckt cell_probed BL BLB WL VDD VSS Q QB"


@pytest.mark.parametrize("old, new", [
    ("xD BLB WL QB", "xD BLB VDD QB"),        # one access device not on WL
    ("xF QB Q VDD", "xF QB VDD VDD"),         # QB's inverter lost its p device
    ("xE QB Q VSS", "xE QC Q VSS"),           # a third net behind no inverter
])
def test_a_cell_without_two_storage_nets_is_refused(old, new):
    ports, body = margins.subcircuit(CELL.replace(old, new), "cell")
    with pytest.raises(margins.NotABitcell):
        margins.storage_nets(ports, body)


def test_missing_subcircuit_is_refused():
    with pytest.raises(margins.NotABitcell):
        margins.subcircuit(CELL, "bitcell")

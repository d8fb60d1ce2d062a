# ----------------------------------------------------------------------------
# test_write_bench.py    Storage nets, start check and figures of the write bench
# ----------------------------------------------------------------------------

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from severn.checks import junction

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "benches" / "write.py"

spec = importlib.util.spec_from_file_location("write_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
COLUMN = (CASES / "write_column.spice").read_text()
BITCELL = COLUMN.split(".subckt precharge")[0]


# ------------------------------ storage nets --------------------------------

def test_storage_nets_are_found_from_the_devices():
    assert bench.storage_nets(COLUMN) == ("a_n330_80#", "a_330_80#")


def test_ports_out_of_the_schematic_order_are_refused():
    # the deck connects the column by position, so a cell whose ports are
    # not in the schematic's order would join BL to the cell's BLB
    swapped = COLUMN.replace(".subckt bitcell BL BLB WL", ".subckt bitcell BLB BL WL")
    with pytest.raises(bench.BenchError, match="not BL BLB WL VDD VSS"):
        bench.storage_nets(swapped)


def test_hdl21_netlist_with_quoted_expressions():
    text = ("* one storage side in the Hdl21 layout\n.SUBCKT bitcell\n+ BL BLB WL VDD VSS\n")
    for name, nets, model in (("MPGL", "BL WL Q VSS", "n"), ("MPDL", "Q QB VSS VSS", "n"),
                              ("MPUL", "Q QB VDD VDD", "p"), ("MPGR", "BLB WL QB VSS", "n"),
                              ("MPDR", "QB Q VSS VSS", "n"), ("MPUR", "QB Q VDD VDD", "p")):
        text += (f"x{name}\n+ {nets}\n+ sky130_fd_pr__{model}fet_01v8\n"
                 "+ w='0.55' l='0.15' ad='int((nf+1)/2) * w/nf * 0.29' m='1'\n\n")
    assert bench.storage_nets(text + ".ENDS\n") == ("q", "qb")


@pytest.mark.parametrize("case", ["write_garbled.spice", "write_no_bitcell.spice"])
def test_unreadable_netlists_are_refused(case):
    with pytest.raises(bench.BenchError):
        bench.storage_nets((CASES / case).read_text())


@pytest.mark.parametrize("old, new", [
    ("X4 a_n330_80# WL BL VSS", "X4 a_n330_80# WL"),                     # line cut short
    ("X4 a_n330_80# WL BL VSS", "X4 a_n330_80# VDD BL VSS"),             # no access device on BL
    ("X3 BLB WL a_330_80# VSS", "X3 BLB WL a_n330_80# VSS"),             # both sides on one net
    ("X1 VSS a_330_80# a_n330_80# VSS", "X1 VSS VSS a_n330_80# VSS"),    # one side not cross-coupled
    (".subckt bitcell BL BLB WL VDD VSS", ".subckt bitcell BL BLB WL VDD"),
    (".ends bitcell", ""),
])
def test_broken_bitcells_are_refused(old, new):
    assert old in BITCELL
    with pytest.raises(bench.BenchError):
        bench.storage_nets(BITCELL.replace(old, new))


def test_script_exits_non_zero_without_a_bitcell(tmp_path):
    netlist = CASES / "write_no_bitcell.spice"
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(netlist), SIGNOFF_VDD=str(VDD))
    run = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "no subcircuit bitcell" in run.stderr
    assert not (tmp_path / "write.sp").exists()


# --------------------------------- column -----------------------------------

def test_written_cells_start_at_the_complement_and_the_rest_alternate():
    bits = bench.initial_bits()
    assert len(bits) == bench.ROWS
    assert bits[bench.WRITE_ZERO] == 1 and bits[bench.WRITE_ONE] == 0
    assert all(bits[row] != bits[row + 1] for row in range(bench.ROWS - 1))


def test_column_holds_an_initial_condition_on_every_storage_node():
    text = bench.column("q", "qb", VDD)
    for row, bit in bench.initial_bits().items():
        high, low = ("q", "qb") if bit else ("qb", "q")
        assert f".ic v(xcell{row}.{high})=1.2 v(xcell{row}.{low})=0" in text
    assert text.count("bitcell\n") == bench.ROWS
    assert text.count(" 0 0\n") == bench.ROWS - 2


# ------------------------------- start check --------------------------------

def start_vectors(shift=0.0, node=None):
    """A first time point with every node on its rail, one of them moved."""
    rails = bench.intended(bench.initial_bits(), "q", "qb")
    vectors = {name: [VDD * bit] for name, bit in rails.items()}
    if node:
        vectors[node] = [vectors[node][0] + shift]
    return vectors


HIGH = f"xcell{bench.WRITE_ZERO}.q"
LOW = f"xcell{bench.WRITE_ZERO}.qb"


@pytest.mark.parametrize("node, shift", [(HIGH, -0.119), (LOW, 0.119)])
def test_start_just_inside_ten_percent_passes(node, shift):
    bench.check_start(start_vectors(shift, node), [], "q", "qb", VDD)


@pytest.mark.parametrize("node, shift", [(HIGH, -0.121), (LOW, 0.121)])
def test_start_just_outside_ten_percent_fails(node, shift):
    with pytest.raises(bench.BenchError, match=node):
        bench.check_start(start_vectors(shift, node), [], "q", "qb", VDD)


def test_start_with_a_node_missing_from_the_results_fails():
    vectors = start_vectors()
    del vectors[LOW]
    with pytest.raises(bench.BenchError, match="not in the results"):
        bench.check_start(vectors, [], "q", "qb", VDD)


def test_start_fails_on_a_dropped_initial_condition():
    with pytest.raises(bench.BenchError, match="non-existent"):
        bench.check_start(start_vectors(), ["Warning : IC on non-existent node - xcel3.q, ignored"],
                          "q", "qb", VDD)


# ------------------------------ worst figures -------------------------------

@pytest.mark.parametrize("figures", [{"a": 0.2, "b": 0.3}, {"a": 0.3, "b": 0.2}])
def test_worst_is_the_larger_in_either_order(figures):
    assert bench.worst(figures) == 0.3


def ramp(time, start, end, before, after):
    """A wave at before that moves linearly to after between start and end."""
    wave = []
    for t in time:
        share = min(max((t - start) / (end - start), 0.0), 1.0)
        wave.append(before + share * (after - before))
    return wave


def pulse(time, edges):
    """0 to VDD and back at each pair of 50 ps edges."""
    wave = [0.0] * len(time)
    for rise, fall in edges:
        up = ramp(time, rise, rise + 50e-12, 0.0, VDD)
        down = ramp(time, fall, fall + 50e-12, 0.0, -VDD)
        wave = [w + a + b for w, a, b in zip(wave, up, down)]
    return wave


def dip(time, start, level):
    """A bitline pulled from level to 0 in 200 ps from start, and back to
    level while PCHB is low."""
    down = ramp(time, start, start + 200e-12, level, 0.0)
    up = ramp(time, start + 1.3e-9, start + 1.8e-9, 0.0, level)
    return [a + b for a, b in zip(down, up)]


def column_run(zero_flip, one_flip, bl_sag, blb_sag):
    """Waves of the deck's two cycles, the written cells flipping after the
    word line's 50 % point by the times given."""
    time = [k * 5e-12 for k in range(1601)]
    vectors = {"time": time,
               "wlzero": pulse(time, [(1.2e-9, 2.2e-9)]),
               "wlone": pulse(time, [(5.2e-9, 6.2e-9)]),
               "pchb": [VDD - v for v in pulse(time, [(0.0, 1.0e-9), (2.45e-9, 3.5e-9),
                                                      (4.0e-9, 5.0e-9), (6.45e-9, 7.5e-9)])],
               "bl": dip(time, 1.225e-9, VDD - bl_sag), "blb": dip(time, 5.225e-9, VDD - blb_sag)}
    for row, bit in bench.initial_bits().items():
        vectors[f"xcell{row}.q"] = [VDD * bit] * len(time)
        vectors[f"xcell{row}.qb"] = [VDD * (1 - bit)] * len(time)
    for row, flip, bit in ((bench.WRITE_ZERO, 1.225e-9 + zero_flip, 0), (bench.WRITE_ONE, 5.225e-9 + one_flip, 1)):
        vectors[f"xcell{row}.q"] = ramp(time, flip - 20e-12, flip + 20e-12, VDD * (1 - bit), VDD * bit)
        vectors[f"xcell{row}.qb"] = ramp(time, flip - 20e-12, flip + 20e-12, VDD * bit, VDD * (1 - bit))
    return vectors


@pytest.mark.parametrize("zero, one", [(0.2e-9, 0.3e-9), (0.3e-9, 0.2e-9)])
def test_write_time_is_the_slower_polarity_in_either_order(zero, one):
    figures = bench.measure(column_run(zero, one, 0.004, 0.004), "q", "qb", VDD)
    assert figures["fall_zero_ns"] == pytest.approx(0.1, abs=1e-3)
    assert figures["fall_one_ns"] == pytest.approx(0.1, abs=1e-3)
    assert figures["write_zero_ns"] == pytest.approx(zero * 1e9, abs=1e-3)
    assert figures["write_one_ns"] == pytest.approx(one * 1e9, abs=1e-3)
    assert figures["write_time_ns"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("bl, blb", [(0.004, 0.007), (0.007, 0.004)])
def test_restore_is_the_lower_bitline_in_either_order(bl, blb):
    figures = bench.measure(column_run(0.2e-9, 0.2e-9, bl, blb), "q", "qb", VDD)
    assert figures["restore_zero_mv"] == figures["restore_one_mv"] == figures["restore_mv"]
    assert figures["restore_mv"] == pytest.approx(7.0)


def test_a_cell_that_is_not_written_fails():
    vectors = column_run(0.2e-9, 0.2e-9, 0.004, 0.004)
    row = bench.WRITE_ONE
    vectors[f"xcell{row}.q"], vectors[f"xcell{row}.qb"] = [0.0] * 1601, [VDD] * 1601
    with pytest.raises(bench.BenchError, match=f"cell {row} was not written"):
        bench.measure(vectors, "q", "qb", VDD)


def test_a_disturbed_idle_cell_fails():
    vectors = column_run(0.2e-9, 0.2e-9, 0.004, 0.004)
    vectors["xcell3.q"] = [0.6] * 1601
    with pytest.raises(bench.BenchError, match="xcell3.q"):
        bench.measure(vectors, "q", "qb", VDD)


# ------------------------------ hand estimate -------------------------------

def test_bitline_capacitance_by_hand():
    # bitcell: 84 aF of wiring, and X4's source (as 0.2, ps 1.8, w 0.55)
    cell = 0.084 + 0.2 * 1.35 + 1.25 * 0.0367 + 0.55 * (0.238 + 0.245)
    # precharge: two p drains (ad 0.25, pd 2.0) of w 0.84 and 0.42
    precharge = sum(0.25 * 0.741 + (2.0 - w) * 0.0989 + w * (0.239 + 0.0525) for w in (0.84, 0.42))
    # write driver: one n drain (ad 0.3, pd 2.6, w 1.0)
    driver = 0.3 * 1.35 + 1.6 * 0.0367 + 1.0 * (0.238 + 0.245)
    assert bench.bitline_capacitance(COLUMN) == pytest.approx(16 * cell + precharge + driver)


def test_netlister_size_expressions_are_evaluated():
    size = junction.parameters("xMPGL BL WL Q VSS sky130_fd_pr__nfet_01v8 w='0.55' nf='1' "
                               "ad='int((nf+1)/2) * w/nf * 0.29' pd='2*int((nf+1)/2) * (w/nf + 0.29)'")
    assert size["ad"] == pytest.approx(0.1595) and size["pd"] == pytest.approx(1.68)


def test_a_bitline_device_without_its_area_is_refused():
    with pytest.raises(bench.BenchError, match="no w, as or ps"):
        bench.bitline_capacitance(COLUMN.replace(" as=0.2 ps=1.8", ""))


# ------------------------------- end to end ---------------------------------

def run_bench(folder, *steps):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(SCRIPT), *steps], env=environment, capture_output=True,
                          text=True, timeout=120)


@pytest.fixture(scope="module")
def schematic_column(netlists, typical_models, tmp_path_factory):
    """The schematic cells of the bench with the kit's tt models."""
    folder = tmp_path_factory.mktemp("write")
    (folder / "header.spice").write_text(f"* tt\n{typical_models}.temp 27\n.param vdd={VDD}\n")
    (folder / "cells.spice").write_text("".join(netlists[name] for name in ("write_driver", "precharge", "bitcell")))
    return folder


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_column_writes_both_polarities_and_meets_the_hand_estimate(schematic_column, tmp_path):
    shutil.copytree(schematic_column, tmp_path, dirs_exist_ok=True)
    run = run_bench(tmp_path, "deck", "measure", "estimate")
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert 0 < found["write_zero_ns"] < 0.5 and 0 < found["write_one_ns"] < 0.5
    assert found["write_time_ns"] == max(found["write_zero_ns"], found["write_one_ns"])
    assert 0 <= found["restore_mv"] < 10

    # The hand estimate models the pulled bitline's fall to VDD / 2. The rest
    # of the write time is the cell flipping through its access device.
    for polarity in ("zero", "one"):
        ratio = found[f"fall_{polarity}_ns"] / found[f"estimate_{polarity}_ns"]
        assert 0.5 < ratio < 2.0, (polarity, ratio)


@pytest.mark.parametrize("old, new, message", [
    ("v(xcell3.q)=1.2 v(xcell3.qb)=0", "v(xcel3.q)=1.2 v(xcel3.qb)=0", "xcell3.q = 0.5"),
    ("v(xcell3.q)=1.2", "v(xcell3.qx)=1.2", "non-existent node - xcell3.qx"),
])
def test_an_initial_condition_on_a_missing_node_fails_the_run(schematic_column, tmp_path, old, new, message):
    shutil.copytree(schematic_column, tmp_path, dirs_exist_ok=True)
    assert run_bench(tmp_path, "deck").returncode == 0
    column = tmp_path / "column.spice"
    assert old in column.read_text()
    column.write_text(column.read_text().replace(old, new))
    run = run_bench(tmp_path, "measure")
    assert run.returncode != 0
    assert "initial conditions not applied" in run.stderr and message in run.stderr
    assert "write_time_ns" not in run.stdout

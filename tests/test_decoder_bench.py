# ----------------------------------------------------------------------------
# test_decoder_bench.py    Nets, figures and failures of the decoder bench
# ----------------------------------------------------------------------------

import importlib.util
import os
import struct
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from severn.checks import decoder, raw

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "benches" / "decoder.py"

spec = importlib.util.spec_from_file_location("decoder_bench", SCRIPT)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = 1.2
ROWS_CASE = (CASES / "decoder_rows.spice").read_text()
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "sram16.toml").read_text())["spec"]}


# --------------------------------- netlist ----------------------------------

def test_nets_are_traced_through_the_row_instances():
    nets = decoder.word_line_nets(ROWS_CASE, "decoder_column", bench.LINES)
    assert nets.nor == tuple(f"xxrow{row}.nor" for row in range(16))
    assert nets.enable == {"L": "wlen_l", "R": "wlen_r"}
    assert nets.precharge == "pch"
    assert len(nets.on_line["lwl_r7"]) == 3


def flat(text):
    """The case as Magic would write it: one flat cell, inner nets joined
    with _, each NOR node under an anonymous name."""
    placed = decoder.flatten(text, "decoder_column")
    ports, _ = bench.margins.subcircuit(text, "decoder_column")

    def renamed(net):
        if net.endswith(".nor"):
            return f"a_{int(net[5:-4]) * 270}_95#"
        return net.replace("xxrow", "XROW").replace(".", "_")

    lines = [".subckt decoder_column " + " ".join(ports)]
    for index, p in enumerate(placed):
        d = p.device
        lines.append(f"X{index} {renamed(d.drain)} {renamed(d.gate)} {renamed(d.source)} {renamed(d.body)} "
                     f"{d.model} {p.parameters}")
    return "\n".join(lines + [".ends decoder_column", ""])


def test_nets_are_traced_in_a_flat_netlist_with_other_names():
    nets = decoder.word_line_nets(flat(ROWS_CASE), "decoder_column", bench.LINES)
    assert nets.nor == tuple(f"a_{row * 270}_95#" for row in range(16))
    assert nets.enable == {"L": "wlen_l", "R": "wlen_r"} and nets.precharge == "pch"


def test_nets_are_traced_in_the_schematic(netlists):
    nets = bench.traced(netlists["decoder_column"])
    assert nets.nor[5] == "xxrow5.nor" and nets.precharge == "pch"


@pytest.mark.parametrize("old, new, message", [
    ("xMPRE NOR PCH VDD VDD", "xMPRE NOR PCH VSS VDD", "precharge device"),
    ("xMDPL LWL_L NORB WLEN_L VDD", "xMDPL LWL_L NORB VDD VDD", "fed from vdd"),
    ("xMDPR LWL_R NORB WLEN_R VDD", "xMDPR LWL_R NOR WLEN_R VDD", "input of the inverter"),
    ("xMINVN NORB NOR VSS VSS", "xMINVN NORB FOOT VSS VSS", "input of the inverter"),
    ("LWL_L5 LWL_R5 VDD VSS row_decoder", "LWL_L5 LWL_R5 VDD VSS row_decoder_x", "no p device drives lwl_l5"),
    ("xMDPL LWL_L NORB WLEN_L VDD sky130_fd_pr__pfet_01v8_lvt w=3", "xMDPL LWL_L NORB WLEN_L", "no p device"),
])
def test_broken_decoders_are_refused(old, new, message):
    assert old in ROWS_CASE
    with pytest.raises(decoder.Unmeasured, match=message):
        decoder.word_line_nets(ROWS_CASE.replace(old, new), "decoder_column", bench.LINES)


def test_two_rows_on_one_nor_node_are_refused():
    shared = ROWS_CASE.replace("LWL_L6 LWL_R6 VDD VSS row_decoder", "LWL_L5 LWL_R6 VDD VSS row_decoder")
    with pytest.raises(decoder.Unmeasured):
        decoder.word_line_nets(shared, "decoder_column", bench.LINES)


def test_ports_out_of_the_schematic_order_are_refused():
    swapped = ROWS_CASE.replace("decoder_column A0 A1", "decoder_column A1 A0")
    with pytest.raises(bench.BenchError, match="not A0 A1"):
        bench.traced(swapped)


# ---------------------------------- words -----------------------------------

def test_every_word_is_run_once_and_every_other_change_flips_all_bits():
    order = bench.words()
    assert sorted(order) == sorted((side, row) for side in "LR" for row in range(16))
    flips = [sum(a != b for a, b in zip(bench.address(old), bench.address(new)))
             for old, new in zip(order, order[1:])]
    assert flips[0::2] == [5] * 16
    assert all(flip >= 1 for flip in flips)
    assert {old[0] != new[0] for old, new in zip(order, order[1:])} == {True, False}


def test_address_is_steady_from_setup_to_hold_and_changes_at_both_edges():
    cycles = len(bench.words())
    starts = [bench.change(k) - bench.EDGE / 2 - bench.rise(k) for k in range(cycles - 1)]
    ends = [bench.rise(k + 1) - bench.change(k) - bench.EDGE / 2 for k in range(cycles - 1)]
    assert min(starts) == pytest.approx(bench.HOLD) and min(ends) == pytest.approx(bench.SETUP)
    assert sum(abs(s - bench.HOLD) < 1e-15 for s in starts) >= 10
    assert sum(abs(e - bench.SETUP) < 1e-15 for e in ends) >= 10


def test_stimulus_holds_a_source_for_clk_and_each_address_bit():
    text = bench.stimulus()
    assert text.count("pwl(") == 5 and "vclk CLK 0 pulse(0 {vdd} 0.9750n" in text


# ----------------------------------- load -----------------------------------

def test_wire_capacitance_by_hand():
    # 40 um of 0.23 um met1: area 25.78 aF/um^2, both edges 40.57 aF/um
    assert bench.wire_capacitance("typ") == pytest.approx((40 * 0.23 * 25.78 + 80 * 40.57) * 1e-18)
    assert bench.wire_capacitance("high") > bench.wire_capacitance("typ") > bench.wire_capacitance("low")


def test_load_spreads_cells_and_wire_over_eight_segments():
    text = bench.load(8e-15, 4e-15)
    assert text.count(" 1.50000f") == 8
    assert text.count("sky130_fd_pr__res_generic_m1 w=0.23 l=5") == 8


def test_wire_is_added_only_to_a_bitcell_without_word_line_capacitors(netlists):
    assert bench.wired((CASES / "write_column.spice").read_text())
    assert not bench.wired(netlists["bitcell"])


def test_charge_deck_sets_every_storage_node():
    text = bench.charge_deck("q", "qb", VDD)
    assert text.count("bitcell\n") == 8
    assert ".ic v(xcell0.qb)=1.2 v(xcell0.q)=0" in text and ".ic v(xcell1.q)=1.2 v(xcell1.qb)=0" in text


# -------------------------------- waveforms ---------------------------------

TIME = np.arange(0, 12e-9 + 1e-15, 5e-12)


def wave(points):
    """Piecewise-linear wave over TIME from (time, value) points."""
    times, values = zip(*points)
    return np.interp(TIME, times, values)


def pulse(rise, fall, high=VDD, edge=50e-12):
    return wave([(0, 0), (rise, 0), (rise + edge, high), (fall, high), (fall + edge, 0), (TIME[-1], 0)])


def three_cycles(lines=("a", "b", "c")):
    """Lead-in to 1 ns, then cycles from 1, 5 and 9 ns to 13 ns."""
    clk = sum(pulse(t - 25e-12, t + 1.975e-9) for t in (1e-9, 5e-9, 9e-9)) + wave([(0, 0), (11.5e-9, 0),
                                                                                  (11.55e-9, VDD), (12e-9, VDD)])
    return decoder.cycles(TIME, clk, VDD, list(lines))


def test_cycles_run_from_rise_to_rise():
    run = three_cycles()
    assert [c.line for c in run] == [None, "a", "b", "c"]
    assert [c.start for c in run[1:]] == pytest.approx([1e-9, 5e-9, 9e-9])


def test_a_run_short_of_the_closing_rise_fails():
    clk = sum(pulse(t - 25e-12, t + 1.975e-9) for t in (1e-9, 5e-9, 9e-9))
    with pytest.raises(decoder.Unmeasured, match="3 times, not 4"):
        decoder.cycles(TIME, clk, VDD, ["a", "b", "c"])


def selected_lines(run, bumps=()):
    """A clean pulse on each cycle's own line, plus (line, at, height) bumps."""
    waves = {name: np.zeros_like(TIME) for name in ("a", "b", "c")}
    for cycle in run[1:]:
        waves[cycle.line] = waves[cycle.line] + pulse(cycle.start + 1.2e-9, cycle.start + 2.6e-9)
    for name, at, height in bumps:
        waves[name] = waves[name] + wave([(0, 0), (at - 0.1e-9, 0), (at, height), (at + 0.1e-9, 0), (TIME[-1], 0)])
    return waves


@pytest.mark.parametrize("first, second", [(0.050, 0.121), (0.121, 0.050)])
def test_glitch_is_the_higher_unselected_line_in_either_order(first, second):
    run = three_cycles()
    waves = selected_lines(run, [("b", 1.5e-9, first), ("c", 1.5e-9, second)])
    (cycle, name), value = decoder.glitch(TIME, waves, run)
    assert value == pytest.approx(0.121) and name == ("b" if first > second else "c")
    assert value * 1e3 > ROWS["lwl_glitch"]["max"]


@pytest.mark.parametrize("early, late", [(0.030, 0.080), (0.080, 0.030)])
def test_glitch_is_the_worst_cycle_in_either_order(early, late):
    run = three_cycles()
    waves = selected_lines(run, [("c", 2.5e-9, early), ("c", 6.5e-9, late)])
    (cycle, name), value = decoder.glitch(TIME, waves, run)
    assert value == pytest.approx(0.080) and cycle == (1 if early > late else 2)


def test_glitch_on_the_falling_clock_edge_and_in_the_lead_in_is_counted():
    run = three_cycles()
    # b high on the falling edge of cycle a, a just before the first rise
    for bump, where in (("b", 3.05e-9), ("a", 0.8e-9)):
        waves = selected_lines(run, [(bump, where, 0.119)])
        assert decoder.glitch(TIME, waves, run)[1] == pytest.approx(0.119)


def test_glitch_never_reads_below_zero():
    run = three_cycles()
    waves = {name: wave_ - 0.01 for name, wave_ in selected_lines(run).items()}
    assert decoder.glitch(TIME, waves, run)[1] == 0.0


@pytest.mark.parametrize("bumps, wrong", [
    ([], {}),
    ([("b", 2e-9, 0.599)], {}),
    ([("b", 2e-9, 0.601)], {1: ["a", "b"]}),          # two lines
    ([("c", 6.5e-9, VDD)], {2: ["b", "c"]}),
])
def test_decode_errors_count_cycles_with_other_lines_above_half(bumps, wrong):
    run = three_cycles()
    found = decoder.decode_errors(TIME, selected_lines(run, bumps), run, VDD / 2)
    assert found == wrong
    assert (len(found) > ROWS["decode_errors"]["max"]) == bool(wrong)


def test_a_cycle_whose_line_stays_low_is_a_decode_error_with_no_width():
    run = three_cycles()
    waves = selected_lines(run)
    waves["b"] = np.zeros_like(TIME)
    assert decoder.decode_errors(TIME, waves, run, VDD / 2) == {2: []}
    delays, widths = decoder.delay_and_width(TIME, waves, run, VDD / 2)
    assert 2 not in delays and widths[2] == 0.0


@pytest.mark.parametrize("first, second", [(1.4e-9, 0.999e-9), (0.999e-9, 1.4e-9)])
def test_width_is_the_narrowest_pulse_in_either_order(first, second):
    run = three_cycles()
    waves = {"a": pulse(2.2e-9, 2.2e-9 + first), "b": pulse(6.2e-9, 6.2e-9 + second),
             "c": pulse(10.2e-9, 11.4e-9)}
    delays, widths = decoder.delay_and_width(TIME, waves, run, VDD / 2)
    cycle, narrowest = decoder.narrowest(widths, "the width")
    assert narrowest == pytest.approx(0.999e-9) and cycle == (1 if first < second else 2)
    assert narrowest * 1e9 < ROWS["wl_width"]["min"]


def test_a_split_pulse_counts_its_narrower_part():
    run = three_cycles()
    waves = selected_lines(run)
    waves["a"] = pulse(2.2e-9, 2.7e-9) + pulse(2.8e-9, 3.6e-9)
    _, widths = decoder.delay_and_width(TIME, waves, run, VDD / 2)
    assert widths[1] == pytest.approx(0.5e-9)


def test_a_line_that_never_falls_fails():
    run = three_cycles()
    waves = selected_lines(run)
    waves["c"] = wave([(0, 0), (10.2e-9, 0), (10.25e-9, VDD), (TIME[-1], VDD)])
    with pytest.raises(decoder.Unmeasured, match="never fell"):
        decoder.delay_and_width(TIME, waves, run, VDD / 2)


@pytest.mark.parametrize("first, second", [(1.2e-9, 1.5e-9), (1.5e-9, 1.2e-9)])
def test_delay_is_the_slower_rise_in_either_order(first, second):
    run = three_cycles()
    waves = {"a": pulse(1e-9 + first - 25e-12, 3.5e-9), "b": pulse(5e-9 + second - 25e-12, 7.5e-9),
             "c": pulse(10.2e-9, 11.4e-9)}
    delays, _ = decoder.delay_and_width(TIME, waves, run, VDD / 2)
    cycle, slowest = decoder.widest(delays, "the delay")
    assert slowest == pytest.approx(1.5e-9) and cycle == (1 if first > second else 2)


def falling(at):
    """A NOR node that falls through VDD / 2 at `at` and is restored at 11.9 ns."""
    return wave([(0, VDD), (at - 25e-12, VDD), (at + 25e-12, 0), (11.9e-9, 0), (11.95e-9, VDD), (TIME[-1], VDD)])


def margin_run(falls, enables):
    """One cycle with line a of row 0; the other rows' NOR nodes fall at
    the times given, and each enable rises at its time."""
    run = three_cycles(("a", "b", "c"))[:2]
    run = run[:1] + [decoder.Cycle(run[1].start, 11e-9, "a")]
    nor = [np.full_like(TIME, VDD)] + [falling(t) for t in falls]
    lines = {side: pulse(t - 25e-12, 10e-9) for side, t in enables.items()}
    return run, nor, lines


@pytest.mark.parametrize("falls", [(1.3e-9, 1.6e-9, 1.4e-9), (1.6e-9, 1.3e-9, 1.4e-9)])
def test_margin_is_taken_from_the_slowest_nor_node_in_either_order(falls):
    run, nor, enables = margin_run(falls, {"L": 1.8e-9, "R": 3.0e-9})
    found = decoder.enable_margin(TIME, nor, enables, run, {"a": 0}, VDD / 2)
    assert found[1] == pytest.approx(0.2e-9)


@pytest.mark.parametrize("enables", [{"L": 1.799e-9, "R": 2.5e-9}, {"L": 2.5e-9, "R": 1.799e-9}])
def test_margin_is_taken_to_the_earliest_enable_in_either_order(enables):
    run, nor, lines = margin_run((1.3e-9, 1.6e-9), enables)
    found = decoder.enable_margin(TIME, nor, lines, run, {"a": 0}, VDD / 2)
    assert found[1] == pytest.approx(0.199e-9)
    assert found[1] * 1e9 < ROWS["wlen_margin"]["min"]


def test_the_selected_row_is_left_out_of_the_margin_and_a_stuck_node_fails_it():
    run, nor, enables = margin_run((1.3e-9, 1.4e-9), {"L": 1.8e-9})
    nor[0] = falling(1.7e-9)
    assert decoder.enable_margin(TIME, nor, enables, run, {"a": 0}, VDD / 2)[1] == pytest.approx(0.4e-9)
    nor[1] = np.full_like(TIME, VDD)
    assert decoder.enable_margin(TIME, nor, enables, run, {"a": 0}, VDD / 2)[1] < 0


def test_no_enable_in_a_cycle_fails_the_margin():
    run, nor, _ = margin_run((1.3e-9,), {})
    with pytest.raises(decoder.Unmeasured, match="no enable"):
        decoder.enable_margin(TIME, nor, {"L": np.zeros_like(TIME)}, run, {"a": 0}, VDD / 2)


@pytest.mark.parametrize("low", [(1.1899, 1.195), (1.195, 1.1899)])
def test_restore_is_the_lowest_nor_node_in_either_order(low):
    run = three_cycles()
    nor = [np.full_like(TIME, level) for level in low]
    found = decoder.restore(TIME, nor, run, VDD)
    assert max(found.values()) == pytest.approx(0.0101)
    assert max(found.values()) * 1e3 > ROWS["nor_restore"]["max"]


@pytest.mark.parametrize("first, second", [(0.004, 0.008), (0.008, 0.004)])
def test_restore_is_the_worst_rise_in_either_order(first, second):
    run = three_cycles()
    node = wave([(0, VDD), (4.9e-9, VDD), (5e-9, VDD - first), (5.1e-9, VDD), (8.9e-9, VDD),
                 (9e-9, VDD - second), (9.1e-9, VDD), (TIME[-1], VDD)])
    cycle, value = decoder.widest(decoder.restore(TIME, [node], run, VDD), "the restore")
    assert value == pytest.approx(0.008) and cycle == (1 if first > second else 2)


def test_mean_current_of_a_supply():
    current = -wave([(0, 100e-6), (6e-9, 100e-6), (6e-9 + 1e-15, 300e-6), (TIME[-1], 300e-6)])
    assert decoder.mean_current(TIME, current, 4e-9, 8e-9) == pytest.approx(200e-6, rel=1e-3)
    with pytest.raises(decoder.Unmeasured):
        decoder.mean_current(TIME, current, 4e-9, 20e-9)


# ------------------------------- whole runs ---------------------------------

NETS = decoder.word_line_nets(ROWS_CASE, "decoder_column", bench.LINES)


def bench_run():
    """Vectors of a clean run of the deck, as measure reads them."""
    time = np.arange(0, bench.stop_time() + 1e-15, 10e-12)

    def shape(points):
        return np.interp(time, *zip(*points))

    def pulses(edges, edge=50e-12):
        points = [(0, 0)]
        for up, down in edges:
            points += [(up - edge / 2, 0), (up + edge / 2, VDD), (down - edge / 2, VDD), (down + edge / 2, 0)]
        return shape(points + [(time[-1], 0)])

    order = bench.words()
    rises = [bench.rise(k) for k in range(len(order) + 1)]
    vectors = {"time": time, "clk": pulses([(t, t + bench.HIGH) for t in rises]),
               "i(vdd)": np.full_like(time, -250e-6)}
    for side in bench.SIDES:
        for row, name in enumerate(bench.LINES[side]):
            edges = [(rises[k] + 1.3e-9, rises[k] + 3.0e-9) for k, word in enumerate(order) if word == (side, row)]
            vectors[name] = vectors[bench.far(name)] = pulses(edges)
        vectors[f"xdut.wlen_{side.lower()}"] = pulses([(rises[k] + 1.2e-9, rises[k] + 2.1e-9)
                                                        for k, word in enumerate(order) if word[0] == side])
    for row in range(16):
        lows = [(rises[k] + 0.5e-9, rises[k] + 3.3e-9) for k, word in enumerate(order) if word[1] != row]
        vectors[f"xdut.xxrow{row}.nor"] = VDD - pulses(lows)
    vectors["xdut.pch"] = pulses([(t + 0.6e-9, t + 3.1e-9) for t in rises[:-1]])
    return vectors


def test_a_clean_run_meets_every_row():
    figures, _ = bench.measure(bench_run(), NETS, VDD)
    assert figures["decode_errors"] == 0 and figures["lwl_glitch_mv"] == 0.0
    assert figures["wl_width_ns"] == pytest.approx(1.7) and figures["wl_delay_ns"] == pytest.approx(1.3)
    assert figures["wlen_margin_ns"] == pytest.approx(0.7) and figures["nor_restore_mv"] == pytest.approx(0.0)
    assert figures["wl_stage_ns"] == pytest.approx(0.1) and figures["pch_delay_ns"] == pytest.approx(0.6)
    assert figures["idd_ua"] == pytest.approx(250)


def test_a_wrong_line_in_one_cycle_fails_decode_and_glitch():
    vectors = bench_run()
    at = bench.rise(6) + 1.5e-9
    vectors["far_r9"] = vectors["far_r9"] + np.interp(vectors["time"], [at - 1e-10, at, at + 1e-10], [0, VDD, 0])
    figures, notes = bench.measure(vectors, NETS, VDD)
    assert figures["decode_errors"] == 1 and figures["lwl_glitch_mv"] == pytest.approx(1200, rel=1e-3)
    assert any("far_r9" in note for note in notes)


@pytest.mark.parametrize("name", ["far_l3", "xdut.xxrow7.nor", "xdut.pch", "i(vdd)"])
def test_a_missing_vector_fails(name):
    vectors = bench_run()
    del vectors[name]
    with pytest.raises(bench.BenchError, match="not in the results"):
        bench.measure(vectors, NETS, VDD)


def test_a_run_that_stops_early_fails():
    vectors = {name: values[:-200] for name, values in bench_run().items()}
    with pytest.raises(bench.BenchError, match="stopped"):
        bench.measure(vectors, NETS, VDD)


# -------------------------------- raw files ---------------------------------

HEADER = (CASES / "decoder_raw_header.txt").read_text()


def raw_file(folder, header=HEADER, points=4, cut=0):
    values = [v for k in range(points) for v in (k * 1e-9, 0.3 * k, -1e-4)]
    data = header.encode() + struct.pack(f"<{len(values)}d", *values)
    path = folder / "decoder.raw"
    path.write_bytes(data[:len(data) - cut])
    return path


def test_raw_file_is_read_by_node_name(tmp_path):
    vectors = raw.read(raw_file(tmp_path))
    assert list(vectors) == ["time", "clk", "i(vdd)"]
    assert vectors["clk"] == pytest.approx((0, 0.3, 0.6, 0.9))


@pytest.mark.parametrize("header, cut", [
    (HEADER, 8),                                                   # one value short
    (HEADER.replace("No. Points: 4", "No. Points: four"), 0),
    (HEADER.replace("Flags: real", "Flags: complex"), 0),
    (HEADER.replace("\t2\ti(vdd)\tcurrent\n", ""), 0),             # a vector left out
    (HEADER.replace("Binary:", "Values:"), 0),
])
def test_garbled_raw_files_fail(tmp_path, header, cut):
    with pytest.raises(raw.Garbled):
        raw.read(raw_file(tmp_path, header, cut=cut))
    with pytest.raises(bench.BenchError):
        bench.vectors_of(tmp_path / "decoder.raw", ["time", "clk"])


def test_a_missing_raw_file_or_vector_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no raw file"):
        bench.vectors_of(tmp_path / "decoder.raw", ["time"])
    with pytest.raises(bench.BenchError, match="has no far_l0"):
        bench.vectors_of(raw_file(tmp_path), ["time", "far_l0"])


# -------------------------------- the script --------------------------------

def run_bench(folder, netlist, *steps, header=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_HEADER=str(header or netlist), SIGNOFF_VDD=str(VDD), SIGNOFF_CAP="typ",
                       PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, str(SCRIPT), *steps], env=environment, capture_output=True,
                          text=True, timeout=120)


def test_script_exits_non_zero_without_a_decoder(tmp_path):
    run = run_bench(tmp_path, CASES / "write_no_bitcell.spice")
    assert run.returncode != 0 and "no subcircuit decoder_column" in run.stderr
    assert " = " not in run.stdout and not (tmp_path / "decoder.sp").exists()


def test_script_exits_non_zero_without_its_netlist(tmp_path):
    run = run_bench(tmp_path, tmp_path / "missing.spice")
    assert run.returncode != 0 and " = " not in run.stdout


@pytest.fixture(scope="module")
def schematic_cells(netlists, typical_models, tmp_path_factory):
    """The decoder column and bitcell schematics with the kit's tt models."""
    folder = tmp_path_factory.mktemp("decoder")
    (folder / "header.spice").write_text(f"* tt\n{typical_models}.temp 27\n.param vdd={VDD}\n")
    (folder / "cells.spice").write_text(netlists["decoder_column"] + netlists["bitcell"])
    return folder


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


def test_hand_estimate_is_within_a_factor_of_two_of_the_driven_stage(schematic_cells):
    run = run_bench(schematic_cells, schematic_cells / "cells.spice", "deck", "estimate",
                    header=schematic_cells / "header.spice")
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert 5 < found["wl_load_ff"] < 30
    ratio = found["wl_step_ns"] / found["wl_estimate_ns"]
    assert 0.5 < ratio < 2.0, ratio


def test_a_simulator_failure_stops_the_script(schematic_cells, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text((schematic_cells / "header.spice").read_text() + ".include missing_models.spice\n")
    run = run_bench(tmp_path, schematic_cells / "cells.spice", "deck", header=header)
    assert run.returncode != 0 and " = " not in run.stdout

# ----------------------------------------------------------------------------
# test_capacitance.py    Net-pair capacitance balance
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from severn.checks import capacitance

SAMPLE = Path(__file__).parent / "cases" / "balance_sample.spice"


def test_hand_count_of_one_net():
    # DA: 300 (to DB) + 900 (to VSS) + 120 (to S) + 2 (its piece DA__2) aF
    found = capacitance.totals(SAMPLE)
    assert found["DA"] == pytest.approx(1322.0)
    # DB: 300 + 905 + 110 aF
    assert found["DB"] == pytest.approx(1315.0)


def test_sample_pair_is_within_the_limit():
    difference, good = capacitance.compare(capacitance.totals(SAMPLE), "DA", "DB")
    assert difference == pytest.approx(7.0) and good


@pytest.mark.parametrize("first, second, sign", [("DA", "DB", 1), ("DB", "DA", -1)])
def test_just_past_the_limit_fails_in_either_order(first, second, sign):
    found = {"DA": 1010.5, "DB": 1000.0}
    difference, good = capacitance.compare(found, first, second)
    assert difference == pytest.approx(sign * 10.5) and not good


@pytest.mark.parametrize("first, second", [("DA", "DB"), ("DB", "DA")])
def test_at_the_limit_passes_in_either_order(first, second):
    found = {"DA": 1010.0, "DB": 1000.0}
    assert capacitance.compare(found, first, second)[1]


def test_missing_net_fails():
    with pytest.raises(KeyError, match="DP"):
        capacitance.compare({"DA": 1.0}, "DA", "DP")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        capacitance.totals(tmp_path / "none.spice")


@pytest.mark.parametrize("line", ["Cw0 DA DB", "Cw0 DA DB 3.0x-16", "Cw0 DA DB 3.0meg"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(f".subckt garbled DA DB\n{line}\n.ends\n")
    with pytest.raises(capacitance.Garbled):
        capacitance.totals(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(capacitance.Garbled, match="no subcircuit"):
        capacitance.totals(path)


@pytest.mark.parametrize("text, value", [("3e-16", 300.0), ("0.3f", 300.0), ("0.3fF", 300.0),
                                         ("300a", 300.0), ("0.0003p", 300.0)])
def test_suffixes(text, value):
    assert capacitance.farads(text) * 1e18 == pytest.approx(value)


def test_every_common_centroid_pair_is_checked():
    cells = {cell for cell, _, _ in capacitance.balanced_nets()}
    assert {"matched_pair_cc_n", "matched_pair_cc_p", "matched_pair_cc_n_std"} <= cells
    assert "matched_pair_id_n" not in cells


def test_no_cells_give_no_nets():
    assert capacitance.balanced_nets({}) == []


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert capacitance.main(["x", str(tmp_path)]) == 1
    assert "no extracted netlist" in capsys.readouterr().out


def test_command_needs_a_folder(capsys):
    assert capacitance.main(["x"]) == 2

# ----------------------------------------------------------------------------
# test_bench_environment.py    What signoff hands a command bench
# ----------------------------------------------------------------------------

import pytest

from severn.checks import bench


@pytest.fixture
def run(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_HEADER": str(netlist), "SIGNOFF_VDD": "1.2"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_CAP", raising=False)
    return tmp_path


def test_a_full_environment_is_read(run):
    found = bench.environment()
    assert (found.folder, found.vdd, found.cap) == (run, 1.2, "typ")
    assert found.netlist == run / "cells.spice"


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDD", "", "SIGNOFF_VDD is not set"),
    ("SIGNOFF_VDD", "1.2V", "not a number"),
    ("SIGNOFF_VDD", "0", "SIGNOFF_VDD = 0.0 V"),
    ("SIGNOFF_NETLIST", "/nonexistent/cells.spice", "names no file"),
    ("SIGNOFF_DIR", "", "SIGNOFF_DIR is not set"),
])
def test_a_missing_or_garbled_setting_fails(run, monkeypatch, name, value, message):
    monkeypatch.setenv(name, value)
    with pytest.raises(bench.Unset, match=message):
        bench.environment()

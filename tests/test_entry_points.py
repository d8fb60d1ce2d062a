# ----------------------------------------------------------------------------
# test_entry_points.py    Commands without the kit
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = sys.executable
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
ADVICE = "set PDK_ROOT to the folder that holds sky130A"

BENCHES = {"bitcell_margins": ["bitcell"], "write": [], "decoder": []}


def run(command, root):
    """Run from the checkout with PDK_ROOT unset or set to ROOT, and no
    signoff settings."""
    environment = {name: value for name, value in os.environ.items()
                   if name != "PDK_ROOT" and not name.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT / "src")
    if root is not None:
        environment["PDK_ROOT"] = str(root)
    return subprocess.run([str(word) for word in command], capture_output=True, text=True,
                          cwd=ROOT, env=environment, timeout=120)


def one_line(result):
    assert "Traceback" not in result.stdout + result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


@pytest.fixture(params=["unset", "missing"])
def root(request, tmp_path):
    return None if request.param == "unset" else tmp_path / "nonexistent"


def expected(prefix, root):
    if root is None:
        return f"{prefix}: PDK_ROOT is not set; {ADVICE}"
    path = root / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    return f"{prefix}: {path} not found; {ADVICE}"


# -------------------------------- kit readers -------------------------------

def test_layout_names_the_kit(root, tmp_path):
    result = run([PYTHON, "-m", "severn.layout", tmp_path / "gds"], root)
    assert result.returncode == 1
    assert one_line(result) == expected("severn.layout", root)
    assert not any((tmp_path / "gds").glob("*.gds"))


def test_layout_of_one_cell_names_the_kit(root, tmp_path):
    result = run([PYTHON, "-m", "severn.layout", tmp_path, "bitcell"], root)
    assert result.returncode == 1
    assert one_line(result) == expected("severn.layout", root)


def test_pictures_name_the_kit(root, tmp_path):
    result = run([PYTHON, "-m", "severn.views.pictures", tmp_path / "gds", tmp_path / "png"], root)
    assert result.returncode == 2
    assert one_line(result) == expected("pictures", root)
    assert not (tmp_path / "png").exists()


# ------------------------------ kit not read --------------------------------

# Netlists name the kit's models and never open the kit.
def test_schematic_needs_no_kit(root, tmp_path):
    assert HDL21_PYTHON.exists(), "the hdl21 venv is missing; run make venv"
    result = run([HDL21_PYTHON, "-m", "severn.schematic", tmp_path, "bitcell"], root)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert ".SUBCKT bitcell" in (tmp_path / "bitcell.spice").read_text()


# The benches take the kit's models from signoff's header, so outside signoff
# they stop on signoff's settings whatever PDK_ROOT holds.
@pytest.mark.parametrize("bench", BENCHES)
def test_bench_outside_signoff_names_its_settings(root, bench):
    result = run([PYTHON, ROOT / "benches" / f"{bench}.py", *BENCHES[bench]], root)
    assert result.returncode == 1
    assert one_line(result) == f"{bench}: SIGNOFF_DIR is not set; the bench runs under signoff"


def test_crossings_need_no_kit(root, tmp_path):
    rows = ("hold_snm", "read_snm", "write_trip", "write_time", "bitline_restore",
            "lwl_glitch", "decode_errors", "wl_width", "wlen_margin", "nor_restore")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\n" + "".join(f"{row},ss_cold,0.1\n" for row in rows))
    out = tmp_path / "crossings.rst"
    command = [PYTHON, "-m", "severn.views.crossings", "signoff/crossings.toml", "ss_cold", out, values]
    result = run(command, root)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert out.read_text().startswith("=========\nCrossings\n")


def test_crossings_without_values_name_them(root, tmp_path):
    missing = tmp_path / "values.csv"
    result = run([PYTHON, "-m", "severn.views.crossings", "signoff/crossings.toml", "ss_cold",
                  tmp_path / "crossings.rst", missing], root)
    assert result.returncode == 1
    assert one_line(result) == f"crossings: no values at {missing}; run signoff sim first"


def test_crossings_without_configuration_name_it(root, tmp_path):
    missing = tmp_path / "crossings.toml"
    result = run([PYTHON, "-m", "severn.views.crossings", missing, "ss_cold",
                  tmp_path / "crossings.rst", tmp_path / "values.csv"], root)
    assert result.returncode == 1
    assert one_line(result) == f"crossings: cannot read {missing}: No such file or directory"

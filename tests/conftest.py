# ----------------------------------------------------------------------------
# conftest.py    Built cells for the tests
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from severn import layout, params

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


def drawn(name):
    """Whether a cell has a layout generator yet."""
    module = params.MODULES[type(params.CELLS[name])]
    return importlib.util.find_spec(f"severn.layout.{module}") is not None


@pytest.fixture(scope="session")
def cells():
    return {name: layout.build(name) for name in params.CELLS if drawn(name)}


@pytest.fixture(scope="session")
def written(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for name, canvas in cells.items():
        paths[name] = folder / f"{name}.gds"
        canvas.write(paths[name])
    return paths


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """Every cell's netlist, written by the Hdl21 venv."""
    folder = tmp_path_factory.mktemp("spice")
    assert HDL21_PYTHON.exists(), "the hdl21 venv is missing; run make venv"
    run = subprocess.run([str(HDL21_PYTHON), "-m", "severn.schematic", str(folder)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stderr
    return {name: (folder / f"{name}.spice").read_text() for name in params.CELLS}


@pytest.fixture(scope="session")
def typical_models():
    """The tt section of the kit's combined library, with absolute paths.
    ngspice takes about 4 s longer to read the same models through .lib."""
    assert "PDK_ROOT" in os.environ, "PDK_ROOT must name the kit's folder"
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    text = (combined / "sky130.lib.spice").read_text()
    section = re.search(r"^\.lib tt\n(.*?)^\.endl tt", text, re.MULTILINE | re.DOTALL)
    assert section, "no tt section in the kit's combined library"
    return re.sub(r"^\.include (\S+)", lambda m: f".include {combined / m.group(1)}", section.group(1),
                  flags=re.MULTILINE)

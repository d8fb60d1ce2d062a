# ----------------------------------------------------------------------------
# test_cli.py    View writers
# ----------------------------------------------------------------------------

import klayout.db as db

from severn.layout.__main__ import write
from severn.cli import write_views


def test_writes_the_asked_cell(tmp_path, capsys):
    assert write_views(["x", str(tmp_path), "guard_ring_ptap"], "severn.layout", ".gds", write) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "guard_ring_ptap.gds"))
    assert layout.top_cell().name == "guard_ring_ptap"


def test_missing_folder_fails(capsys):
    assert write_views(["x"], "severn.layout", ".gds", write) == 2
    assert "usage" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    assert write_views(["x", str(tmp_path), "nosuch"], "severn.layout", ".gds", write) == 2
    assert "unknown cells: nosuch" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_footprint_is_the_drawn_box():
    from severn.layout import footprint
    width, height = footprint("matched_pair_cc_n")
    assert (width, height) == (4.37, 6.19)

# ----------------------------------------------------------------------------
# test_pending.py    Skips of undrawn cells against the open items
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from pending import PENDING, skip_undrawn, unbuilt_layout
from severn import params

ROWS = Path(__file__).resolve().parent / "cases" / "pending_rows.txt"


@pytest.mark.parametrize("name, key", [
    ("sample_column", "unbuilt:cell:sample_column"),
    ("sample_latch", "unbuilt:cell:sample_latch:layout"),
    ("sample_amp", "unbuilt:layout:sample_amp"),
])
def test_a_listed_cell_is_skipped_with_its_key(name, key):
    with pytest.raises(pytest.skip.Exception, match=re.escape(f"({key})")):
        skip_undrawn(name, ROWS)


@pytest.mark.parametrize("name", ["no_such_cell", "sample_driver", "sample_tile", "sample"])
def test_an_unlisted_cell_fails(name):
    with pytest.raises(pytest.fail.Exception, match=f"{name} has no layout generator"):
        skip_undrawn(name, ROWS)


def test_missing_open_items_fail(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="cannot read the open items"):
        skip_undrawn("sample_column", tmp_path / "pending")


def test_open_items_that_are_a_folder_fail(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="cannot read the open items"):
        skip_undrawn("sample_column", tmp_path)


def test_every_schematic_only_cell_is_pending():
    unlisted = [n for n in params.SCHEMATIC_ONLY if unbuilt_layout(n) is None]
    assert not unlisted, f"{PENDING} holds no unbuilt row for {', '.join(unlisted)}"

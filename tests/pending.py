# ----------------------------------------------------------------------------
# pending.py    Open items that allow a skipped cell
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def keys(path=None):
    """First word of every row that is not a comment."""
    path = path or PENDING
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        pytest.fail(f"cannot read the open items {path}: {error}")
    rows = [line.split() for line in text.splitlines()]
    return [words[0] for words in rows if words and not words[0].startswith("#")]


def unbuilt_layout(name, path=None):
    """Key of the unbuilt row that names the cell or its layout, or None."""
    for key in keys(path):
        parts = key.split(":")
        if parts[:3] == ["unbuilt", "cell", name] and parts[3:] in ([], ["layout"]):
            return key
        if parts[:3] == ["unbuilt", "layout", name]:
            return key
    return None


def skip_undrawn(name, path=None):
    """Skip a cell with no layout generator while the open items name it,
    else fail."""
    path = path or PENDING
    key = unbuilt_layout(name, path)
    if key is None:
        pytest.fail(f"{name} has no layout generator and {path} holds no unbuilt row for it")
    pytest.skip(f"{name} has no layout generator yet ({key})")

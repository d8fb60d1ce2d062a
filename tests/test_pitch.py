# ----------------------------------------------------------------------------
# test_pitch.py    Signed-off cells against the column pitch
# ----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from severn import params

COLUMN_PITCH = params.COLUMN.nm("pitch")       # design review R9
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "sram16.toml"

# Cells known to be wider than the pitch. Each is listed on the pending row
# unbuilt:layout:sense_amp, and none is used at the pitch as drawn.
OVER = {
    "matched_pair_id_n":     "ABBA row with end dummies, 5.65 um in its ring",
    "matched_pair_id_p_std": "ABBA row with end dummies, 5.04 um in its ring",
    "cross_coupled_id_n":    "ABBA row with end dummies, 5.65 um in its ring",
    "current_mirror_n_1to2": "eight gates at L = 0.5 um, 8.13 um in its ring",
    "current_mirror_p_1to4": "twelve gates at L = 0.5 um, 11.40 um in its ring",
}


# The decoder's cells stand beside the array in a column of their own.
DECODER = (params.RowDecoder, params.AddressLatch, params.DecoderTiming, params.DecoderColumn)


def signed_off():
    with open(CONFIG, "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    return [name for name in cells if not isinstance(params.CELLS[name], DECODER)]


@pytest.mark.parametrize("name", [
    pytest.param(n, marks=pytest.mark.xfail(strict=True, reason=OVER[n])) if n in OVER else n
    for n in signed_off()
])
def test_cell_fits_the_column_pitch(cells, name):
    cell = params.CELLS[name]
    if isinstance(cell, params.BitcellArray):
        # the supply straps stand beside the array, outside its columns
        canvas = cells[name]
        devices = db.Region()
        for layer in ("nwell", "diff", "tap", "poly", "li1"):
            devices += canvas.region(layer)
        assert devices.bbox().width() <= COLUMN_PITCH * cell.columns
    else:
        assert cells[name].cell.bbox().width() <= COLUMN_PITCH

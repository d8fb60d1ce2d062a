# ----------------------------------------------------------------------------
# test_pictures.py    Cell pictures and their refusals
# ----------------------------------------------------------------------------

import klayout.db as db
import klayout.lay as lay
import pytest

from severn import params
from severn.layout import matched_pair
from severn.views import pictures

CELL = "matched_pair_cc_n"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    matched_pair.build(CELL, params.CELLS[CELL]).write(folder / f"{CELL}.gds")
    return folder


def colours(path, step=7):
    image = lay.PixelBuffer.read_png(str(path))
    found = {image.pixel(x, y) for x in range(0, image.width(), step)
             for y in range(0, image.height(), step)}
    return image, found


def test_picture_is_written(gds, tmp_path):
    assert pictures.main([str(gds), str(tmp_path), CELL, "--width", "400"]) == 0
    png = tmp_path / f"{CELL}.png"
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    image, found = colours(png)
    assert image.width() == 400
    assert len(found) > 1


def test_missing_gds_fails(tmp_path, capsys):
    assert pictures.main([str(tmp_path / "gds"), str(tmp_path / "out"), CELL]) != 0
    assert "no layout" in capsys.readouterr().err
    assert not (tmp_path / "out" / f"{CELL}.png").exists()


def test_gds_without_top_cell_fails(tmp_path, capsys):
    db.Layout().write(str(tmp_path / f"{CELL}.gds"))
    assert pictures.main([str(tmp_path), str(tmp_path / "out"), CELL]) != 0
    assert "0 top cells" in capsys.readouterr().err


def test_missing_pdk_root_fails(gds, tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert pictures.main([str(gds), str(tmp_path), CELL]) != 0
    assert "PDK_ROOT" in capsys.readouterr().err


def test_config_without_cells_fails(gds, tmp_path, capsys):
    config = tmp_path / "bare.toml"
    config.write_text('[library]\nlayout = "build/gds/{cell}.gds"\n')
    assert pictures.main([str(gds), str(tmp_path), "--config", str(config)]) != 0
    assert "lists no cells" in capsys.readouterr().err


def test_unknown_cell_fails(gds, tmp_path, capsys):
    assert pictures.main([str(gds), str(tmp_path), CELL, "no_such_cell"]) != 0
    assert "no_such_cell" in capsys.readouterr().err

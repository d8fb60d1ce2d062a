# ----------------------------------------------------------------------------
# test_tech.py    Kit layers, rules and device limits
# ----------------------------------------------------------------------------

import pytest

from severn import tech


def test_layers_come_from_the_kit_map():
    kit = tech.load("sky130A")
    assert kit.layer("diff") == (65, 20)
    assert kit.layer("tap") == (65, 44)
    assert kit.layer("met1.label") == (68, 5)
    assert kit.layer("lvtn") == (125, 44)


def test_unknown_kit_fails():
    with pytest.raises(tech.UnknownKit, match="nokit"):
        tech.load("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(tech.UnknownKit, match="PDK_ROOT"):
        tech.load("sky130A")


def test_missing_layer_map_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.UnknownKit, match="not found"):
        tech.load("sky130A")


def test_garbled_layer_map_fails(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "klayout" / "tech"
    folder.mkdir(parents=True)
    (folder / "sky130A.lyp").write_text("<layer-properties><name>diff.drawing - 65/20</name>\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(tech.UnknownKit, match="lacks layers"):
        tech.load("sky130A")


def test_device_limits():
    assert tech.device("pfet_01v8_lvt").l_min == 350
    assert tech.device("nfet_01v8_lvt").w_min == 420
    with pytest.raises(ValueError, match="unknown device"):
        tech.device("nfet_nokit")


def test_every_rule_is_on_the_grid():
    for key, entry in tech.RULES.items():
        if key.endswith("_area"):
            continue
        assert entry.value % tech.GRID == 0, key

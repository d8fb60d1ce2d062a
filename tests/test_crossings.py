# ----------------------------------------------------------------------------
# test_crossings.py    Sections, tables and summaries of the crossing study
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from severn.views import crossings

ROOT = Path(__file__).resolve().parents[1]

MARGINS, WRITE, DECODER = crossings.SECTIONS

LIMITS = {"hold_snm": crossings.Limit("min", 350, "mV"),
          "read_snm": crossings.Limit("min", 200, "mV"),
          "write_trip": crossings.Limit("min", 150, "mV"),
          "write_time": crossings.Limit("max", 0.5, "ns"),
          "bitline_restore": crossings.Limit("max", 10, "mV"),
          "lwl_glitch": crossings.Limit("max", 120, "mV"),
          "decode_errors": crossings.Limit("max", 0, "cycles"),
          "wl_width": crossings.Limit("min", 1.0, "ns"),
          "wlen_margin": crossings.Limit("min", 0.2, "ns"),
          "nor_restore": crossings.Limit("max", 10, "mV")}

CONFIG = """\
[[corner]]
name    = "one"
process = "tt"
vdd     = 1.2
temp    = 27

[[bench]]
name    = "{bench}"
command = "true"

[[spec]]
name   = "write_time"
figure = "write.write_time_ns"
max    = 0.5
unit   = "ns"
"""


def corner(name):
    return {"name": name, "process": "tt", "temp": 27, "vdd": 1.2}


def measured(section, first, second):
    found = {}
    for row in section.rows:
        found[row.name, "one"], found[row.name, "two"] = first, second
    return found


def summary(section, figures):
    return crossings.summary(section, [corner("one"), corner("two")], figures, LIMITS).replace("\n", " ")


# --------------------------------- summary ----------------------------------

@pytest.mark.parametrize("first, second, least", [(400.0, 360.0, "two"), (360.0, 400.0, "one")])
def test_summary_names_the_least_in_either_order(first, second, least):
    text = summary(MARGINS, measured(MARGINS, first, second))
    assert f"The least hold SNM is 360.0 mV, at ``{least}``, which meets" in text


def test_a_figure_just_under_its_limit_misses():
    figures = measured(MARGINS, 400.0, 400.0)
    figures["read_snm", "two"] = 199.9
    text = summary(MARGINS, figures)
    assert "The least read SNM is 199.9 mV, at ``two``, which misses the limit of 200 mV." in text


@pytest.mark.parametrize("first, second, greatest", [(0.30, 0.36, "two"), (0.36, 0.30, "one")])
def test_summary_names_the_greatest_of_a_max_row_in_either_order(first, second, greatest):
    text = summary(WRITE, measured(WRITE, first, second))
    assert f"The greatest write time is 0.360 ns, at ``{greatest}``, which meets the limit of 0.5 ns." in text


def test_a_figure_just_past_a_max_limit_misses():
    figures = measured(WRITE, 0.3, 0.3)
    figures["write_time", "one"] = 0.5004
    text = summary(WRITE, figures)
    assert "The greatest write time is 0.5004 ns, at ``one``, which misses the limit of 0.5 ns." in text


def test_a_figure_at_a_max_limit_meets():
    figures = measured(WRITE, 0.3, 10.0)
    assert "bitline restore is 10.0000 mV, at ``two``, which meets the limit of 10 mV." in summary(WRITE, figures)


# ---------------------------------- inputs ----------------------------------

def test_values_without_a_crossing_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nhold_snm,one,400\nread_snm,one,300\n")
    with pytest.raises(crossings.Missing, match="write_trip at one"):
        crossings.figures([values], ["one"], [MARGINS])


def test_values_without_a_section_figure_fail(tmp_path):
    margins = tmp_path / "margins.csv"
    margins.write_text("row,where,value\nhold_snm,one,400\nread_snm,one,300\nwrite_trip,one,200\n")
    write = tmp_path / "write.csv"
    write.write_text("row,where,value\nwrite_time,one,0.3\n")
    with pytest.raises(crossings.Missing, match="holds no bitline_restore at one$"):
        crossings.figures([margins, write], ["one"], [MARGINS, WRITE])


def test_sections_read_from_one_merged_file(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nhold_snm,one,400\nread_snm,one,300\nwrite_trip,one,200\n"
                      "write_time,one,0.3\nbitline_restore,one,0.5\n")
    assert crossings.figures([values], ["one"], [MARGINS, WRITE])["bitline_restore", "one"] == 0.5


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(crossings.Missing, match="run signoff sim first"):
        crossings.figures([tmp_path / "none.csv"], ["one"])


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nhold_snm,one,four hundred\n")
    with pytest.raises(ValueError):
        crossings.figures([values], ["one"])


def test_limits_and_units_come_from_the_config(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(bench="write"))
    section = crossings.Section("write", "Column write", (crossings.Row("write_time", "write time", 3),), "")
    corners, limits = crossings.settings(config, ["one"], [section])
    assert [c["name"] for c in corners] == ["one"]
    assert limits == {"write_time": crossings.Limit("max", 0.5, "ns")}


@pytest.mark.parametrize("names, bench, missing", [(["nokit"], "write", "nokit"),
                                                   (["one"], "decoder", "write")])
def test_a_corner_or_bench_not_in_the_config_fails(tmp_path, names, bench, missing):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.format(bench=bench))
    section = crossings.Section("write", "Column write", (crossings.Row("write_time", "write time", 3),), "")
    with pytest.raises(crossings.Missing, match=f"defines no {missing}$"):
        crossings.settings(config, names, [section])


# ---------------------------------- document --------------------------------

def test_the_project_config_gives_every_section_its_limits(monkeypatch):
    monkeypatch.chdir(ROOT)
    _, limits = crossings.settings("signoff/crossings.toml", ["ss_cold", "ff_hot_0v9"])
    assert limits == LIMITS


def test_every_section_is_numbered_with_its_table():
    corners = [corner("one"), corner("two")]
    figures = {**measured(MARGINS, 400.0, 400.0), **measured(WRITE, 0.3, 0.3),
               **measured(DECODER, 0.0, 0.0)}
    text = crossings.document(corners, figures, LIMITS)
    assert "1. Bitcell margins\n==================\n" in text
    assert "2. Column write\n===============\n" in text
    assert "3. Decoder column\n=================\n" in text
    assert "The figures of every corner are given below, in mV." in text
    assert "     - write time (ns)\n     - bitline restore (mV)\n" in text


def test_main_writes_nothing_without_a_values_file(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "crossings.rst"
    status = crossings.main(["crossings", "signoff/crossings.toml", "ss_cold", str(out),
                             str(tmp_path / "none.csv")])
    assert status == 1
    assert not out.exists()
    assert "run signoff sim first" in capsys.readouterr().err

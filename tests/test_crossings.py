# ----------------------------------------------------------------------------
# test_crossings.py    Table and summary of the crossing study
# ----------------------------------------------------------------------------

import pytest

from severn.views import crossings

LIMITS = {"hold_snm": 350, "read_snm": 200, "write_trip": 150}


def corner(name):
    return {"name": name, "process": "tt", "temp": 27, "vdd": 1.2}


def measured(first, second):
    found = {}
    for row in crossings.ROWS:
        found[row, "one"], found[row, "two"] = first, second
    return found


@pytest.mark.parametrize("first, second, least", [(400.0, 360.0, "two"), (360.0, 400.0, "one")])
def test_summary_names_the_least_in_either_order(first, second, least):
    text = crossings.summary([corner("one"), corner("two")], measured(first, second), LIMITS)
    assert f"The least hold SNM is 360.0 mV, at ``{least}``, which meets" in text.replace("\n", " ")


def test_a_figure_just_under_its_limit_misses():
    figures = measured(400.0, 400.0)
    figures["read_snm", "two"] = 199.9
    text = crossings.summary([corner("one"), corner("two")], figures, LIMITS).replace("\n", " ")
    assert "The least read SNM is 199.9 mV, at ``two``, which misses the limit of 200 mV." in text


def test_values_without_a_crossing_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nhold_snm,one,400\nread_snm,one,300\n")
    with pytest.raises(crossings.Missing, match="write_trip at one"):
        crossings.figures(values, ["one"])


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(crossings.Missing, match="run signoff sim first"):
        crossings.figures(tmp_path / "none.csv", ["one"])


def test_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value\nhold_snm,one,four hundred\n")
    with pytest.raises(ValueError):
        crossings.figures(values, ["one"])

# ----------------------------------------------------------------------------
# test_decoder_cycle.py    Timing diagram of the decoder bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from severn.views import decoder_cycle

VDD = 1.2


def vectors(high):
    time = np.linspace(0, 4e-9, 41)
    found = {"time": time}
    for side in decoder_cycle.SIDES:
        for name in decoder_cycle.LINES[side]:
            found[name] = np.zeros_like(time)
    for name, peak in high.items():
        found[name] = np.where((time > 1e-9) & (time < 3e-9), peak, 0.0)
    return found


@pytest.mark.parametrize("first, second", [(1.2, 0.3), (0.3, 1.2)])
def test_selected_line_and_highest_other_in_either_order(first, second):
    found = vectors({"lwl_l3": first, "lwl_r7": second, "lwl_r8": 0.1})
    line, other = decoder_cycle.selected(found, 0, 4e-9, VDD)
    assert (line, other) == (("lwl_l3", "lwl_r7") if first > second else ("lwl_r7", "lwl_l3"))


@pytest.mark.parametrize("high", [{}, {"lwl_l3": 1.2, "lwl_l4": 0.61}])
def test_a_cycle_without_exactly_one_selected_line_fails(high):
    with pytest.raises(decoder_cycle.Missing, match="not one"):
        decoder_cycle.selected(vectors(high), 0, 4e-9, VDD)


def test_a_folder_without_a_run_fails(tmp_path):
    assert decoder_cycle.main(["decoder_cycle", str(tmp_path), str(tmp_path / "out.png"), "3", "1.2"]) == 1
    assert not (tmp_path / "out.png").exists()

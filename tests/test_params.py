# ----------------------------------------------------------------------------
# test_params.py    Garbled sizes fail with a clear error
# ----------------------------------------------------------------------------

import pytest

from severn.params import GuardRing, MatchedPair


def pair(**change):
    size = dict(device="nfet_01v8_lvt", w=1.25, l=0.35, fingers=2, style="common_centroid")
    size.update(change)
    return MatchedPair(**size)


def test_sense_amplifier_class_pair_is_accepted():
    assert pair().w_nm == 1250


@pytest.mark.parametrize("change, message", [
    (dict(w=-1.0), "must be positive"),
    (dict(w=0.41), "below the nfet_01v8_lvt minimum"),
    (dict(device="pfet_01v8_lvt", l=0.34), "below the pfet_01v8_lvt minimum"),
    (dict(l=0.14), "below the nfet_01v8_lvt minimum"),
    (dict(fingers=0), "at least one finger"),
    (dict(style="interdigitated", fingers=0), "at least one finger"),
    (dict(dummies=0), "dummy at each end"),
    (dict(style="diagonal"), "is not one of"),
    (dict(device="nfet_nokit"), "unknown device"),
    (dict(w=1.255), "multiple of 10 nm"),
    (dict(fingers=4), "one finger a row"),
])
def test_garbled_pair_fails(change, message):
    with pytest.raises(ValueError, match=message):
        pair(**change)


def test_limits_are_inclusive():
    assert pair(w=0.42).w_nm == 420
    assert pair(device="pfet_01v8_lvt", l=0.35).l_nm == 350


@pytest.mark.parametrize("order, message", [
    ("ABAB", "share a drain strip"),
    ("ABBX", "only A and B"),
    ("ABB", "must hold 2 A and 2 B"),
])
def test_bad_order_fails(order, message):
    with pytest.raises(ValueError, match=message):
        pair(style="interdigitated", order=order)


@pytest.mark.parametrize("change, message", [
    (dict(kind="xtap"), "is not one of"),
    (dict(inner_w=0.0), "must be positive"),
    (dict(inner_h=-2.0), "must be positive"),
    (dict(inner_w=3.005), "multiple of 10 nm"),
])
def test_garbled_ring_fails(change, message):
    size = dict(kind="ptap", inner_w=3.0, inner_h=2.0)
    size.update(change)
    with pytest.raises(ValueError, match=message):
        GuardRing(**size)

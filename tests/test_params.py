"""Parameter set tests"""

import math

import pytest

from nilnotchkit.primitives import params

PAIR = {
    "name": "pair_test",
    "finger_w_um": 1.5,
    "l_um": 1.0,
    "units_per_half": 2,
    "ring_width_um": 0.3,
    "ring_clearance_um": 0.6,
}

RING = {
    "name": "ring_test",
    "device_w_um": 0.5,
    "device_l_um": 0.13,
    "ring_width_um": 0.3,
    "ring_clearance_um": 0.6,
}

VALID_FILE = """
[[diffpair]]
name = "pair_test"
finger_w_um = 1.5
l_um = 1.0
units_per_half = 2
ring_width_um = 0.3
ring_clearance_um = 0.6

[[ring_psub]]
name = "{ring_name}"
device_w_um = 0.5
device_l_um = 0.13
ring_width_um = 0.3
ring_clearance_um = 0.6
"""


def pair(**changes):
    return params.diffpair(dict(PAIR, **changes))


def ring(**changes):
    return params.ring(dict(RING, **changes))


def test_design_file_loads(design):
    pairs, rings = design
    assert [p.name for p in pairs] == ["pair_bias", "pair_cmfb", "pair_ota"]
    assert [r.name for r in rings] == ["ring_psub_s", "ring_psub_m", "ring_psub_l",
                                       "ring_nwell_s", "ring_nwell_m", "ring_nwell_l"]
    assert [r.kind for r in rings] == ["psub"] * 3 + ["nwell"] * 3


def test_base_entries_are_valid():
    assert pair().finger_w == 1.5
    assert ring().device_l == 0.13


@pytest.mark.parametrize("key", ["finger_w_um", "l_um", "units_per_half", "ring_width_um", "ring_clearance_um"])
@pytest.mark.parametrize("value", [0, -1])
def test_pair_refuses_non_positive(key, value):
    with pytest.raises(params.ParameterError, match=key):
        pair(**{key: value})


@pytest.mark.parametrize("key", ["device_w_um", "device_l_um", "ring_width_um", "ring_clearance_um"])
@pytest.mark.parametrize("value", [0, -0.5])
def test_ring_refuses_non_positive(key, value):
    with pytest.raises(params.ParameterError, match=key):
        ring(**{key: value})


@pytest.mark.parametrize("key", ["finger_w_um", "l_um", "units_per_half", "ring_width_um"])
@pytest.mark.parametrize("value", ["1.5", math.nan, True])
def test_pair_refuses_non_number(key, value):
    with pytest.raises(params.ParameterError, match=key):
        pair(**{key: value})


@pytest.mark.parametrize("value", ["0.5", math.nan, math.inf, False])
def test_ring_refuses_non_number(value):
    with pytest.raises(params.ParameterError, match="device_w_um"):
        ring(device_w_um=value)


def test_narrow_finger_off_10nm_grid():
    with pytest.raises(params.ParameterError, match="10 nm grid"):
        pair(finger_w_um=0.295)


def test_narrow_finger_on_10nm_grid():
    assert pair(finger_w_um=0.29).finger_w == 0.29


def test_ring_device_off_10nm_grid():
    with pytest.raises(params.ParameterError, match="10 nm grid"):
        ring(device_w_um=0.295)


def test_kit_minimum_width():
    assert pair(finger_w_um=0.15).finger_w == 0.15
    with pytest.raises(params.ParameterError, match="finger_w_um"):
        pair(finger_w_um=0.145)


def test_kit_minimum_length():
    assert pair(l_um=0.13).l == 0.13
    with pytest.raises(params.ParameterError, match="l_um"):
        pair(l_um=0.125)


def test_units_per_half_must_be_even():
    assert pair(units_per_half=2).fingers_per_half == 4
    with pytest.raises(params.ParameterError, match="units_per_half"):
        pair(units_per_half=3)


def test_units_per_half_must_be_whole():
    with pytest.raises(params.ParameterError, match="units_per_half"):
        pair(units_per_half=2.0)


def test_ring_width_minimum():
    assert pair(ring_width_um=0.3).ring_width == 0.3
    assert ring(ring_width_um=0.3).ring_width == 0.3
    with pytest.raises(params.ParameterError, match="ring_width_um"):
        pair(ring_width_um=0.295)
    with pytest.raises(params.ParameterError, match="ring_width_um"):
        ring(ring_width_um=0.295)


def test_missing_key_is_named():
    entry = dict(PAIR)
    del entry["l_um"]
    with pytest.raises(params.ParameterError, match="l_um"):
        params.diffpair(entry)


def test_load_missing_file(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(params.ParameterError, match="missing"):
        params.load(path)


def test_load_garbled_file(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[diffpair]\nname = pair_test\n")
    with pytest.raises(params.ParameterError, match="can't be read"):
        params.load(path)


def test_load_small_file(tmp_path):
    path = tmp_path / "small.toml"
    path.write_text(VALID_FILE.format(ring_name="ring_test"))
    pairs, rings = params.load(path)
    assert (pairs[0].name, rings[0].name) == ("pair_test", "ring_test")


def test_load_repeated_name(tmp_path):
    path = tmp_path / "repeated.toml"
    path.write_text(VALID_FILE.format(ring_name="pair_test"))
    with pytest.raises(params.ParameterError, match="repeats a cell name"):
        params.load(path)

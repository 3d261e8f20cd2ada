"""Schematic netlist tests"""

import pytest

from nilnotchkit.primitives.diffpair import DUMMY, pattern
from nilnotchkit.primitives.netlist import MODEL, MODELS, pair_netlist, ring_netlist


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def size(words):
    fields = dict(word.split("=") for word in words if "=" in word)
    return float(fields["w"].rstrip("u")), float(fields["l"].rstrip("u")), int(fields["ng"])


@pytest.mark.parametrize("index", range(3))
def test_pair_netlist(design, index):
    pair = design[0][index]
    text = pair_netlist(pair)
    lines = instances(text)
    active = [words for words in lines if not words[0].startswith("XDUMMY")]
    dummies = [words for words in lines if words[0].startswith("XDUMMY")]

    # count the units
    assert len(active) == 2 * pair.units_per_half
    assert sum(words[0].startswith("XA") for words in active) == pair.units_per_half
    assert sum(words[0].startswith("XB") for words in active) == pair.units_per_half
    assert len(dummies) == 2

    # check ports and multipliers
    assert f".subckt {pair.name} D1 D2 G1 G2 S B" in text.splitlines()
    assert "m=" not in text

    # check the connections of each half
    for words in active:
        half = "1" if words[0].startswith("XA") else "2"
        assert words[1:6] == [f"D{half}", f"G{half}", "S", "B", MODEL]
        assert size(words) == pytest.approx((2 * pair.finger_w, pair.l, 2))
    for words in dummies:
        assert words[1:6] == ["B", "B", "B", "B", MODEL]


@pytest.mark.parametrize("index", range(6))
def test_ring_netlist(design, index):
    ring = design[1][index]
    text = ring_netlist(ring)
    lines = instances(text)
    body, model = ("B", MODEL) if ring.kind == "psub" else ("W", MODELS["pmos"])
    assert len(lines) == 1
    assert f".subckt {ring.name} D G S {body}" in text.splitlines()
    assert lines[0][1:6] == ["D", "G", "S", body, model]
    assert size(lines[0]) == pytest.approx((ring.device_w, ring.device_l, 1))


@pytest.mark.parametrize("units", [2, 4, 6])
def test_pattern_is_common_centroid(units):
    order = pattern(units)
    a_positions = [i for i, kind in enumerate(order) if kind == "A"]
    b_positions = [i for i, kind in enumerate(order) if kind == "B"]
    assert len(a_positions) == len(b_positions) == units
    assert sum(a_positions) / units == sum(b_positions) / units
    assert order[0] == order[-1] == DUMMY

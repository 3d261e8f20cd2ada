"""Pair offset sigma against Pelgrom"""

import math

import pytest

from nilnotchkit import sim
from nilnotchkit.primitives import mismatch, params


def ota_pair():
    pairs, _ = params.load()
    return pairs, next(p for p in pairs if p.name == "pair_ota")


def test_parameters_come_from_the_kit():
    # read from the .param lines of ihp-sg13g2's ngspice/models/sg13g2_moslv_mismatch.lib
    a_vt, a_beta = mismatch.pelgrom_parameters()
    assert a_vt == pytest.approx(0.0039)
    assert a_beta == pytest.approx(0.005)


def test_hand_value_of_the_ota_pair():
    _, pair = ota_pair()
    # 16 fingers of 5 um by 1 um in each half
    assert pair.half_area == pytest.approx(80.0)
    hand = math.sqrt(2) * math.sqrt(0.0039 ** 2 + (0.005 * 0.05) ** 2) / math.sqrt(80.0)
    assert mismatch.offset_sigma(pair) == pytest.approx(hand, rel=1e-9)
    assert 0.60e-3 < hand < 0.64e-3


def test_monte_carlo_sigma_matches_pelgrom(tmp_path):
    pairs, pair = ota_pair()
    print("running 30 mismatch samples of the pair schematics", flush=True)
    offsets = mismatch.monte_carlo(pairs, tmp_path, samples=30, workers=2)
    measured = mismatch.sigma(offsets[pair.name]) * 1e-3
    predicted = mismatch.offset_sigma(pair)
    print(f"pair_ota offset sigma: Monte Carlo {measured * 1e3:.3f} mV, Pelgrom {predicted * 1e3:.3f} mV")
    assert len(offsets[pair.name]) == 30
    assert mismatch.agrees(measured, predicted)


@pytest.mark.parametrize("ratio, expected", [
    (0.599, False), (0.601, True), (1.449, True), (1.451, False), (0.5, False), (2.0, False),
])
def test_agreement_bounds(ratio, expected):
    assert mismatch.agrees(ratio * 1e-3, 1e-3) is expected


def test_agreement_refuses_a_zero_sigma():
    with pytest.raises(ValueError):
        mismatch.agrees(0.0, 1e-3)
    with pytest.raises(ValueError):
        mismatch.agrees(1e-3, 0.0)


def test_sigma_needs_two_samples():
    with pytest.raises(ValueError):
        mismatch.sigma([1.0])


def test_missing_bench_fails(tmp_path):
    with pytest.raises(sim.SimError, match="missing"):
        mismatch.bench_body(tmp_path / "pair_offset.sp")


def test_missing_mismatch_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mismatch, "MISMATCH_FILE", "absent.lib")
    with pytest.raises(sim.SimError, match="missing"):
        mismatch.pelgrom_parameters()

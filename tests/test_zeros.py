"""Notch depth of the ideal-OTA study netlist against the hand formulas"""

from pathlib import Path

import pytest

from nilnotchkit.blocks import benches
from nilnotchkit.scaling import network, zeros

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def net():
    return benches.drawn(ROOT).typical


@pytest.mark.parametrize("element", ["c1", "r3"])
def test_a_ratio_error_in_both_halves_moves_the_zeros_and_keeps_them(pdk_root, tmp_path, net, element):
    # the numerator g1 g3 + s^2 C1 CA has no s term, so the zeros stay on the jw axis
    errors = {f"{element}p": 0.04, f"{element}n": 0.04}
    f_base, depth_base = zeros.notch(net, {}, tmp_path / "base")
    f_found, depth = zeros.notch(net, errors, tmp_path / "erred")
    hand = zeros.hand_shift(net, errors)
    print(f"{element} +4 % in both halves: f_notch {f_base / 1e6:.5f} -> {f_found / 1e6:.5f} MHz, ratio "
          f"{f_found / f_base:.5f} against {hand:.5f} by hand; depth {depth_base:.1f} -> {depth:.1f} dB", flush=True)
    assert f_base == pytest.approx(network.f_notch(net), rel=2e-4)
    assert f_found / f_base == pytest.approx(hand, rel=2e-4)
    assert depth > 80


def test_a_mismatch_between_halves_costs_depth_at_second_order(pdk_root, tmp_path, net):
    _, depth_small = zeros.notch(net, {"r3n": 0.025}, tmp_path / "small")
    _, depth_large = zeros.notch(net, {"r3n": 0.05}, tmp_path / "large")
    step = depth_small - depth_large
    print(f"R3 of one half +2.5 %: {depth_small:.2f} dB, +5 %: {depth_large:.2f} dB; doubling costs {step:.2f} dB "
          f"against {zeros.second_order_step_db(2):.2f} dB at second order", flush=True)
    assert step == pytest.approx(zeros.second_order_step_db(2), abs=0.5)
    # a first-order law would lose only 6 dB a doubling, and 25 dB is far below both
    assert abs(step - 20 * 0.30103) > 3
    assert depth_large > 25 + 50


def test_unknown_elements_and_unequal_halves_are_refused(net):
    with pytest.raises(zeros.ZeroError, match="no element r9p"):
        zeros.edited(net, {"r9p": 0.01})
    with pytest.raises(zeros.ZeroError, match="R3 differs"):
        zeros.hand_shift(net, {"r3p": 0.01})


def test_a_missing_or_garbled_figure_fails():
    assert zeros._read("h0 = 1.5\n", "h0") == 1.5
    for log in ("", "h0 = nan\n", "least = 2\n"):
        with pytest.raises(zeros.ZeroError):
            zeros._read(log, "h0")
    with pytest.raises(ValueError):
        zeros._read("h0 = x1\n", "h0")

"""Scaling engine tests"""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nilnotchkit.scaling import engine, network, report
from nilnotchkit.scaling.network import Network, ScalingError

ROOT = Path(__file__).resolve().parents[1]
F0 = 10e6 / math.sqrt(10)

# the plan's figures for ideal OTAs and a unit input (nilnotchkit architecture, section 2)
PLAN_PEAK_VOUT = 1.1015
PLAN_PEAK_VO1 = 1.4084

KEYS = ["C_pF", "f0_hz", "f3db_hz", "peak_vout", "peak_vo1", "f_peak_vout_hz", "f_peak_vo1_hz", "x",
        "R1_ohm", "R2_ohm", "R3_ohm", "R4_ohm", "CA_pF", "CB_pF", "C1_pF", "i_peak_oa1_ua", "i_peak_oa2_ua"]


def hand_h(f):
    """Normalised H and Vo1 of the unscaled biquad, written out by hand."""
    s = 1j * f / F0
    d = s * s + s + 1
    return -(0.1 * s * s + 1) / d, -(0.9 * s + 1) / d


def run_cli(*arguments):
    print(f"running nilnotchkit scaling {' '.join(arguments)}", flush=True)
    return subprocess.run([sys.executable, "-m", "nilnotchkit.cli", "scaling", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def result():
    return report.summary()


# ---- element values --------------------------------------------------------

def test_capacitor_from_equation_6():
    hand = math.sqrt(10) / (2 * math.pi * 10e6) / 10e3
    assert engine.capacitor() == pytest.approx(hand, rel=1e-12)
    assert engine.capacitor() == pytest.approx(5.033e-12, rel=1e-4)


def test_unscaled_response_is_the_required_one():
    freqs = [0.0, 1e6, 3e6, 9e6]
    vout, vo1 = network.responses(engine.unscaled(), freqs)
    for k, f in enumerate(freqs):
        h, first = hand_h(f)
        assert vout[k] == pytest.approx(h, rel=1e-9)
        assert vo1[k] == pytest.approx(first, rel=1e-9)


def test_notch_edge_and_f0():
    net = engine.unscaled()
    assert network.f_notch(net) == pytest.approx(10e6, rel=1e-9)
    assert network.f0(net) == pytest.approx(F0, rel=1e-9)
    assert network.q(net) == pytest.approx(1.0, rel=1e-9)
    # |H|^2 = 1/2 gives 0.49 u^2 - 0.3 u - 0.5 = 0 in u = (f/f0)^2
    u = (0.3 + math.sqrt(0.09 + 4 * 0.49 * 0.5)) / (2 * 0.49)
    assert network.f3db(net) == pytest.approx(F0 * math.sqrt(u), rel=1e-4)


def test_peak_swings_at_one_point(result):
    for key, plan, column in (("peak_vout", PLAN_PEAK_VOUT, 0), ("peak_vo1", PLAN_PEAK_VO1, 1)):
        f = result[f"f_{key}_hz"]
        at_peak = abs(hand_h(f)[column])
        assert result[key] == pytest.approx(at_peak, rel=1e-9)
        assert result[key] == pytest.approx(plan, abs=1e-4)
        # a peak: 1 % either side is lower
        assert abs(hand_h(0.99 * f)[column]) < at_peak
        assert abs(hand_h(1.01 * f)[column]) < at_peak
    assert 2.0e6 < result["f_peak_vout_hz"] < 2.1e6
    assert 2.6e6 < result["f_peak_vo1_hz"] < 2.7e6


def test_dr_factor(result):
    assert result["x"] == pytest.approx(PLAN_PEAK_VO1 / PLAN_PEAK_VOUT, rel=1e-4)


def test_review_rule_values(result):
    review = result["review_rule"]
    c = engine.capacitor()
    x = result["x"]
    assert review["R1_ohm"] == pytest.approx(10e3 * PLAN_PEAK_VOUT, rel=1e-4)
    assert review["C1_pF"] == pytest.approx(0.1 * c * 1e12 / PLAN_PEAK_VOUT, rel=1e-4)
    assert review["R3_ohm"] == pytest.approx(10e3 / x, rel=1e-9)
    assert review["CA_pF"] == pytest.approx(c * x * 1e12, rel=1e-9)
    for key in ("R2_ohm", "R4_ohm"):
        assert review[key] == pytest.approx(10e3)


def test_review_rule_puts_both_peaks_at_full_scale():
    net, _ = engine.review_rule()
    peaks = engine.swings(net)
    assert peaks["peak_vout"] == pytest.approx(1.0, rel=1e-6)
    assert peaks["peak_vo1"] == pytest.approx(1.0, rel=1e-6)


def test_design_keeps_unity_dc_gain_and_equal_peaks():
    net, _ = engine.design()
    assert network.dc_gain(net) == pytest.approx(-1.0)
    peaks = engine.swings(net)
    assert peaks["peak_vout"] == pytest.approx(PLAN_PEAK_VOUT, abs=1e-4)
    assert peaks["peak_vo1"] == pytest.approx(PLAN_PEAK_VOUT, abs=1e-4)


def test_impedance_factors_scale_each_integrator():
    plain, x = engine.design()
    net, _ = engine.design(y1=0.8, y2=1.25)
    c = engine.capacitor()
    assert net.R1 == pytest.approx(10e3 / 0.8)
    assert net.R2 == pytest.approx(10e3 / 0.8)
    assert net.CA == pytest.approx(c * x * 0.8)
    assert net.R3 == pytest.approx(10e3 / (x * 1.25))
    assert net.R4 == pytest.approx(10e3 / 1.25)
    assert net.CB == pytest.approx(c * 1.25)
    assert net.C1 == pytest.approx(0.1 * c * 1.25)

    # every voltage stays as it was
    freqs = [1e5, 2e6, 7e6]
    for before, after in zip(network.responses(plain, freqs), network.responses(net, freqs)):
        assert np.allclose(before, after, rtol=1e-9)


def test_dr_rule_divides_only_the_opamps_own_swing():
    net = engine.unscaled()
    scaled = engine.dr_scale(net, "OA1", 2.0)
    freqs = [1e6, 3e6]
    vout, vo1 = network.responses(net, freqs)
    vout2, vo12 = network.responses(scaled, freqs)
    assert np.allclose(vout2, vout, rtol=1e-9)
    assert np.allclose(vo12, vo1 / 2, rtol=1e-9)


# ---- impedance factors ---------------------------------------------------

@pytest.mark.parametrize("value", [0, 0.0, -1.0, -0.25, float("nan"), float("inf"), "abc", "", None, True])
def test_bad_factor_is_refused(value):
    with pytest.raises(ScalingError, match="y1"):
        engine.check_factor("y1", value)


@pytest.mark.parametrize("value, accepted", [
    (0.2499, False), (0.25, True), (1.0, True), (4.0, True), (4.0001, False),
])
def test_factor_range_edges(value, accepted):
    if accepted:
        assert engine.check_factor("y2", value) == value
        engine.design(y1=value, y2=value)
    else:
        with pytest.raises(ScalingError, match="outside"):
            engine.check_factor("y2", value)


@pytest.mark.parametrize("text, message", [("0", "above zero"), ("-2", "above zero"), ("nan", "finite"),
                                           ("abc", "not a number")])
def test_cli_refuses_a_bad_factor(text, message):
    outcome = run_cli("--json", "--y1", text)
    assert outcome.returncode != 0
    assert "y1" in outcome.stderr and message in outcome.stderr
    assert outcome.stdout == ""


def test_cli_accepts_a_factor_just_inside():
    outcome = run_cli("--json", "--y1", "0.25", "--y2", "4")
    assert outcome.returncode == 0, outcome.stderr
    printed = json.loads(outcome.stdout)
    assert printed["y1"] == 0.25 and printed["y2"] == 4.0
    assert printed["R1_ohm"] == pytest.approx(40e3)


def test_cli_prints_every_key():
    outcome = run_cli("--json")
    assert outcome.returncode == 0, outcome.stderr
    printed = json.loads(outcome.stdout)
    for key in KEYS:
        assert isinstance(printed[key], float), key


# ---- peaks and extremes ----------------------------------------------------

@pytest.mark.parametrize("values, expected", [([0.5, 0.9], (0.9, 2.0)), ([0.9, 0.5], (0.9, 1.0)),
                                              ([-0.3, 0.2], (0.3, 1.0)), ([0.2, -0.3], (0.3, 2.0))])
def test_peak_picks_the_largest_magnitude(values, expected):
    assert network.peak([1.0, 2.0], values) == expected


@pytest.mark.parametrize("freqs, values", [([], []), ([1.0, 2.0], [1.0]), ([1.0, 2.0], [1.0, float("nan")])])
def test_peak_refuses_bad_input(freqs, values):
    with pytest.raises(ScalingError):
        network.peak(freqs, values)


def test_no_3db_edge_in_the_sweep():
    with pytest.raises(ScalingError, match="3 dB"):
        network.f3db(engine.unscaled(), network.band(top=1e6))


def test_bad_element_is_refused():
    with pytest.raises(ScalingError, match="R3"):
        Network(R1=1.0, R2=1.0, R3=0.0, R4=1.0, CA=1.0, CB=1.0, C1=1.0)


# ---- DR6: swing at 1 MHz and 3 MHz -----------------------------------------

def hand_share(f, halved):
    """OA1's and the output's swing over their designed peaks, with CA as drawn or halved."""
    s = 1j * f / F0
    k = 0.5 if halved else 1.0
    # CA times k gives the denominator k s^2 + k s + 1 and the numerator 0.1 k s^2 + 1;
    # OA1's x divides its swing and its designed peak alike, so it drops out
    d = k * s * s + k * s + 1
    vout = (0.1 * k * s * s + 1) / d
    vo1 = (0.9 * s + 1) / d
    return abs(vo1) / PLAN_PEAK_VO1, abs(vout) / PLAN_PEAK_VOUT


@pytest.mark.parametrize("case, halved", [("ca_designed", False), ("ca_halved", True)])
@pytest.mark.parametrize("label, f", [("1mhz", 1e6), ("3mhz", 3e6)])
def test_swing_shares_against_hand(result, case, halved, label, f):
    oa1, oa2 = hand_share(f, halved)
    shares = result["swing_share"][case]
    assert shares[f"oa1_{label}"] == pytest.approx(oa1, rel=2e-4)
    assert shares[f"oa2_{label}"] == pytest.approx(oa2, rel=2e-4)


def test_swing_shares_of_the_design_review(result):
    # DR6 of the first design review: 0.774 to 0.767 at 1 MHz, 0.98 to 1.29 and 0.87 to 1.19 at 3 MHz
    shares = result["swing_share"]
    assert shares["ca_designed"]["oa1_1mhz"] == pytest.approx(0.774, abs=1e-3)
    assert shares["ca_halved"]["oa1_1mhz"] == pytest.approx(0.767, abs=1e-3)
    assert shares["ca_designed"]["oa1_3mhz"] == pytest.approx(0.98, abs=5e-3)
    assert shares["ca_halved"]["oa1_3mhz"] == pytest.approx(1.29, abs=5e-3)
    assert shares["ca_designed"]["oa2_3mhz"] == pytest.approx(0.87, abs=5e-3)
    assert shares["ca_halved"]["oa2_3mhz"] == pytest.approx(1.19, abs=5e-3)


# ---- DR2 and DR11: peak output currents ------------------------------------

def test_output_currents_at_1mhz_by_hand():
    net, x = engine.design()
    c = engine.capacitor()
    w = 2 * math.pi * 1e6
    h, first = hand_h(1e6)
    side = 0.2
    # OA1 drives R3 (10k/x) and CA (x C) into virtual grounds
    oa1 = side * abs(first) / x * abs(x / 10e3 + 1j * w * x * c)
    # OA2 drives R2 and R4 (10k each) and CB (C), and the load of 5k and 2 pF
    network_only = side * abs(h) * abs(2 / 10e3 + 1j * w * c)
    loaded = side * abs(h) * abs(2 / 10e3 + 1 / 5e3 + 1j * w * (c + 2e-12))
    currents = network.output_currents(net, [1e6])
    assert currents[0][0] == pytest.approx(oa1, rel=1e-3)
    assert currents[1][0] == pytest.approx(network_only, rel=1e-3)
    assert currents[2][0] == pytest.approx(loaded, rel=1e-3)
    # the plan gives OA2 38 uA at 1 MHz at Table 1's level, 1.1015 times less
    assert network_only == pytest.approx(38e-6 * PLAN_PEAK_VOUT, rel=0.02)


def test_peak_currents_against_the_plan(result):
    # the plan gives 35 uA for OA1 and 42 uA for OA2's network at Table 1's level
    assert result["i_peak_oa1_ua"] / PLAN_PEAK_VOUT == pytest.approx(35, rel=0.03)
    assert result["i_peak_oa2_network_ua"] / PLAN_PEAK_VOUT == pytest.approx(42, rel=0.03)
    assert result["i_peak_oa2_ua"] > 1.9 * result["i_peak_oa2_network_ua"]
    currents = network.output_currents(engine.design()[0], [1e6])
    assert result["i_peak_oa1_ua"] >= currents[0][0] * 1e6
    assert result["i_peak_oa2_ua"] >= currents[2][0] * 1e6


def test_peak_currents_follow_the_impedance_factors():
    raised = report.summary(y1=2.0, y2=2.0)
    plain = report.summary()
    assert raised["i_peak_oa1_ua"] == pytest.approx(2 * plain["i_peak_oa1_ua"], rel=1e-6)
    assert raised["i_peak_oa2_network_ua"] == pytest.approx(2 * plain["i_peak_oa2_network_ua"], rel=1e-6)


# ---- DR1: f_notch at the corners against the depth window -----------------

def test_window_holds_the_corner_spread(result):
    corners = result["f_notch_corners_mhz"]
    assert len(corners) == 7
    low, high = report.DEPTH_WINDOW_HZ
    # the notch must lie a factor 1.5 inside each edge of the 5 to 20 MHz window
    assert min(corners.values()) * 1e6 > 1.5 * low
    assert max(corners.values()) * 1e6 < high / 1.5
    assert result["window_room"]["low"] > 1.5 and result["window_room"]["high"] > 1.5
    assert result["f_notch_lowest"] == "ss_hot"
    assert result["f_notch_highest"] == "ff_cold"


@pytest.mark.parametrize("values, expected", [
    ([8.0e6, 12.0e6], {"low": 1.6, "high": 20 / 12}),
    ([12.0e6, 8.0e6], {"low": 1.6, "high": 20 / 12}),
])
def test_window_room_in_both_orders(values, expected):
    room = report.window_room(values)
    assert room == pytest.approx(expected)


# ---- the generated page ------------------------------------------------------

def test_page_says_it_is_generated():
    text = (ROOT / "doc" / "scaling.md").read_text()
    assert "Generated by `make doc`" in text.splitlines()[0]

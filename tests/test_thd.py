"""thd bench on stand-ins of known distortion"""

import math
import re
import subprocess
from pathlib import Path

import pytest

from nilnotchkit import sim
from nilnotchkit.blocks import thdbench

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

ROW_DECKS = [case.name for case in thdbench.row_cases()]
FULL_SCALE = 0.4

# HD3 near -55 dB and HD2 near -58 dB at full scale
CUBIC = 0.0445
SQUARE = 0.0063
HARMONIC_LEVEL = FULL_SCALE * 10 ** (-55 / 20)


def header(params):
    return sim.corner_header("* thd test run") + ".param " + " ".join(
        f"{name}={value:.9g}" for name, value in params.items()) + "\n"


def run_bench(folder, stand_in, params, name="thd", form="short"):
    """The committed deck of one case, unchanged, on a stand-in notch from tests/cases."""
    deck = header(params) + (CASES / stand_in).read_text() + (ROOT / "benches" / f"{name}.sp").read_text()
    return sim.run(deck, folder, form=form)


def polynomial(folder, gain=1.0, square=0.0, cubic=0.0, cm_cut=1.0, name="thd", form="short"):
    params = {"gain": gain, "square": square, "cubic": cubic, "cm_cut": cm_cut}
    return run_bench(folder, "thd_standin.spice", params, name, form)


def harmonics(folder, levels):
    params = {f"level{k}": levels.get(k, 0.0) for k in range(2, 11)}
    return run_bench(folder, "thd_harmonics.spice", params)


def hand_polynomial(gain, square, cubic, amplitude=FULL_SCALE):
    """Fundamental and THD of -(gain x + square x^2 + cubic x^3) for x = amplitude sin."""
    # x^2 = A^2 (1 - cos 2)/2 and x^3 = A^3 (3 sin - sin 3)/4
    h1 = gain * amplitude + 3 * cubic * amplitude ** 3 / 4
    h2 = square * amplitude ** 2 / 2
    h3 = cubic * amplitude ** 3 / 4
    return h1, 20 * math.log10(math.hypot(h2, h3) / h1)


def read(log):
    return thdbench.read(log)


def report(name, found, thd_db):
    print(f"{name}: hand THD {thd_db:.3f} dB; bench {found['thd_db']:.3f} dB", flush=True)


def assert_figures(found, h1, thd_db):
    assert found["thd_db"] == pytest.approx(thd_db, abs=0.2)
    assert found["h1_v"] == pytest.approx(h1, rel=1e-3)


# ---- known distortion --------------------------------------------------------

@pytest.mark.parametrize("name", ROW_DECKS)
@pytest.mark.parametrize("form", ["short", "long"])
def test_cubic_term(pdk_root, tmp_path, name, form):
    h1, thd_db = hand_polynomial(1.0, 0.0, CUBIC)
    assert -56 < thd_db < -54
    found = read(polynomial(tmp_path, cubic=CUBIC, name=name, form=form))
    report(f"cubic, {name}, {form} form", found, thd_db)
    assert_figures(found, h1, thd_db)


@pytest.mark.parametrize("case", thdbench.spare_cases(), ids=lambda case: case.name)
def test_cases_above_full_scale_against_the_cubic_term(pdk_root, tmp_path, case):
    h1, thd_db = hand_polynomial(1.0, 0.0, CUBIC, amplitude=case.scale * FULL_SCALE)
    found = read(polynomial(tmp_path, cubic=CUBIC, name=case.name))
    report(f"{case.scale:g} x full scale, {case.name}", found, thd_db)
    assert_figures(found, h1, thd_db)


def test_a_cubic_term_grows_as_the_square_of_the_amplitude(pdk_root, tmp_path):
    full = read(polynomial(tmp_path / "full", cubic=CUBIC))["thd_db"]
    above = read(polynomial(tmp_path / "above", cubic=CUBIC, name="thd_1p4"))["thd_db"]
    print(f"1.4 x full scale reads {above - full:.2f} dB above full scale", flush=True)
    assert above - full == pytest.approx(40 * math.log10(1.4), abs=0.3)


def test_even_term_is_counted(pdk_root, tmp_path):
    h1, thd_db = hand_polynomial(1.0, SQUARE, CUBIC)
    _, odd_only_db = hand_polynomial(1.0, 0.0, CUBIC)
    assert thd_db - odd_only_db > 1.5
    found = read(polynomial(tmp_path, square=SQUARE, cubic=CUBIC))
    report("square and cubic", found, thd_db)
    assert_figures(found, h1, thd_db)


@pytest.mark.parametrize("order", range(2, 10))
def test_each_harmonic_is_counted(pdk_root, tmp_path, order):
    found = read(harmonics(tmp_path, {order: HARMONIC_LEVEL}))
    thd_db = 20 * math.log10(HARMONIC_LEVEL / FULL_SCALE)
    report(f"harmonic {order} alone", found, thd_db)
    assert_figures(found, FULL_SCALE, thd_db)


def test_unequal_harmonics_add_as_power(pdk_root, tmp_path):
    levels = {k: HARMONIC_LEVEL * (11 - k) / 9 for k in range(2, 10)}
    thd_db = 10 * math.log10(sum(level ** 2 for level in levels.values()) / FULL_SCALE ** 2)
    found = read(harmonics(tmp_path, levels))
    report("harmonics 2 to 9 at unequal levels", found, thd_db)
    assert_figures(found, FULL_SCALE, thd_db)


def test_tenth_harmonic_is_left_out(pdk_root, tmp_path):
    found = read(harmonics(tmp_path, {10: 10 * HARMONIC_LEVEL}))
    report("harmonic 10 alone, at -35 dB", found, -math.inf)
    assert found["thd_db"] < -80


# ---- runs that must be voided ------------------------------------------------

def assert_voided(folder, name):
    text = (folder / "run.log").read_text()
    assert "error: the fundamental is below 0.1 V peak" in text
    print(f"{name} voided", flush=True)


@pytest.mark.parametrize("name", ROW_DECKS)
def test_dead_block_voids_the_run(pdk_root, tmp_path, name):
    with pytest.raises(sim.SimError, match="exited with 1"):
        polynomial(tmp_path, gain=0.0, name=name)
    assert_voided(tmp_path, name)


@pytest.mark.parametrize("name, dead", [("thd_cm_high", True), ("thd_cm_low", False), ("thd", False)])
def test_a_block_dead_above_the_common_mode_voids_only_that_deck(pdk_root, tmp_path, name, dead):
    # the stand-in goes flat only where the input common mode is more than 25 mV above VOCM
    if dead:
        with pytest.raises(sim.SimError, match="exited with 1"):
            polynomial(tmp_path, cubic=CUBIC, cm_cut=0.025, name=name)
        assert_voided(tmp_path, name)
    else:
        found = read(polynomial(tmp_path, cubic=CUBIC, cm_cut=0.025, name=name))
        assert found["h1_v"] > 0.3


@pytest.mark.parametrize("gain, kept", [(0.245, False), (0.255, True)])
def test_fundamental_floor_at_its_edge(pdk_root, tmp_path, gain, kept):
    # fundamentals of 98 and 102 mV peak, either side of the 0.1 V floor
    if kept:
        found = read(polynomial(tmp_path, gain=gain))
        print(f"gain {gain}: fundamental {found['h1_v'] * 1e3:.1f} mV, kept", flush=True)
        assert found["h1_v"] == pytest.approx(gain * FULL_SCALE, rel=1e-3)
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            polynomial(tmp_path, gain=gain)
        assert_voided(tmp_path, "thd")


# ---- a log that lacks a figure ---------------------------------------------------

@pytest.mark.parametrize("damage, words", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("h1_v")),
     "no value for h1_v"),
    (lambda text: text.replace("thd_db = -", "thd_db = -x"), "thd_db has no number"),
    (lambda text: re.sub(r"^h1_v = .*$", "h1_v = nan", text, flags=re.M), "h1_v is nan"),
    (None, "is missing"),
])
def test_missing_or_garbled_log_fails(pdk_root, tmp_path, damage, words):
    log = polynomial(tmp_path / "run", cubic=CUBIC)
    read(log)
    damaged = tmp_path / "damaged.log"
    if damage is not None:
        damaged.write_text(damage(log.read_text()))
    with pytest.raises(sim.SimError, match=words):
        read(damaged)
    print(f"damaged log refused: {words}", flush=True)


# ---- the form ------------------------------------------------------------------------

@pytest.mark.parametrize("form", ["", "medium", "shorter"])
def test_a_form_other_than_short_or_long_voids_the_run(pdk_root, tmp_path, form):
    deck = header({"gain": 1.0, "square": 0.0, "cubic": CUBIC, "cm_cut": 1.0}) + \
        (CASES / "thd_standin.spice").read_text() + (ROOT / "benches" / "thd.sp").read_text()
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(sim.spiceinit().replace("set bench_form=short", f"set bench_form={form}"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    print(f"bench_form {form!r}: exit {result.returncode}", flush=True)
    assert result.returncode == 1
    assert "not short or long" in result.stdout + result.stderr


def test_sim_refuses_an_unknown_form(tmp_path):
    with pytest.raises(sim.SimError, match="no deck has a form 'medium'"):
        sim.run("* nothing\n.end\n", tmp_path, form="medium")


@pytest.mark.parametrize("case", thdbench.CASES, ids=lambda case: case.name)
def test_each_period_holds_a_whole_number_of_steps_of_at_most_2_ns(case):
    samples = math.ceil(1 / (case.tone_hz * thdbench.MAX_STEP_S))
    step = 1 / (case.tone_hz * samples)
    assert step <= thdbench.MAX_STEP_S
    assert step > thdbench.MAX_STEP_S * (samples - 1) / samples
    assert f"let samples = ceil(1 / (tone * {thdbench.MAX_STEP_S:g}))" in thdbench.deck(case)

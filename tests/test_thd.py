"""thd bench on stand-ins of known distortion"""

import math
import re
from pathlib import Path

import pytest

from nilnotchkit import sim

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "thd.sp"
CASES = ROOT / "tests" / "cases"

THD_FIGURES = ["thd_db", "thd_3mhz_db", "thd_cm_low_db", "thd_cm_high_db"]
H1_FIGURES = ["h1_v", "h1_3mhz_v", "h1_cm_low_v", "h1_cm_high_v"]
FULL_SCALE = 0.4

# HD3 near -55 dB and HD2 near -58 dB at full scale
CUBIC = 0.0445
SQUARE = 0.0063
HARMONIC_LEVEL = FULL_SCALE * 10 ** (-55 / 20)


def header(params):
    return sim.corner_header("* thd test run") + ".param " + " ".join(
        f"{name}={value:.9g}" for name, value in params.items()) + "\n"


def run_bench(folder, stand_in, params):
    """The committed deck, unchanged, on a stand-in notch from tests/cases."""
    deck = header(params) + (CASES / stand_in).read_text() + BENCH.read_text()
    return sim.run(deck, folder)


def polynomial(folder, gain=1.0, square=0.0, cubic=0.0, cm_cut=1.0):
    params = {"gain": gain, "square": square, "cubic": cubic, "cm_cut": cm_cut}
    return run_bench(folder, "thd_standin.spice", params)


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
    return sim.read_figures(log, THD_FIGURES + H1_FIGURES)


def report(name, found, thd_db):
    print(f"{name}: hand THD {thd_db:.3f} dB; bench " +
          ", ".join(f"{figure} {found[figure]:.3f}" for figure in THD_FIGURES), flush=True)


def assert_figures(found, h1, thd_db):
    for figure in THD_FIGURES:
        assert found[figure] == pytest.approx(thd_db, abs=0.2), figure
    for figure in H1_FIGURES:
        assert found[figure] == pytest.approx(h1, rel=1e-3), figure


# ---- known distortion --------------------------------------------------------

def test_cubic_term(pdk_root, tmp_path):
    h1, thd_db = hand_polynomial(1.0, 0.0, CUBIC)
    assert -56 < thd_db < -54
    found = read(polynomial(tmp_path, cubic=CUBIC))
    report("cubic", found, thd_db)
    assert_figures(found, h1, thd_db)


def test_cases_above_full_scale_against_the_cubic_term(pdk_root, tmp_path):
    log = polynomial(tmp_path, cubic=CUBIC)
    found = sim.read_figures(log, ["thd_db", "thd_1p2_db", "thd_1p4_db", "thd_3mhz_1p2_db"])
    # the stand-in is flat in frequency, so the 3 MHz case at 1.2 x reads as the 1 MHz one
    for name, scale in (("thd_db", 1.0), ("thd_1p2_db", 1.2), ("thd_1p4_db", 1.4), ("thd_3mhz_1p2_db", 1.2)):
        _, thd_db = hand_polynomial(1.0, 0.0, CUBIC, amplitude=scale * FULL_SCALE)
        print(f"{scale:g} x full scale: hand THD {thd_db:.3f} dB, bench {found[name]:.3f} dB", flush=True)
        assert found[name] == pytest.approx(thd_db, abs=0.2), name

    # a cubic term's HD3 grows as the square of the amplitude
    assert found["thd_1p4_db"] - found["thd_db"] == pytest.approx(40 * math.log10(1.4), abs=0.3)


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
    for figure in THD_FIGURES:
        assert found[figure] < -80, figure


# ---- runs that must be voided ------------------------------------------------

def assert_voided(folder, case):
    text = (folder / "run.log").read_text()
    assert f"error: the fundamental of case {case} is below 0.1 V peak" in text
    print(f"voided on case {case}", flush=True)


def test_dead_block_voids_the_run(pdk_root, tmp_path):
    with pytest.raises(sim.SimError, match="exited with 1"):
        polynomial(tmp_path, gain=0.0)
    assert_voided(tmp_path, "f1")


def test_dead_high_common_mode_copy_voids_the_run(pdk_root, tmp_path):
    # the stand-in goes flat only where the input common mode is 50 mV above VOCM
    with pytest.raises(sim.SimError, match="exited with 1"):
        polynomial(tmp_path, cubic=CUBIC, cm_cut=0.025)
    assert_voided(tmp_path, "hi")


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
        assert_voided(tmp_path, "f1")


# ---- a log that lacks a figure ---------------------------------------------------

@pytest.mark.parametrize("damage, words", [
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("thd_3mhz_db")),
     "no value for thd_3mhz_db"),
    (lambda text: text.replace("thd_db = -", "thd_db = -x"), "thd_db has no number"),
    (lambda text: re.sub(r"^h1_cm_high_v = .*$", "h1_cm_high_v = nan", text, flags=re.M), "h1_cm_high_v is nan"),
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

"""Tests of the resistor noise: (7), (8), the exact closed loop, ngspice and the DR"""

import contextlib
import io
import json
import math
import shutil

import numpy as np
import pytest

from nilnotchkit import cli, sim
from nilnotchkit.scaling import engine, noise, passives
from nilnotchkit.scaling.network import ScalingError, f0, f3db, f_notch, responses

K = 1.380649e-23


def table1():
    return engine.review_rule()[0]


def conductances(net):
    return 1 / net.R1, 1 / net.R2, 1 / net.R3, 1 / net.R4


def hand_h(net, freq):
    """H(jw) of one half, written out from the nodal equations."""
    g1, g2, g3, g4 = conductances(net)
    w = 2 * math.pi * freq
    return -(g1 * g3 - w * w * net.C1 * net.CA) / (g2 * g3 - w * w * net.CA * net.CB + 1j * w * net.CA * g4)


def hand_edge(net):
    """The -3 dB edge from the quadratic in w^2 that |H|^2 = H(0)^2 / 2 gives."""
    g1, g2, g3, g4 = conductances(net)
    n0, a = g1 * g3, net.C1 * net.CA
    d0, b, c = g2 * g3, net.CA * net.CB, (net.CA * g4) ** 2
    roots = np.roots([2 * d0 ** 2 * a ** 2 - n0 ** 2 * b ** 2,
                      -4 * d0 ** 2 * n0 * a + 2 * n0 ** 2 * d0 * b - n0 ** 2 * c,
                      d0 ** 2 * n0 ** 2])
    u = min(r.real for r in roots if abs(r.imag) < 1e-9 * abs(r) and r.real > 0)
    return math.sqrt(u) / (2 * math.pi)


def hand_exact(net, temp_c, f_low, f_high):
    """The exact closed-loop noise of one half in closed form.

    With x = f/f_notch the density is A/(1 - x^2)^2 + B x^2/(1 - x^2)^2, and
    x/(2(1 - x^2)) +- ln((1 + x)/(1 - x))/4 are the two antiderivatives.
    """
    g1, g2, g3, g4 = conductances(net)
    four_kt = 4 * K * (temp_c + 273.15)
    fn = math.sqrt(g1 * g3 / (net.C1 * net.CA)) / (2 * math.pi)
    a = four_kt * (g1 + g2) / g1 ** 2
    b = four_kt * (g3 + g4) * (net.CA * 2 * math.pi * fn) ** 2 / (g1 * g3) ** 2

    def first(x):
        return x / (2 * (1 - x * x)) + math.log((1 + x) / (1 - x)) / 4

    def second(x):
        return x / (2 * (1 - x * x)) - math.log((1 + x) / (1 - x)) / 4

    lo, hi = f_low / fn, f_high / fn
    return fn * (a * (first(hi) - first(lo)) + b * (second(hi) - second(lo)))


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """`nilnotchkit noise --json`, run once for the module."""
    runs = tmp_path_factory.mktemp("noise")
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        code = cli.main(["noise", "--json", "--runs", str(runs)])
    assert code == 0
    return json.loads(buffer.getvalue())


# ---- lcapy's expressions against the hand-written network ------------------

def test_lcapy_response_equals_nodal_equations():
    net = table1()
    f = noise.expressions()
    values = [getattr(net, name) for name in noise.ELEMENTS]
    for freq in (1e3, 1e6, 3e6, 9e6):
        s = 2j * math.pi * freq
        print(f"{freq:g} Hz: lcapy {f['h'](s, *values):.6g}, by hand {hand_h(net, freq):.6g}")
        assert f["h"](s, *values) == pytest.approx(hand_h(net, freq), rel=1e-9)
        assert f["h"](s, *values) == pytest.approx(complex(responses(net, [freq])[0][0]), rel=1e-9)


def test_transimpedances_by_hand():
    net = table1()
    g1, g2, g3, g4 = conductances(net)
    f = noise.expressions()
    values = [getattr(net, name) for name in noise.ELEMENTS]
    s = 2j * math.pi * 1e6
    d = s * s * net.CA * net.CB + s * net.CA * g4 + g2 * g3
    assert abs(f["z1"](s, *values)) == pytest.approx(g3 / abs(d), rel=1e-9)
    assert abs(f["z2"](s, *values)) == pytest.approx(abs(s * net.CA / d), rel=1e-9)


# ---- densities at one point, by hand ---------------------------------------

def test_eq7_by_hand():
    net = table1()
    hand = 4 * K * 300.15 * (1 / net.R1 + 1 / net.R2) * net.R1 ** 2
    got = noise.densities(net, [1e3, 2e6])["eq7"]
    print(f"eq7: {got[0]:.6g} V^2/Hz, by hand {hand:.6g}")
    assert got == pytest.approx([hand, hand], rel=1e-9)


def test_eq8_by_hand():
    net = table1()
    freq = 1e6
    w = 2 * math.pi * freq
    hand = (4 * K * 300.15 * (1 / net.R3 + 1 / net.R4) * abs(net.R4 / (1 + 1j * w * net.CB * net.R4)) ** 2
            / abs(hand_h(net, freq)) ** 2)
    got = noise.densities(net, [freq])["eq8"][0]
    print(f"eq8 at 1 MHz: {got:.6g} V^2/Hz, by hand {hand:.6g}")
    assert got == pytest.approx(hand, rel=1e-9)


def test_exact_by_hand():
    net = table1()
    g1, g2, g3, g4 = conductances(net)
    freq = 2e6
    w = 2 * math.pi * freq
    n = g1 * g3 - w * w * net.C1 * net.CA
    four_kt = 4 * K * 300.15
    parts = noise.densities(net, [freq])
    assert parts["exact_r1r2"][0] == pytest.approx(four_kt * (g1 + g2) * g3 ** 2 / n ** 2, rel=1e-9)
    assert parts["exact_r3r4"][0] == pytest.approx(four_kt * (g3 + g4) * (w * net.CA) ** 2 / n ** 2, rel=1e-9)


def test_density_follows_temperature():
    net = table1()
    cold = noise.densities(net, [1e6], -40.0)["exact_r1r2"][0]
    hot = noise.densities(net, [1e6], 125.0)["exact_r1r2"][0]
    assert hot / cold == pytest.approx(398.15 / 233.15, rel=1e-12)


# ---- the integrals and the edge --------------------------------------------

def test_edge_by_hand():
    net = table1()
    print(f"edge: {f3db(net):.2f} Hz, by hand {hand_edge(net):.2f} Hz")
    assert f3db(net) == pytest.approx(hand_edge(net), rel=1e-6)


def test_exact_integral_by_hand():
    net = table1()
    parts = noise.integrate(net)
    hand = hand_exact(net, 27.0, 1e3, hand_edge(net))
    print(f"exact: {noise.db(parts['exact']):.4f} dB, by hand {noise.db(hand):.4f} dB")
    assert parts["exact"] == pytest.approx(hand, rel=1e-5)
    # the same integral taken to f0 or to the notch instead lies far away
    assert hand_exact(net, 27.0, 1e3, f0(net)) < 0.8 * hand
    assert hand_exact(net, 27.0, 1e3, 0.95 * f_notch(net)) > 2 * hand


def test_eq7_eq8_integrals_by_second_method():
    net = table1()
    parts = noise.integrate(net)
    edge = hand_edge(net)
    assert parts["eq7"] == pytest.approx(noise.densities(net, [1e3])["eq7"][0] * (edge - 1e3), rel=1e-6)
    freqs = np.linspace(1e3, edge, 200001)
    trapezoid = np.trapezoid(noise.densities(net, freqs)["eq8"], freqs)
    assert parts["eq8"] == pytest.approx(trapezoid, rel=1e-6)


def test_impedance_scaling_halves_the_noise():
    low = noise.integrate(engine.design(1.0, 1.0)[0])["exact"]
    high = noise.integrate(engine.design(2.0, 2.0)[0])["exact"]
    assert low / high == pytest.approx(2.0, rel=1e-6)


def test_integral_refuses_a_band_through_the_notch():
    net = table1()
    with pytest.raises(ScalingError):
        noise.integrate(net, edge_hz=20e6)
    with pytest.raises(ScalingError, match="empty"):
        noise.integrate(net, edge_hz=500.0)
    with pytest.raises(ScalingError, match="absolute zero"):
        noise.densities(net, [1e6], -300.0)


def test_dr_of_a_power_by_hand():
    # 0.08 V^2 over twice 1e-9 V^2
    assert noise.dr_db(1e-9) == pytest.approx(10 * math.log10(0.08 / 2e-9), abs=1e-12)
    for bad in (0.0, -1e-9, float("nan"), "1e-9"):
        with pytest.raises(ScalingError):
            noise.dr_db(bad)


# ---- the proof's comparison and the worst corner ---------------------------

@pytest.mark.parametrize("ratio, holds", [
    (0.7999, False), (0.8001, True), (1.0, True), (1.1999, True), (1.2001, False)])
def test_proof_bound_either_side(ratio, holds):
    assert noise.proof_holds(ratio) is holds


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), 0.0, -1.0, "1.0", None, True])
def test_proof_refuses_a_garbled_ratio(bad):
    with pytest.raises(ScalingError):
        noise.proof_holds(bad)


def test_worst_corner_in_either_order():
    assert noise.worst({"tt": 72.9, "ff_hot": 71.2}) == "ff_hot"
    assert noise.worst({"ff_hot": 71.2, "tt": 72.9}) == "ff_hot"
    assert noise.worst({"tt": 72.9, "ff_hot": 71.2, "ss_cold": 74.4}) == "ff_hot"
    for bad in ({}, {"tt": float("nan")}, {"tt": None}):
        with pytest.raises(ScalingError):
            noise.worst(bad)


# ---- ngspice .noise: the second simulation and its output -------------------

def test_spice_agrees_with_the_exact_closed_loop(tmp_path, pdk_root):
    net = table1()
    parts = noise.integrate(net)
    spice = noise.run_spice(net, tmp_path / "half", edge_hz=parts["edge_hz"])
    both = noise.run_spice(net, tmp_path / "both", edge_hz=parts["edge_hz"], differential=True)
    print(f"ngspice {noise.db(spice['total_v2']):.4f} dB, exact {noise.db(parts['exact']):.4f} dB, "
          f"differential over half {both['total_v2'] / spice['total_v2']:.6f}")
    assert spice["total_v2"] == pytest.approx(parts["exact"], rel=2e-3)
    assert both["total_v2"] == pytest.approx(2 * spice["total_v2"], rel=1e-4)
    # the spectrum at one point
    k = int(np.searchsorted(spice["freqs"], 2e6))
    exact = noise.densities(net, spice["freqs"][k:k + 1])
    assert spice["density_v2"][k] == pytest.approx(exact["exact_r1r2"][0] + exact["exact_r3r4"][0], rel=2e-3)


def test_spice_follows_the_corner_temperature(tmp_path, pdk_root):
    net = table1()
    hot = noise.integrate(net, 125.0)
    spice = noise.run_spice(net, tmp_path, temp_c=125.0, edge_hz=hot["edge_hz"])
    assert spice["total_v2"] == pytest.approx(hot["exact"], rel=2e-3)


def test_proof_eq7_eq8_against_spice(tmp_path, pdk_root):
    net = table1()
    parts = noise.integrate(net)
    spice = noise.run_spice(net, tmp_path, edge_hz=parts["edge_hz"])
    ratio = spice["total_v2"] / parts["eq7_eq8"]
    print(f"proof: ngspice over (7)+(8) = {ratio:.4f}")
    assert noise.proof_holds(ratio)


@pytest.fixture
def small_run(tmp_path, pdk_root):
    """A real .noise run of five points, to be damaged by each case."""
    net = table1()
    edge = f3db(net)
    folder = tmp_path / "good"
    noise.run_spice(net, folder, edge_hz=edge, points=5)
    return folder, edge


def damaged(small_run, tmp_path, name, change):
    folder, edge = small_run
    copy = tmp_path / name
    shutil.copytree(folder, copy)
    change(copy)
    return copy, edge


def test_small_run_reads(small_run):
    folder, edge = small_run
    result = noise.read_spectrum(folder, edge, points=5)
    assert len(result["freqs"]) == 5 and result["total_v2"] > 0


def _edit(name, old, new):
    def change(folder):
        path = folder / name
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return change


def _drop_line(name, start):
    def change(folder):
        path = folder / name
        lines = path.read_text().splitlines(keepends=True)
        kept = [line for line in lines if not line.strip().startswith(start)]
        assert len(kept) == len(lines) - 1
        path.write_text("".join(kept))
    return change


def _delete(name):
    def change(folder):
        (folder / name).unlink()
    return change


def _last_row_garbled(folder):
    path = folder / noise.SPECTRUM_FILE
    lines = path.read_text().splitlines()
    lines[-1] = lines[-1].split()[0] + " 3.6e-08x"
    path.write_text("\n".join(lines) + "\n")


def _last_row_dropped(folder):
    path = folder / noise.SPECTRUM_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")


@pytest.mark.parametrize("name, change, message", [
    ("no_log", _delete("run.log"), "missing"),
    ("no_spectrum", _delete(noise.SPECTRUM_FILE), "missing"),
    ("no_total", _drop_line("run.log", "inoise_total"), "no value for inoise_total"),
    ("total_nan", _edit("run.log", "inoise_total = ", "inoise_total = nan #"), "inoise_total"),
    ("error_line", _edit("run.log", "inoise_total", "Error: no such vector\ninoise_total"), "ngspice reported"),
    ("garbled_row", _last_row_garbled, "not a number"),
    ("short_spectrum", _last_row_dropped, "not 5"),
    ("wrong_header", _edit(noise.SPECTRUM_FILE, "inoise_spectrum", "onoise_spectrum"), "header"),
])
def test_damaged_noise_output_fails(small_run, tmp_path, name, change, message):
    folder, edge = damaged(small_run, tmp_path, name, change)
    with pytest.raises(sim.SimError, match=message):
        noise.read_spectrum(folder, edge, points=5)


def test_sweep_to_another_edge_fails(small_run):
    folder, edge = small_run
    with pytest.raises(sim.SimError, match="sweep runs"):
        noise.read_spectrum(folder, 1.1 * edge, points=5)


# ---- the command line and the DR at the corners (DR4) -----------------------

def test_command_prints_every_key(pdk_root, printed):
    for key in ("eq7_eq8_db", "exact_db", "spice_db", "proof_ratio", "dr_resistor_db"):
        assert key in printed
    corners = [corner.name for corner in passives.load_corners()]
    assert list(printed["dr_resistor_db"]) == corners
    assert printed["proof_ratio"] == pytest.approx(10 ** ((printed["spice_db"] - printed["eq7_eq8_db"]) / 10))
    assert printed["proof_holds"] is True


def test_one_corner_dr_by_hand(printed):
    """DR4: ff_hot, the drawn design at 125 C with the bcs spreads, in closed form."""
    net, _ = engine.design(1.0, 1.0)
    at = passives.drawn(net).corners["ff_hot"]
    corner, drawn = at.corner, at.net
    assert corner.temp == 125.0 and (corner.res, corner.cap) == ("bcs", "bcs")
    half = hand_exact(drawn, 125.0, 1e3, hand_edge(drawn))
    hand = 10 * math.log10(0.08 / (2 * half))
    print(f"ff_hot: {printed['dr_resistor_db']['ff_hot']:.4f} dB, by hand {hand:.4f} dB")
    assert printed["dr_resistor_db"]["ff_hot"] == pytest.approx(hand, abs=1e-3)


def test_budget_from_the_worst_corner(printed):
    dr = printed["dr_resistor_db"]
    worst = min(dr, key=dr.get)
    assert printed["dr_worst_corner"] == worst
    assert printed["dr_limit_db"] == passives.load_spec("dr")["min"]
    assert printed["dr_budget_db"] == pytest.approx(dr[worst] - printed["dr_limit_db"])


def test_table1_level_against_the_plan(printed):
    # the plan's figures at Table 1's level (section Budgets), to its one decimal
    assert printed["dr_table1_db"]["tt"] == pytest.approx(72.1, abs=0.05)
    assert printed["dr_table1_db"]["ff_hot"] == pytest.approx(70.4, abs=0.05)

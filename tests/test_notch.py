"""Notch netlist and notch bench tests"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from nilnotchkit import sim
from nilnotchkit.blocks import benches, bias, notch, ota, point
from nilnotchkit.scaling import engine, network

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "notch.sp"
STAND_IN = ROOT / "tests" / "cases" / "notch_ideal.spice"
FIGURES = ["dc_gain_db", "depth_db", "f_notch_mhz", "edge_mhz", "passband_err_db"]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}

# the stand-in's Table 1 values at R = 10 kOhm
C_F = engine.capacitor()
IDEAL = network.Network(R1=10e3, R2=10e3, R3=10e3, R4=10e3, CA=C_F, CB=C_F, C1=0.1 * C_F)


@pytest.fixture(scope="module")
def design():
    return point.load(ROOT / "design" / "notch.toml")


@pytest.fixture(scope="module")
def counts():
    return benches.drawn(ROOT).counts


@pytest.fixture(scope="module")
def text(design, counts):
    return notch.netlist(design, counts)



def bench(cells):
    """The committed notch bench on the given cells, without its title line."""
    body = DECK.read_text().split("\n", 1)[1]
    return sim.corner_header("* notch bench test run") + cells + "\n" + body


def stand_in(**params):
    """The ideal stand-in with some of its parameters' defaults changed."""
    text = STAND_IN.read_text()
    for name, value in params.items():
        text, found = re.subn(rf"(?m)^(\.subckt notch .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert found == 1, name
    return text


def run(tmp_path, cells):
    log = sim.run(bench(cells), tmp_path / "run")
    return sim.read_figures(log, FIGURES)


def voided(tmp_path, cells):
    """Run the bench where it must void, and return its log."""
    with pytest.raises(sim.SimError):
        run(tmp_path, cells)
    return (tmp_path / "run" / "run.log").read_text()


def ideal_db(freqs, gain=1.0, leak=0.0):
    net = IDEAL.admittances_times(R1=gain, C1=gain)
    vout, _ = network.responses(net, freqs)
    return 20 * np.log10(np.abs(vout - leak))


# ---- the writer ----------------------------------------------------------------

def test_ports_match_the_configuration(text):
    config = (ROOT / "signoff" / "notch.toml").read_text()
    block = config[config.index('name = "notch"'):]
    assert re.search(r'ports = "([^"]+)"', block).group(1) == notch.PORTS
    assert f".subckt notch {notch.PORTS}" in text


def test_only_kit_devices_and_the_cells(text):
    body = [line for line in text.splitlines() if line and not line.startswith(("*", "."))]
    instances = [line.split()[0] for line in body if line.split()[-1] in ("ota", "bias")]
    assert instances == ["Xbias", "Xoa1", "Xoa2"]
    for line in body:
        assert line.startswith("X"), line
        assert not re.search(r"\bm\s*=", line), line
        words = [word for word in line.split() if "=" not in word]
        assert words[-1] in KIT_DEVICES | {"ota", "bias"}, line


def ends(text, name):
    """Terminal nodes and unit count of one string or bank of kit devices."""
    lines = [line.split() for line in text.splitlines() if line.startswith(f"X{name}_")]
    assert lines, name
    if lines[0][-3] == "rppd":
        assert all(one[2] == two[1] for one, two in zip(lines, lines[1:])), name
        return {lines[0][1], lines[-1][2]}, len(lines)
    assert len({(words[1], words[2]) for words in lines}) == 1, name
    return {lines[0][1], lines[0][2]}, len(lines)


def test_each_half_with_one_crossing_on_r3(text, counts):
    print(f"counts from the engine: {counts}", flush=True)
    expected = {
        "R1AP": ({"INP", "R1P_MID"}, counts["R1"] // 2),
        "R1BP": ({"R1P_MID", "S1N"}, counts["R1"] // 2),
        "R2P": ({"OUTP", "S1N"}, counts["R2"]),
        "CAP": ({"S1N", "O1P"}, counts["CA"]),
        "R3P": ({"O1N", "S2N"}, counts["R3"]),
        "CBP": ({"S2N", "OUTP"}, counts["CB"]),
        "R4P": ({"S2N", "OUTP"}, counts["R4"]),
        "C1P": ({"S2N", "INP"}, counts["C1"]),
    }
    mirror = {"INP": "INN", "R1P_MID": "R1N_MID", "S1N": "S1P", "OUTP": "OUTN",
              "O1P": "O1N", "O1N": "O1P", "S2N": "S2P"}
    for name, (nodes, units) in expected.items():
        assert ends(text, name) == (nodes, units), name
        mirrored = {mirror[node] for node in nodes}
        assert ends(text, name[:-1] + "N") == (mirrored, units), name
    assert "Xoa1 VDD VSS PD IB1 S1P S1N O1P O1N VREF CM1 CM1 ota" in text
    assert "Xoa2 VDD VSS PD IB2 S2P S2N OUTP OUTN VREF CM2 CM2 ota" in text


def test_gated_dividers(text, design):
    ratio, upper, lower, _ = notch.read_vocm(design)
    assert lower / (upper + lower) == pytest.approx(ratio, abs=1e-12)
    for node in ("VREF", "VOCM"):
        assert ends(text, f"RT{node}") == ({f"T{node}", node}, upper)
        assert ends(text, f"RB{node}") == ({node, "VSS"}, lower)
        assert re.search(rf"(?m)^XMT{node} T{node} PD VDD VDD sg13_lv_pmos ", text)
        assert re.search(rf"(?m)^XMP{node} {node} PD VSS VSS sg13_lv_nmos ", text)


@pytest.mark.parametrize("change, words", [
    ({"ratio": 0.57}, "not a whole share"),
    ({"divider_units": 1}, "whole number of at least 2"),
    ({"switch_p": {"w_um": 4.0, "l_um": 0.1, "ng": 1}}, "below the kit's"),
])
def test_writer_refuses_a_bad_divider(design, counts, change, words):
    broken = {**design, "vocm": {**design["vocm"], **change}}
    with pytest.raises(point.PointError, match=words):
        notch.netlist(broken, counts)


def test_writer_refuses_a_missing_divider(design, counts):
    broken = {key: value for key, value in design.items() if key != "vocm"}
    with pytest.raises(point.PointError, match=r"no \[vocm\] table"):
        notch.netlist(broken, counts)


# ---- the bench on the ideal stand-in ----------------------------------------------

def test_ideal_notch_against_table_1(pdk_root, tmp_path):
    found = run(tmp_path, stand_in())
    print(f"ideal stand-in: {found}", flush=True)
    freqs = np.linspace(3.0e6, 4.5e6, 150001)
    edge = freqs[np.argmax(ideal_db(freqs) < -3)]
    assert found["dc_gain_db"] == pytest.approx(0.0, abs=1e-3)
    assert found["f_notch_mhz"] == pytest.approx(10.0, rel=2e-3)
    assert found["edge_mhz"] == pytest.approx(edge / 1e6, rel=2e-3)
    assert found["passband_err_db"] < 0.01
    assert found["depth_db"] > 60


@pytest.mark.parametrize("gain", [1.05, 0.95])
def test_passband_error_of_each_sign(pdk_root, tmp_path, gain):
    # H(s) scaled by gain lies 20 log10(gain) from the required response everywhere
    found = run(tmp_path, stand_in(gain=gain))
    expected = abs(20 * math.log10(gain))
    print(f"gain {gain}: passband error {found['passband_err_db']:.4f} dB, by hand {expected:.4f} dB", flush=True)
    assert found["passband_err_db"] == pytest.approx(expected, abs=0.01)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(gain), abs=0.01)


def leak_for(margin_db):
    """The leak that puts the least gain margin_db below the nearer window edge, by bisection.

    A negative leak fills the notch and lifts the 20 MHz edge towards the notch, so the
    margin to that edge falls steadily as the leak grows from -0.001 to -0.09.
    """
    freqs = np.linspace(5e6, 20e6, 300001)
    filled, deep = -0.09, -0.001
    for _ in range(60):
        leak = (filled + deep) / 2
        response = ideal_db(freqs, leak=leak)
        if min(response[0], response[-1]) - response.min() > margin_db:
            deep = leak
        else:
            filled = leak
    return leak, ideal_db(np.array([1.0]), leak=leak)[0] - response.min()


@pytest.mark.parametrize("margin_db, kept", [(6.2, True), (5.8, False)])
def test_six_db_rule_at_its_edge(pdk_root, tmp_path, margin_db, kept):
    leak, depth = leak_for(margin_db)
    print(f"leak {leak:.5f}: least gain {margin_db} dB below the 20 MHz edge, depth {depth:.2f} dB", flush=True)
    if kept:
        found = run(tmp_path, stand_in(leak=f"{leak:.8f}"))
        assert found["depth_db"] == pytest.approx(depth, abs=0.05)
    else:
        assert "less than 6 dB below a window edge" in voided(tmp_path, stand_in(leak=f"{leak:.8f}"))


def test_falling_response_without_zeros_is_no_notch(pdk_root, tmp_path):
    log = voided(tmp_path, stand_in(c1scale=0))
    assert "lies on the window's edge" in log


def test_non_inverting_output_voids(pdk_root, tmp_path):
    assert "the DC gain is not inverting" in voided(tmp_path, stand_in(sign=-1))


def test_response_without_an_edge_voids(pdk_root, tmp_path):
    log = voided(tmp_path, stand_in(flat=1))
    assert re.search(r"(?im)^error.*edge_hz|edge_hz.*(fail|out of interval)", log), log[-2000:]


def least_block():
    """The committed window search, from its first line to the checks' end, without meas."""
    lines = DECK.read_text().splitlines()
    first = lines.index("let window_low = 5e6")
    last = lines.index("* report every failed check before the run is voided")
    return [line for line in lines[first:last] if not line.startswith("meas ")]


@pytest.mark.parametrize("first_db, second_db", [(-40.0, -30.0), (-30.0, -40.0)])
def test_least_gain_in_both_orders(pdk_root, tmp_path, first_db, second_db):
    # two dips inside the window; the deeper one is found wherever it lies
    deck = "\n".join([
        "* window search on two dips", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
        "let frequency = vector(9) * 2.5e6 + 1e6",
        "let h_db = vector(9) * 0 - 10",
        f"let h_db[3] = {first_db}", f"let h_db[5] = {second_db}",
        "let edge_low_db = -10", "let edge_high_db = -10", "let voided = 0",
        *least_block(),
        "print least_db k_least voided", ".endc", ".end", "",
    ])
    found = sim.read_figures(sim.run(deck, tmp_path), ["least_db", "k_least", "voided"])
    assert found["least_db"] == min(first_db, second_db)
    assert found["k_least"] == (3 if first_db < second_db else 5)
    assert found["voided"] == 0


@pytest.mark.parametrize("log_text, words", [
    ("dc_gain_db = -0.06\ndepth_db = nan\nf_notch_mhz = 9.57\nedge_mhz = 3.5\npassband_err_db = 0.3\n", "is nan"),
    ("dc_gain_db = -0.06\nf_notch_mhz = 9.57\nedge_mhz = 3.5\npassband_err_db = 0.3\n", "no value for depth_db"),
    ("dc_gain_db = -0.06\ndepth_db = 37dB\nf_notch_mhz = 9.57\nedge_mhz = 3.5\npassband_err_db = 0.3\n", "no number"),
])
def test_garbled_logs_fail(tmp_path, log_text, words):
    log = tmp_path / "run.log"
    log.write_text(log_text)
    with pytest.raises(sim.SimError, match=words):
        sim.read_figures(log, FIGURES)


# ---- the bench on the notch schematic ------------------------------------------------

def cells(notch_text, design):
    return "\n".join([notch_text, ota.netlist(design), bias.netlist(design)])


def test_r2_crossed_notch_fails_the_depth_measure(pdk_root, tmp_path, design, counts, patched_module):
    crossed = patched_module(tmp_path, "notch_r2_crossed.patch", "nilnotchkit/blocks/notch.py", "notch_r2_crossed")
    text = crossed.netlist(design, counts)
    assert "R2 crossed in place of R3" in (tmp_path / "nilnotchkit" / "blocks" / "notch.py").read_text()
    print("running the notch bench at tt with R2 crossed in place of R3", flush=True)
    log = voided(tmp_path, cells(text, design))
    assert re.search(r"lies on the window's edge|less than 6 dB below a window edge", log)


def test_halved_ca_fails_the_passband_row(pdk_root, tmp_path, design, counts, patched_module):
    # the passband part of design review OS7, which signoff can't count as a catch
    # because the ff_hot run voids: with CA halved, f0 and Q rise by the square root of
    # two and the response leaves the required H(s) by more than row passband's 1 dB at tt
    import tomllib
    halved = patched_module(tmp_path, "../faults/ca_halved_thd.patch", "nilnotchkit/blocks/notch.py", "notch_ca_halved")
    for part in ("design/notch.toml", "design/primitives.toml"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / part).write_text((ROOT / part).read_text())
    text = halved.write(tmp_path, counts).read_text()
    assert text != notch.netlist(design, counts)
    bound = next(row["max"] for row in tomllib.loads((ROOT / "signoff" / "notch.toml").read_text())["spec"]
                 if row["name"] == "passband")
    print("running the notch bench at tt with the CA units halved", flush=True)
    found = run(tmp_path, cells(text, design))
    print(f"passband error {found['passband_err_db']:.2f} dB against {bound:g} dB; f_notch "
          f"{found['f_notch_mhz']:.2f} MHz", flush=True)
    assert found["passband_err_db"] > bound
    assert found["f_notch_mhz"] > 12.0


def test_notch_frequency_against_the_drawn_zeros(pdk_root, tmp_path, design, counts, text):
    # the zeros of -(G1 G3 + s^2 C1 CA): f = sqrt(G1 G3 / (C1 CA)) / 2 pi, whole units at
    # tt; the OTAs' finite gain-bandwidth lowers the measured notch a few percent
    typical = benches.drawn(ROOT).typical
    zeros_hz = math.sqrt(1 / (typical.R1 * typical.R3 * typical.C1 * typical.CA)) / (2 * math.pi)
    print("running the notch bench at tt on the schematic", flush=True)
    found = run(tmp_path, cells(text, design))
    print(f"f_notch {found['f_notch_mhz']:.4f} MHz; drawn zeros {zeros_hz / 1e6:.4f} MHz; "
          f"depth {found['depth_db']:.2f} dB", flush=True)
    assert found["f_notch_mhz"] == pytest.approx(zeros_hz / 1e6, rel=0.05)
    assert found["dc_gain_db"] == pytest.approx(0.0, abs=0.2)

"""Noise bench tests"""

import math
from pathlib import Path

import pytest

from nilnotchkit import sim

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise.sp"
CASES = ROOT / "tests" / "cases"
FIGURES = ["dr_db", "out_noise_uv", "in_noise_uv", "edge_mhz"]

BOLTZMANN = 1.380649e-23
KELVIN = 27 + 273.15
FULL_SCALE_V2 = 0.08
F_LOW_HZ = 1e3

# the stand-ins' low-pass, as written in tests/cases/noise_rc*.spice
R_OHM = 10e3
C_FARAD = 4.42097e-12
FC_HZ = 1 / (2 * math.pi * R_OHM * C_FARAD)



def bench_body():
    """The committed deck without its title line and without its block of device noise.

    The block writes the summary for the share script, which names devices of the
    schematic that a stand-in lacks, so the block is cut as it would be for an extracted run.
    """
    lines = BENCH.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("* write every device's integrated noise"))
    last = next(i for i in range(first, len(lines)) if lines[i].startswith("print all > shares.txt"))
    return "\n".join(lines[1:first] + lines[last + 1:]) + "\n"


def run_bench(folder, case):
    deck = sim.corner_header("* noise bench test run") + (CASES / case).read_text() + bench_body()
    return sim.run(deck, folder / case.removesuffix(".spice"))


def hand_noise_v2(edge_hz):
    """4kTR integrated over a single-pole low-pass from 1 kHz to edge_hz."""
    return 4 * BOLTZMANN * KELVIN * R_OHM * FC_HZ * (math.atan(edge_hz / FC_HZ) - math.atan(F_LOW_HZ / FC_HZ))


def hand_dr_db(gain, edge_hz):
    # the deck's DC gain is read at 10 Hz, where the pole already shows a little
    gain_v2 = gain ** 2 / (1 + (10 / FC_HZ) ** 2)
    return 10 * math.log10(FULL_SCALE_V2 * gain_v2 / hand_noise_v2(edge_hz))


def test_stand_ins_hold_the_stated_low_pass():
    for case in ("noise_rc.spice", "noise_rc_half.spice"):
        text = (CASES / case).read_text()
        assert "Rn d f 10k\n" in text and "Cf f VSS 4.42097p\n" in text, case
    assert "Egain d VSS INP INN -1\n" in (CASES / "noise_rc.spice").read_text()
    assert "Egain d VSS INP INN -0.5\n" in (CASES / "noise_rc_half.spice").read_text()


# ---- the integration and the input referral ---------------------------------

def test_integration_against_4ktr(pdk_root, tmp_path):
    print(f"running the noise bench on an RC low-pass, 10 kOhm, fc {FC_HZ / 1e6:.4f} MHz", flush=True)
    found = sim.read_figures(run_bench(tmp_path, "noise_rc.spice"), FIGURES)
    edge_hz = found["edge_mhz"] * 1e6
    bench_v2 = (found["out_noise_uv"] * 1e-6) ** 2
    hand_v2 = hand_noise_v2(edge_hz)
    print(f"edge {found['edge_mhz']:.4f} MHz; output noise: bench {bench_v2:.5e} V^2, 4kTR {hand_v2:.5e} V^2, "
          f"ratio {bench_v2 / hand_v2:.5f}; DR: bench {found['dr_db']:.3f} dB, hand {hand_dr_db(1, edge_hz):.3f} dB",
          flush=True)
    assert abs(edge_hz / FC_HZ - 1) < 0.005
    assert abs(bench_v2 / hand_v2 - 1) < 0.01
    assert abs(found["dr_db"] - hand_dr_db(1, edge_hz)) < 0.05
    assert found["in_noise_uv"] == pytest.approx(found["out_noise_uv"], rel=1e-3)


def share_summary(folder, case):
    """Run the committed deck whole, with its summary block, and read the summary it writes."""
    deck = sim.corner_header("* noise bench test run") + (CASES / case).read_text() + BENCH.read_text()
    log = sim.run(deck, folder / case.removesuffix(".spice"))
    text = (log.parent / "shares.txt").read_text()
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if line.startswith("onoise_total"))}


def test_share_summary_integrates_rn_to_the_edge(pdk_root, tmp_path):
    # The summary's grid runs from just below 1 kHz up to the edge itself. ngspice's own
    # decade grid from 1 kHz stops at its last point below the edge, 3.548 MHz here, and
    # loses 0.8 % of Rn's power, past the 0.2 % that this test allows.
    print("running the noise bench with its summary block on the RC low-pass", flush=True)
    found = sim.read_figures(run_bench(tmp_path / "bench", "noise_rc.spice"), FIGURES)
    summary = share_summary(tmp_path / "summary", "noise_rc.spice")
    edge_hz = found["edge_mhz"] * 1e6
    rn = [value for name, value in summary.items() if name.endswith(".rn")]
    assert len(rn) == 1, sorted(summary)
    summary_v2 = rn[0] ** 2
    hand_v2 = hand_noise_v2(edge_hz)
    print(f"Rn's power in the summary {summary_v2:.5e} V^2, 4kTR from 1 kHz to the edge {hand_v2:.5e} V^2, "
          f"ratio {summary_v2 / hand_v2:.5f}", flush=True)
    assert summary_v2 / hand_v2 == pytest.approx(1, abs=0.002)


def test_input_referral_shows_the_gain(pdk_root, tmp_path):
    print("running the noise bench on the RC low-pass with DC gain 1 and with 0.5", flush=True)
    unity = sim.read_figures(run_bench(tmp_path, "noise_rc.spice"), FIGURES)
    half = sim.read_figures(run_bench(tmp_path, "noise_rc_half.spice"), FIGURES)
    step_db = unity["dr_db"] - half["dr_db"]
    print(f"DR {unity['dr_db']:.3f} dB at gain 1, {half['dr_db']:.3f} dB at gain 0.5, a step of {step_db:.3f} dB; "
          f"input noise {unity['in_noise_uv']:.3f} and {half['in_noise_uv']:.3f} uV", flush=True)
    assert half["out_noise_uv"] == pytest.approx(unity["out_noise_uv"], rel=1e-3)
    assert half["in_noise_uv"] == pytest.approx(2 * half["out_noise_uv"], rel=1e-3)
    assert abs(step_db - 20 * math.log10(2)) < 0.05
    assert abs(half["dr_db"] - hand_dr_db(0.5, half["edge_mhz"] * 1e6)) < 0.05


# ---- runs that must be voided ------------------------------------------------

def test_no_edge_in_the_sweep_voids_the_run(pdk_root, tmp_path):
    print("running the noise bench on a low-pass whose pole lies past the sweep", flush=True)
    with pytest.raises(sim.SimError, match="exited with 1"):
        run_bench(tmp_path, "noise_no_edge.spice")
    text = (tmp_path / "noise_no_edge" / "run.log").read_text()
    assert "error: no -3 dB edge above 10 kHz in the sweep" in text
    assert "dr_db" not in text
    print("voided: no -3 dB edge", flush=True)


def control_block(start):
    """The committed deck's lines from the one that starts with start to its end."""
    lines = BENCH.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith(start))
    last = next(i for i in range(first, len(lines)) if lines[i].strip() == "end")
    return lines[first:last + 1]


def run_snippet(folder, name, value, block):
    deck = "\n".join(["* deck snippet", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
                      f"let {name} = {value}", *block, f"print {name}", ".endc", ".end", ""])
    return sim.read_figures(sim.run(deck, folder), [name])


def judge(folder, name, value, block, passes, message):
    """Run one check of the deck on a value: kept when passes, else voided with its message."""
    if passes:
        run_snippet(folder, name, value, block)
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            run_snippet(folder, name, value, block)
        assert message in (folder / "run.log").read_text()
    print(f"{name} {value}: {'kept' if passes else 'voided'}", flush=True)


@pytest.mark.parametrize("edge_hz, passes", [(10.1e3, True), (9.9e3, False), (0, False)])
def test_edge_check_at_its_limit(pdk_root, tmp_path, edge_hz, passes):
    judge(tmp_path, "edge_hz", edge_hz, control_block("if edge_hz < "), passes, "error: no -3 dB edge")


@pytest.mark.parametrize("power, passes", [
    ("8.3e-9", True), ("0.99", True), ("0", False), ("-1e-12", False), ("1.01", False),
    ("1e308 * 10", False), ("1e308 * 10 - 1e308 * 10", False),
])
def test_power_check_refuses_what_is_not_a_power(pdk_root, tmp_path, power, passes):
    judge(tmp_path, "out_v2", power, control_block("if not (out_v2 "), passes, "error: the integrated output noise")


# ---- the figures as read ---------------------------------------------------

def test_garbled_or_missing_figures_fail(pdk_root, tmp_path):
    print("running the noise bench on the RC low-pass for a log to damage", flush=True)
    log = run_bench(tmp_path, "noise_rc.spice")
    good = log.read_text()
    line = next(line for line in good.splitlines() if line.startswith("dr_db = "))
    damaged = {
        "dropped": (good.replace(line + "\n", ""), "no value for dr_db"),
        "garbled": (good.replace(line, "dr_db = 8.2x+01"), "has no number"),
        "nan": (good.replace(line, "dr_db = nan"), "dr_db is nan"),
        "twice": (good.replace(line, line + "\n" + line), "printed twice"),
    }
    for name, (text, words) in damaged.items():
        copy = tmp_path / f"{name}.log"
        copy.write_text(text)
        with pytest.raises(sim.SimError, match=words):
            sim.read_figures(copy, FIGURES)
        print(f"{name} dr_db: refused ({words})", flush=True)
    with pytest.raises(sim.SimError, match="missing"):
        sim.read_figures(tmp_path / "absent" / "run.log", FIGURES)
    print("missing log: refused", flush=True)

"""Bias generator netlist and bench tests"""

import math
import re
from pathlib import Path

import pytest

from nilnotchkit import sim
from nilnotchkit.blocks import bias, point
from nilnotchkit.scaling import passives

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "notch.toml"
PRIMITIVES = ROOT / "design" / "primitives.toml"
BENCH = ROOT / "benches" / "bias.sp"

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}
FIGURES = ["ibias_ua", "ibias2_ua", "idd_ua", "amp_offset_mv", "amp_offset_abs_mv", "ipd_ua", "t_start_us",
           "t_restart_us", "ipd_enabled_ua"]

K_OVER_Q = 8.617333e-5

# a stand-in cell whose IBIAS1 settles by one RC time constant after VDD or PD moves,
# and steps by a fraction drift at 2 us, so that the bench's measures can be checked
# against closed-form times; RIGHT sits offset_mv below LEFT
STAND_IN = """.subckt bias VDD VSS PD IBIAS1 IBIAS2
BT T VSS V = max(0, min(1, (v(VDD) - v(PD)) / {vdd}))
RT T K 1k
CT K VSS {tau_ns}p
BO1 VDD IBIAS1 I = 10u * v(K) * (1 + {drift} * u(time - 2u))
BO2 VDD IBIAS2 I = 10u * v(K)
VL LEFT VSS dc 0.25
VR LEFT RIGHT dc {offset_mv}m
.ends
"""


def design():
    return point.load(DESIGN)



def slope(entry, current, folder):
    """Weak-inversion slope of sg13_lv_nmos: the core diodes' dVgs at one current over kT/q ln(ratio)."""
    size = entry["diode"]
    deck = "\n".join([
        "* weak-inversion slope of the bias cell's core diodes",
        sim.corner_header(),
        f"I1 0 d1 dc {current}",
        f"I2 0 d2 dc {current}",
        f"Xd1 d1 d1 0 0 sg13_lv_nmos w={size['w_um']}u l={size['l_um']}u ng={size['ng']}",
        f"Xd2 d2 d2 0 0 sg13_lv_nmos w={entry['ratio'] * size['w_um']}u l={size['l_um']}u "
        f"ng={entry['ratio'] * size['ng']}",
        ".control",
        "op",
        "let dvgs = v(d1) - v(d2)",
        "print dvgs",
        ".endc",
        ".end",
        "",
    ])
    dvgs = sim.read_figures(sim.run(deck, folder), ["dvgs"])["dvgs"]
    return dvgs / (K_OVER_Q * (27.0 + 273.15) * math.log(entry["ratio"]))


def written(data=None):
    return bias.netlist(data or design())


def bench_deck(cell):
    title, rest = BENCH.read_text().split("\n", 1)
    return "\n".join([title, sim.corner_header(), cell, rest])


def stand_in(tau_ns, drift=0.0, offset_mv=0.0):
    # 1 kOhm times tau_ns pF gives tau_ns ns
    text = STAND_IN.replace("{tau_ns}", str(tau_ns)).replace("{drift}", str(drift))
    return text.replace("{offset_mv}", str(offset_mv))


# ---- the writer ----------------------------------------------------------

def test_missing_table():
    data = design()
    del data["bias"]
    with pytest.raises(point.PointError, match=r"no \[bias\] table"):
        written(data)
    print("missing [bias] refused", flush=True)


@pytest.mark.parametrize("key, value", [
    ("ptat_units", "28"),
    ("ptat_units", 0),
    ("ctat_units", 98.5),
    ("ratio", 1),
    ("gate_cap_units", True),
    ("source", {"w_um": 16.0, "l_um": 2.0}),
    ("diode", {"w_um": float("nan"), "l_um": 1.0, "ng": 3}),
    ("inject", {"w_um": 1.0, "l_um": 0.1, "ng": 1}),
])
def test_garbled_key(key, value):
    data = design()
    data["bias"][key] = value
    with pytest.raises(point.PointError):
        written(data)
    print(f"{key} = {value!r} refused", flush=True)


def test_absent_key():
    data = design()
    del data["bias"]["ctat_units"]
    with pytest.raises(point.PointError, match="ctat_units"):
        written(data)
    print("absent ctat_units refused", flush=True)


def test_least_counts_accepted():
    data = design()
    data["bias"]["ratio"] = 2
    data["bias"]["ptat_units"] = 1
    text = written(data)
    assert "XR2_1 RIGHT PTAT VSS rppd" in text
    assert "XMD2 PTAT PTAT VSS VSS sg13_lv_nmos w=40u l=2u ng=8" in text
    print("ratio = 2 and one R2 unit accepted", flush=True)


def test_pair_differs_from_primitive():
    data = design()
    data["bias"]["pair"] = {"w_um": 6.0, "l_um": 0.5, "ng": 4}
    with pytest.raises(point.PointError, match="pair_bias"):
        written(data)
    print("a pair other than pair_bias refused", flush=True)


def test_primitives_without_pair(tmp_path):
    path = tmp_path / "primitives.toml"
    path.write_text(PRIMITIVES.read_text().replace('name = "pair_bias"', 'name = "pair_spare"'))
    with pytest.raises(point.PointError, match="no pair_bias"):
        bias.netlist(design(), pair=bias.pair_size(path))
    print("primitives without pair_bias refused", flush=True)


def test_primitives_without_cap_unit(tmp_path):
    path = tmp_path / "primitives.toml"
    path.write_text(PRIMITIVES.read_text().replace("[cmim_unit]", "[cmim_spare]"))
    with pytest.raises(point.PointError, match="cmim_unit"):
        bias.netlist(design(), unit_sizes=point.units(path))
    print("primitives without [cmim_unit] refused", flush=True)


def test_write_without_design_point(tmp_path):
    with pytest.raises(point.PointError, match="missing"):
        bias.write(tmp_path)
    print("a root without design/notch.toml refused", flush=True)


def test_kit_devices_only():
    text = written()
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    assert lines[0] == ".subckt bias VDD VSS PD IBIAS1 IBIAS2"
    assert lines[-1] == ".ends"
    models = set()
    for line in lines[1:-1]:
        assert line.startswith("X"), f"not a kit instance: {line}"
        assert not re.search(r"\bm\s*=", line, re.IGNORECASE), f"m= on {line}"
        fields = [field for field in line.split() if "=" not in field]
        models.add(fields[-1])
    assert models == KIT_DEVICES
    print(f"{len(lines) - 2} instances, models {sorted(models)}", flush=True)


def test_write(tmp_path):
    (tmp_path / "design").mkdir()
    for path in (DESIGN, PRIMITIVES):
        (tmp_path / "design" / path.name).write_text(path.read_text())
    path = bias.write(tmp_path)
    assert path == tmp_path / "build" / "netlists" / "bias.spice"
    first = path.read_text().splitlines()[:2]
    assert "nilnotchkit.blocks.bias" in " ".join(first)
    assert "design/notch.toml" in " ".join(first)
    print(f"wrote {path}", flush=True)


# ---- simulations at tt -----------------------------------------------------

def operating_point(data, probes, folder):
    """The cell feeding two OTA bias diodes at tt, PD low: each probe's value by name."""
    deck = "\n".join([
        "* bias operating point",
        sim.corner_header(),
        written(data),
        "Vdd vdd 0 dc 1.2",
        "Vpd pd 0 dc 0",
        "Xdut vdd 0 pd ib1 ib2 bias",
        "Vo1 ib1 d1 dc 0",
        "Vo2 ib2 d2 dc 0",
        "Xd1 d1 d1 0 0 sg13_lv_nmos w=4u l=2u ng=1",
        "Xd2 d2 d2 0 0 sg13_lv_nmos w=4u l=2u ng=1",
        ".control",
        "op",
        *[f"let {name} = {probe}" for name, probe in probes.items()],
        "print " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ])
    return sim.read_figures(sim.run(deck, folder), list(probes))


def test_current_at_tt(pdk_root, tmp_path):
    data = design()
    entry = data["bias"]
    found = operating_point(data, {"out1": "i(Vo1)", "out2": "i(Vo2)", "left": "v(xdut.left)",
                                    "right": "v(xdut.right)", "ptat": "v(xdut.ptat)"}, tmp_path / "op")

    # each core branch carries I = dVgs/R2 + Vgs(MD1)/R3, with dVgs = n kT/q ln(ratio)
    unit = passives.resistor_model().value(*point.units(PRIMITIVES)["rppd_unit"], "typ", 27.0)
    r2 = entry["ptat_units"] * unit
    r3 = entry["ctat_units"] * unit
    # n at the current that both diodes carry, the one through R2
    n = slope(entry, (found["right"] - found["ptat"]) / r2, tmp_path / "slope")
    thermal = K_OVER_Q * (27.0 + 273.15)
    hand = n * thermal * math.log(entry["ratio"]) / r2 + found["left"] / r3
    nodes = (found["right"] - found["ptat"]) / r2 + found["right"] / r3
    print(f"IBIAS1 {found['out1'] * 1e6:.3f} uA, IBIAS2 {found['out2'] * 1e6:.3f} uA, "
          f"hand {hand * 1e6:.3f} uA with n = {n:.4f}, from the node voltages {nodes * 1e6:.3f} uA",
          flush=True)
    assert found["out1"] == pytest.approx(hand, rel=0.05)
    assert found["out1"] == pytest.approx(nodes, rel=0.02)
    assert found["out2"] == pytest.approx(found["out1"], rel=0.002)
    assert found["left"] == pytest.approx(found["right"], abs=3e-3)


def test_bench_at_tt(pdk_root, tmp_path):
    data = design()
    entry = data["bias"]
    found = sim.read_figures(sim.run(bench_deck(written(data)), tmp_path / "bench"), FIGURES)
    print(", ".join(f"{name} = {value:.4g}" for name, value in found.items()), flush=True)

    # a second simulation: a plain operating point with the amplifier's source nodes
    op = operating_point(data, {"out1": "i(Vo1)", "degl": "v(xdut.degl)", "degr": "v(xdut.degr)",
                                "left": "v(xdut.left)", "right": "v(xdut.right)"}, tmp_path / "op")
    assert found["ibias_ua"] == pytest.approx(op["out1"] * 1e6, rel=1e-3)
    assert found["ibias2_ua"] == pytest.approx(found["ibias_ua"], rel=0.002)
    offset = (op["left"] - op["right"]) * 1e3
    print(f"offset: bench {found['amp_offset_mv']:.4f} mV, operating point {offset:.4f} mV", flush=True)
    assert found["amp_offset_mv"] == pytest.approx(offset, abs=1e-3)
    assert found["amp_offset_abs_mv"] == pytest.approx(abs(offset), abs=1e-3)

    # the cell's own current: both core branches carry IBIAS (the same mirror), the
    # amplifier's halves what their degeneration resistors carry, and the start-up
    # sense branch the sense mirror's share of IBIAS
    unit = passives.resistor_model().value(*point.units(PRIMITIVES)["rppd_unit"], "typ", 27.0)
    degeneration = entry["degeneration_units"] * unit
    share = entry["sense_mirror"]["w_um"] / entry["sense_mirror"]["l_um"] / (entry["source"]["w_um"] / entry["source"]["l_um"])
    hand = op["out1"] * (2 + share) + (op["degl"] + op["degr"]) / degeneration
    print(f"own current: bench {found['idd_ua']:.2f} uA, hand {hand * 1e6:.2f} uA", flush=True)
    assert found["idd_ua"] == pytest.approx(hand * 1e6, rel=0.05)

    # the power-down current from power-up (an operating point) and after a full enable
    # (the transient's average) are two simulations of the same state
    print(f"power-down: {found['ipd_ua'] * 1e3:.3f} nA from power-up, "
          f"{found['ipd_enabled_ua'] * 1e3:.3f} nA after an enable", flush=True)
    assert found["ipd_enabled_ua"] == pytest.approx(found["ipd_ua"], rel=0.1)


# ---- the bench's measures, on a stand-in cell ------------------------------

def test_bench_times_closed_form(pdk_root, tmp_path):
    tau = 50e-9
    found = sim.read_figures(sim.run(bench_deck(stand_in(50)), tmp_path / "rc"), FIGURES)

    # after a ramp of 1 us the lag decays from tau/ramp, after a PD edge of 10 ns from
    # (tau/10 ns)(1 - exp(-10 ns/tau)), measured from the edge's midpoint
    start = tau * math.log(tau / 1e-6 * (1 - math.exp(-1e-6 / tau)) / 0.01)
    restart = 5e-9 + tau * math.log(tau / 10e-9 * (1 - math.exp(-10e-9 / tau)) / 0.01)
    print(f"t_start {found['t_start_us']:.4f} us against {start * 1e6:.4f} us, "
          f"t_restart {found['t_restart_us']:.4f} us against {restart * 1e6:.4f} us", flush=True)
    assert found["ibias_ua"] == pytest.approx(10.0, rel=1e-3)
    assert found["t_start_us"] == pytest.approx(start * 1e6, rel=0.03)
    assert found["t_restart_us"] == pytest.approx(restart * 1e6, rel=0.03)


@pytest.mark.parametrize("tau_ns, start_us", [(5, 0.0), (20, 20e-3 * math.log(2))])
def test_bench_start_inside_band(pdk_root, tmp_path, tau_ns, start_us):
    # at the ramp's end the lag is tau/ramp, so 5 ns is inside the band and 20 ns not
    found = sim.read_figures(sim.run(bench_deck(stand_in(tau_ns)), tmp_path / "rc"), FIGURES)
    print(f"tau {tau_ns} ns: t_start {found['t_start_us']:.4f} us", flush=True)
    assert found["t_start_us"] == pytest.approx(start_us, abs=2e-3)


@pytest.mark.parametrize("drift, settles", [(0.008, True), (0.012, False)])
def test_bench_band_edge(pdk_root, tmp_path, drift, settles):
    deck = bench_deck(stand_in(50, drift))
    if settles:
        found = sim.read_figures(sim.run(deck, tmp_path / "drift"), FIGURES)
        print(f"drift {drift:.1%}: t_start {found['t_start_us']:.4f} us", flush=True)
        assert found["t_start_us"] < 0.1
    else:
        with pytest.raises(sim.SimError):
            sim.read_figures(sim.run(deck, tmp_path / "drift"), FIGURES)
        print(f"drift {drift:.1%}: the run fails", flush=True)


@pytest.mark.parametrize("offset_mv", [0.49, -0.51])
def test_bench_offset_on_either_side_of_the_row(pdk_root, tmp_path, offset_mv):
    # just inside and just past the 0.5 mV of row bias_offset_sys, with either sign
    found = sim.read_figures(sim.run(bench_deck(stand_in(50, offset_mv=offset_mv)), tmp_path / "offset"), FIGURES)
    print(f"offset {offset_mv} mV: printed {found['amp_offset_mv']:.4f} mV, "
          f"magnitude {found['amp_offset_abs_mv']:.4f} mV", flush=True)
    assert found["amp_offset_mv"] == pytest.approx(offset_mv, abs=1e-6)
    assert found["amp_offset_abs_mv"] == pytest.approx(abs(offset_mv), abs=1e-6)


def test_bench_without_branch_nodes(pdk_root, tmp_path):
    # a cell without LEFT and RIGHT leaves the offset unread, and the run must fail
    cell = "\n".join(line for line in stand_in(50).splitlines() if not line.startswith(("VL ", "VR ")))
    with pytest.raises(sim.SimError):
        sim.read_figures(sim.run(bench_deck(cell), tmp_path / "nodes"), FIGURES)
    print("a cell without LEFT and RIGHT fails the bench", flush=True)


def test_bench_dead_cell(pdk_root, tmp_path):
    # a time constant of 1 ms never reaches the band within the window
    with pytest.raises(sim.SimError):
        sim.read_figures(sim.run(bench_deck(stand_in(1_000_000)), tmp_path / "dead"), FIGURES)
    print("a cell that never starts fails the bench", flush=True)

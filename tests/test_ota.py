"""OTA netlist and ota bench tests"""

import math
import re
import tomllib
from pathlib import Path

import pytest

from nilnotchkit import sim
from nilnotchkit.blocks import ota, otabench, point
from nilnotchkit.scaling import engine, passives

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"}


@pytest.fixture(scope="module")
def design():
    return point.load(ROOT / "design" / "notch.toml")


@pytest.fixture(scope="module")
def text(design):
    return ota.netlist(design)



# ---- the writer --------------------------------------------------------------

def test_ports_match_the_configuration(text):
    config = (ROOT / "signoff" / "notch.toml").read_text()
    block = config[config.index('name = "ota"'):]
    declared = re.search(r'ports = "([^"]+)"', block).group(1)
    assert declared == ota.PORTS
    assert f".subckt ota {ota.PORTS}" in text


def test_only_kit_devices_and_no_multiplier(text):
    body = [line for line in text.splitlines() if line and not line.startswith(("*", "."))]
    for line in body:
        assert line.startswith("X"), line
        assert not re.search(r"\bm\s*=", line), line
        words = [word for word in line.split() if "=" not in word]
        assert words[-1] in KIT_DEVICES, line


def test_every_size_comes_from_the_point(design, text):
    tail = design["ota"]["tail"]
    assert f"XMT TAIL IBIAS VSS VSS sg13_lv_nmos w={tail['w_um']:g}u l={tail['l_um']:g}u ng={tail['ng']}" in text
    assert sum(line.startswith("XCCP_") for line in text.splitlines()) == design["ota"]["miller_units"]
    assert sum(line.startswith("XRSP_") for line in text.splitlines()) == design["ota"]["rsense_units"]


def test_signal_path_devices_exist(text):
    for device, model in ota.SIGNAL_PATH.items():
        assert re.search(rf"^X{device} \S+ \S+ \S+ \S+ {model} ", text, re.M), device


@pytest.mark.parametrize("change, words", [
    (lambda d: d.pop("ota"), "no \\[ota\\] table"),
    (lambda d: d["ota"].pop("sink"), "sink"),
    (lambda d: d["ota"].__setitem__("tail", {"w_um": "forty", "l_um": 2.0, "ng": 10}), "w_um"),
    (lambda d: d["ota"].__setitem__("tail", {"w_um": 40.0, "l_um": 0.1, "ng": 10}), "0.13"),
    (lambda d: d["ota"].__setitem__("miller_units", 0), "miller_units"),
    (lambda d: d["ota"].__setitem__("miller_units", 2.5), "miller_units"),
    (lambda d: d["ota"].__setitem__("input", {"w_um": 40.0, "l_um": 1.0, "ng": 8}), "differs from pair_ota"),
    (lambda d: d["ota"].__setitem__("cmfb_input", {"w_um": 40.0, "l_um": 2.0, "ng": 16}), "differs from pair_cmfb"),
])
def test_writer_refuses_a_bad_point(design, change, words):
    import copy
    broken = copy.deepcopy(design)
    change(broken)
    with pytest.raises(point.PointError, match=words):
        ota.netlist(broken)


def test_missing_and_garbled_point_files(tmp_path):
    with pytest.raises(point.PointError, match="missing"):
        point.load(tmp_path / "notch.toml")
    (tmp_path / "notch.toml").write_text("[ota\n")
    with pytest.raises(point.PointError, match="can't be read"):
        point.load(tmp_path / "notch.toml")


# ---- the bench deck ----------------------------------------------------------

def test_bench_deck_is_written_by_its_generator(design, tmp_path):
    net, _ = engine.design(1.0, 1.0)
    drawn = passives.drawn(net)
    built = otabench.write(ROOT, tmp_path / "ota.sp")
    assert built.read_text() == (ROOT / "benches" / "ota.sp").read_text()
    assert "written by nilnotchkit.blocks.otabench" in built.read_text().splitlines()[2]
    assert f"{drawn.typical.CB:.6g}" in built.read_text()


def test_margin_block_names_every_signal_path_device():
    block = otabench.margins()
    for device in ota.SIGNAL_PATH:
        assert f"let sat_{device.lower()} = " in block
        assert f"sat_least + sat_{device.lower()} " in block or device == next(iter(ota.SIGNAL_PATH))


@pytest.mark.parametrize("first, second", [(0.031, 0.012), (0.012, 0.031), (-0.004, 0.2), (0.2, -0.004)])
def test_least_margin_in_both_orders(pdk_root, tmp_path, first, second):
    # the deck's pairwise minimum, run in ngspice on unequal values in both orders
    deck = "\n".join([
        "* least of two",
        "V1 a 0 1",
        "R1 a 0 1k",
        ".control",
        "op",
        f"let sat_least = {first}",
        f"let other = {second}",
        "let sat_least = (sat_least + other - abs(sat_least - other)) / 2",
        "print sat_least",
        ".endc",
        ".end",
        "",
    ])
    figures = sim.read_figures(sim.run(deck, tmp_path), ["sat_least"])
    assert figures["sat_least"] == pytest.approx(min(first, second), abs=1e-12)


def control_block(start, end="end"):
    """The lines of the committed ota deck from the one that starts with start to end."""
    lines = (ROOT / "benches" / "ota.sp").read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith(start))
    last = next(i for i in range(first, len(lines)) if lines[i].strip() == end)
    return lines[first:last + 1]


def run_snippet(tmp_path, values, block, names):
    deck = "\n".join(["* deck snippet", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
                      *[f"let {name} = {value}" for name, value in values.items()],
                      *block, *[f"print {name}" for name in names], ".endc", ".end", ""])
    return sim.read_figures(sim.run(deck, tmp_path), names)


@pytest.mark.parametrize("p_out, n_out, passes", [
    (0.2249, -0.2249, True), (0.2151, -0.2151, True),
    (0.2251, -0.22, False), (0.22, -0.2251, False),
    (0.2149, -0.22, False), (0.22, -0.2149, False),
])
def test_swing_check_at_its_edge(pdk_root, tmp_path, p_out, n_out, passes):
    # the deck's own check, on outputs 4.9 mV inside and 5.1 mV outside the band
    block = control_block("if abs(sat_out_p_v")
    values = {"sat_out_p_v": p_out, "sat_out_n_v": n_out}
    if passes:
        run_snippet(tmp_path, values, block, ["sat_out_p_v"])
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            run_snippet(tmp_path, values, block, ["sat_out_p_v"])
        assert "miss +-0.22 V" in (tmp_path / "run.log").read_text()
    print(f"outputs {p_out:+.4f} / {n_out:+.4f} V: {'kept' if passes else 'voided'}", flush=True)


@pytest.mark.parametrize("loaded, unloaded, passes", [
    (0.0099, 0.0099, True), (0.0101, 0.002, False), (0.002, 0.0101, False),
])
def test_wake_band_at_its_edge(pdk_root, tmp_path, loaded, unloaded, passes):
    block = control_block("if band_loaded_end")
    values = {"band_loaded_end": loaded, "band_unloaded_end": unloaded}
    if passes:
        run_snippet(tmp_path, values, block, ["band_loaded_end"])
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            run_snippet(tmp_path, values, block, ["band_loaded_end"])
    print(f"wake bands {loaded * 1e3:.1f} / {unloaded * 1e3:.1f} mV: {'kept' if passes else 'voided'}", flush=True)


@pytest.mark.parametrize("first, second", [(0.021, 0.016), (0.016, 0.021)])
def test_larger_power_down_current_in_both_orders(pdk_root, tmp_path, first, second):
    block = [line for line in (ROOT / "benches" / "ota.sp").read_text().splitlines() if line.startswith("let ipd_ua ")]
    assert len(block) == 1
    found = run_snippet(tmp_path, {"ipd_cm_ua": first, "ipd_zero_ua": second}, block, ["ipd_ua"])
    assert found["ipd_ua"] == pytest.approx(max(first, second), abs=1e-12)


# ---- cases that must fail rows --------------------------------------------------

def row_bound(name, key):
    rows = tomllib.loads((ROOT / "signoff" / "notch.toml").read_text())["spec"]
    return next(row[key] for row in rows if row["name"] == name)


def bench_deck(design, cells):
    """The ota bench at tt on the given cells, without its title line."""
    net, _ = engine.design(1.0, 1.0)
    body = otabench.deck(design, passives.drawn(net).typical)
    return sim.corner_header("* ota test run") + cells + "\n".join(body.splitlines()[1:])


def bench_on(tmp_path, design, cells):
    return sim.run(bench_deck(design, cells), tmp_path / "run")


def test_small_cmfb_load_fails_cm_error_and_swing(pdk_root, tmp_path, patched_copy):
    copy = patched_copy(tmp_path, "cmfb_load_small.patch", ["design/notch.toml"])
    design = point.load(copy / "design" / "notch.toml")
    assert design["ota"]["cmfb_load"]["w_um"] == 9.0
    print("running the ota bench at tt with the CMFB loads cut", flush=True)
    with pytest.raises(sim.SimError, match="exited with 1"):
        bench_on(tmp_path, design, ota.netlist(design))
    log = tmp_path / "run" / "run.log"
    text = log.read_text()
    cm_error = float(re.search(r"^cm_error_abs_mv = (\S+)", text, re.M)[1])
    print(f"output CM {cm_error:.1f} mV off VOCM; swing check: "
          f"{'voided' if 'miss +-0.22 V' in text else 'passed'}", flush=True)
    assert cm_error > row_bound("ota_cm_error", "max")
    assert "error: the saturation block's outputs miss +-0.22 V" in text


def test_landed_power_down_switches_fail_ipd(pdk_root, tmp_path, patched_module):
    landed = patched_module(tmp_path, "pd_tails_pulled_down.patch", "nilnotchkit/blocks/ota.py", "ota_landed")
    design = point.load(ROOT / "design" / "notch.toml")
    text = landed.netlist(design)
    assert "XMPDT TAIL PD VSS VSS" in text
    print("running the ota bench at tt with the landed power-down switches", flush=True)
    found = sim.read_figures(bench_on(tmp_path, design, text), ["ipd_cm_ua", "ipd_zero_ua", "ipd_ua"])
    print(f"power-down current: {found['ipd_cm_ua']:.3g} uA with the inputs at the common mode, "
          f"{found['ipd_zero_ua']:.3g} uA at 0 V", flush=True)
    assert found["ipd_ua"] > row_bound("ota_ipd", "max")


# ---- hand checks at tt ---------------------------------------------------------

OPERATING = ["xm1", "xm3", "xm5p", "xm7p", "xmt"]


@pytest.fixture(scope="module")
def tt_run(design, tmp_path_factory):
    probes = []
    for device in OPERATING:
        model = "nsg13_lv_pmos" if device in ("xm3", "xm5p") else "nsg13_lv_nmos"
        probes.append(f"print @n.xol.{device}.{model}[gm] @n.xol.{device}.{model}[gds] @n.xol.{device}.{model}[ids]")
    deck = bench_deck(design, ota.netlist(design)).replace(
        "let idd_ua = -i(Vddol) * 1e6", "let idd_ua = -i(Vddol) * 1e6\n" + "\n".join(probes), 1)
    print("running the ota bench at tt with operating-point probes", flush=True)
    log = sim.run(deck, tmp_path_factory.mktemp("ota_tt"))
    text = log.read_text()
    values = {f"{m[1]}.{m[2]}": float(m[3]) for m in re.finditer(r"^@n\.xol\.(\w+)\.\w+\[(\w+)\] = (\S+)", text, re.M)}
    figures = sim.read_figures(log, ["dc_gain_db", "gbw_mhz", "idd_ua"])
    return values, figures


def test_dc_gain_against_the_operating_point(design, tt_run):
    values, figures = tt_run
    sense = point.units()["rppd_long_unit"]
    r_sense = design["ota"]["rsense_units"] * passives.resistor_model().value(*sense)
    first = abs(values["xm1.gm"]) / (abs(values["xm1.gds"]) + abs(values["xm3.gds"]))
    second = abs(values["xm5p.gm"]) / (abs(values["xm5p.gds"]) + abs(values["xm7p.gds"]) + 1 / r_sense)
    hand_db = 20 * math.log10(first * second)
    print(f"DC gain: bench {figures['dc_gain_db']:.2f} dB, hand {hand_db:.2f} dB", flush=True)
    assert abs(figures["dc_gain_db"] - hand_db) < 0.5


def test_unity_gain_frequency_against_gm_over_cc(design, tt_run):
    values, figures = tt_run
    unit = point.units()["cmim_unit"]
    cc = design["ota"]["miller_units"] * passives.capacitor_model().value(*unit)
    hand_mhz = abs(values["xm1.gm"]) / (2 * math.pi * cc) / 1e6
    print(f"unity-gain frequency: bench {figures['gbw_mhz']:.1f} MHz, gm1/(2 pi Cc) {hand_mhz:.1f} MHz", flush=True)
    assert 0.7 < figures["gbw_mhz"] / hand_mhz < 1.3


def test_supply_current_against_the_mirror_ratios(design, tt_run):
    values, figures = tt_run
    entry = design["ota"]
    diode = entry["bias_diode"]
    ratio = lambda key: (entry[key]["w_um"] / entry[key]["l_um"]) / (diode["w_um"] / diode["l_um"])

    # the L = 4 um tails carry more than W/L from the L = 2 um diode; read the factor off the tail
    long_factor = abs(values["xmt.ids"]) / (entry["ibias_ua"] * 1e-6 * ratio("tail"))
    factor = lambda key: long_factor if entry[key]["l_um"] != diode["l_um"] else 1.0
    sources = {"tail": 1, "sink": 2, "cmfb_tail": 1}
    hand_ua = entry["ibias_ua"] * (1 + sum(count * ratio(key) * factor(key) for key, count in sources.items()))
    print(f"supply current: bench {figures['idd_ua']:.1f} uA, mirror ratios {hand_ua:.1f} uA; "
          f"the L = {entry['tail']['l_um']:g} um tail at {long_factor:.3f} times its W/L ratio", flush=True)
    assert 0.95 < long_factor < 1.25
    assert 0.92 < figures["idd_ua"] / hand_ua < 1.08


# ---- the CM loop by a second method at tt ------------------------------------

def loops_network(break_cm=False):
    deck = (ROOT / "benches" / "loops.sp").read_text()
    body = "\n".join(deck[:deck.index(".control")].splitlines()[1:])
    if break_cm:
        probe = "Vcm1 oa1_cmo oa1_cmc dc 0 ac 0"
        assert probe in body
        # closed at DC through 1 GH, driven at CMC through 1 F, open at CMO, where a
        # capacitor stands for the first-stage loads' gates that the break takes away
        body = body.replace(probe, "Lcm1 oa1_cmo oa1_cmc 1G\nCcm1 oa1_cmc inject 1\nVinject inject 0 dc 0 ac 1\n"
                                   "Cgates oa1_cmo 0 1f")
    return body


def test_cm_margin_against_a_dc_break(design, tmp_path):
    cells = ota.netlist(design)
    print("running the loops bench and OA1's CM loop broken by 1 GH at tt", flush=True)
    tian_deck = sim.corner_header("* ota test run") + cells + "\n".join((ROOT / "benches" / "loops.sp").read_text().splitlines()[1:])
    tian = sim.read_figures(sim.run(tian_deck, tmp_path / "tian"), ["cm_pm_oa1_deg", "cm_fc_oa1_mhz"])
    control = "\n".join([
        ".control",
        "op",
        "let gates_f = @n.xoa1.xm3.nsg13_lv_pmos[cgg] + @n.xoa1.xm4.nsg13_lv_pmos[cgg]",
        "alter Cgates = $&gates_f",
        "print gates_f",
        "ac dec 50 1 20g",
        "let gain = -v(oa1_cmo) / v(oa1_cmc)",
        "let gain_db = db(gain)",
        "let phase_deg = 180 / pi * cph(gain)",
        "meas ac crossing when gain_db=0 fall=1",
        "meas ac phase_at_crossing find phase_deg at=crossing",
        "let break_fc_mhz = crossing / 1e6",
        "let break_pm_deg = 180 + phase_at_crossing",
        "print break_fc_mhz break_pm_deg",
        ".endc",
        ".end",
        "",
    ])
    broken = sim.read_figures(sim.run(sim.corner_header("* ota test run") + cells + loops_network(True) + control, tmp_path / "break"),
                              ["break_fc_mhz", "break_pm_deg", "gates_f"])
    print(f"OA1 CM loop: Tian {tian['cm_pm_oa1_deg']:.1f} deg at {tian['cm_fc_oa1_mhz']:.2f} MHz, "
          f"broken at DC {broken['break_pm_deg']:.1f} deg at {broken['break_fc_mhz']:.2f} MHz, "
          f"with {broken['gates_f'] * 1e15:.0f} fF for the loads' gates at CMO", flush=True)
    # a swapped sense reads 180 - x and a doubled crossover moves the margin far more
    assert abs(tian["cm_pm_oa1_deg"] - broken["break_pm_deg"]) < 5.0
    assert 0.8 < tian["cm_fc_oa1_mhz"] / broken["break_fc_mhz"] < 1.25

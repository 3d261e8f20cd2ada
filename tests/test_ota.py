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
    # CC is one cap_cmim of miller_units small cells
    miller = [line for line in text.splitlines() if line.startswith("XCC")]
    assert [line.split()[:4] for line in miller] == [["XCCP", "D1", "ZP", "cap_cmim"], ["XCCN", "D2", "ZN", "cap_cmim"]]
    unit = point.units()["cmim_unit"]
    side = float(miller[0].split("w=")[1].split("u")[0])
    assert side ** 2 == pytest.approx(design["ota"]["miller_units"] * unit[0] * unit[1], rel=0.02)
    assert sum(line.startswith("XRSP_") for line in text.splitlines()) == design["ota"]["rsense_units"]


def test_signal_path_devices_exist(text):
    for device, model in ota.SIGNAL_PATH.items():
        assert re.search(rf"^X{device} \S+ \S+ \S+ \S+ {model} ", text, re.M), device


def variant(design, name):
    import copy
    other = copy.deepcopy(design)
    other["ota"]["output_stage"] = name
    return other


def instance(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"X{name} ")]
    assert len(found) == 1, name
    return found[0].split()


def test_class_a_sinks_mirror_ibias(design):
    text = ota.netlist(variant(design, "class_a"))
    sink = design["ota"]["class_a"]["sink"]
    for name, out in (("M7P", "OUTP"), ("M7N", "OUTN")):
        assert instance(text, name)[1:5] == [out, "IBIAS", "VSS", "VSS"]
        assert f"w={sink['w_um']:g}u l={sink['l_um']:g}u ng={sink['ng']}" in " ".join(instance(text, name))
    assert "class-a output" in text
    for absent in ("XCKP_", "XRKP_", "XMKNP", "XMHD", "SGP"):
        assert absent not in text


def test_class_ab_sinks_follow_their_drivers(design):
    text = ota.netlist(variant(design, "class_ab"))
    own = design["ota"]["class_ab"]
    lines = text.splitlines()
    assert "class-ab output" in text
    for side, out, drive in (("P", "OUTP", "D1"), ("N", "OUTN", "D2")):
        assert instance(text, f"M7{side}")[1:5] == [out, f"SG{side}", "VSS", "VSS"]
        assert instance(text, f"M5{side}")[1:3] == [out, drive]
        couple = [line.split() for line in lines if line.startswith(f"XCK{side} ")]
        assert len(couple) == 1
        assert all(words[1:4] == [f"SG{side}", drive, "cap_cmim"] for words in couple)
        # RK is one serpentine rppd of sink_bias_units segments from IBIAS to the sink gate
        assert instance(text, f"RK{side}")[1:5] == ["IBIAS", f"SG{side}", "VSS", "rppd"]
        assert f"b={own['sink_bias_units'] - 1}" in instance(text, f"RK{side}")
        # the hold switch, both halves, across RK
        assert instance(text, f"MKN{side}")[1:5] == ["IBIAS", "HOLD", f"SG{side}", "VSS"]
        assert instance(text, f"MKP{side}")[1:5] == ["IBIAS", "HOLDB", f"SG{side}", "VDD"]
    # the timer: HT pulled up in power-down, CH to VDD, a mirror sink, two inverters
    assert instance(text, "MHU")[1:5] == ["HT", "PDB", "VDD", "VDD"]
    assert instance(text, "MHD")[1:5] == ["HT", "IBIAS", "VSS", "VSS"]
    assert [line.split()[:4] for line in lines if line.startswith("XCH")] == [["XCH", "HT", "VDD", "cap_cmim"]]
    assert instance(text, "MHTP")[1:3] == ["HOLDB", "HT"] and instance(text, "MHTN")[1:3] == ["HOLDB", "HT"]
    assert instance(text, "MHIP")[1:3] == ["HOLD", "HOLDB"] and instance(text, "MHIN")[1:3] == ["HOLD", "HOLDB"]


def test_sleep_state_sets_the_coupling_capacitors(design):
    copies = {"wl": False, "wd": True}
    assert "sg" not in otabench.sleep_state(variant(design, "class_a"), copies)
    assert ".ht" not in otabench.sleep_state(variant(design, "class_a"), copies)
    text = otabench.sleep_state(variant(design, "class_ab"), copies)
    words = text.replace("+ ", "").replace(".ic ", "").split()
    units = design["ota"]["class_ab"]["couple_units"]
    assert "v(xwl.ht)={vdd}" in words and "v(xwd.ht)={vdd}" in words
    assert not [word for word in words if word.startswith(("v(xwl.sg", "v(xwl.xck"))]
    inner = [word for word in words if word.startswith("v(xwd.xck")]
    assert units > 1 and inner == ["v(xwd.xckp.1)={vdd}", "v(xwd.xckn.1)={vdd}"]
    assert text.count(".ic ") == 2


@pytest.mark.parametrize("change, words", [
    (lambda d: d.pop("ota"), "no \\[ota\\] table"),
    (lambda d: d["ota"][d["ota"]["output_stage"]].pop("sink"), "sink"),
    (lambda d: d["ota"].__setitem__("output_stage", "class_c"), "'class_c' is not one of class_a, class_ab"),
    (lambda d: d["ota"].pop("output_stage"), "None is not one of"),
    (lambda d: d["ota"].pop(d["ota"]["output_stage"]), "no \\[ota\\.class_ab?\\] table"),
    (lambda d: d["ota"].update(output_stage="class_ab", class_ab={**d["ota"]["class_ab"], "couple_units": 0}),
     "couple_units"),
    (lambda d: d["ota"].update(output_stage="class_ab", class_ab={**d["ota"]["class_ab"], "hold_n": None}),
     "hold_n"),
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
    from nilnotchkit.blocks import benches
    drawn = benches.drawn(ROOT)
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


@pytest.mark.parametrize("prefix", [copy[0] for copy in otabench.WAKE_COPIES])
@pytest.mark.parametrize("end, passes", [(0.0099, True), (0.0101, False)])
def test_wake_band_at_its_edge(pdk_root, tmp_path, prefix, end, passes):
    block = control_block(f"if band_{prefix}_end")
    values = {f"band_{prefix}_end": end}
    if passes:
        run_snippet(tmp_path, values, block, [f"band_{prefix}_end"])
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            run_snippet(tmp_path, values, block, [f"band_{prefix}_end"])
        assert f"the woken common mode of {prefix} ends outside" in (tmp_path / "run.log").read_text()
    print(f"wake band of {prefix} at {end * 1e3:.1f} mV: {'kept' if passes else 'voided'}", flush=True)


def test_every_wake_copy_has_its_figure():
    printed = [line for line in (ROOT / "benches" / "ota.sp").read_text().splitlines() if line.startswith("print t_wake")]
    assert printed == ["print " + " ".join(copy[1] for copy in otabench.WAKE_COPIES)]
    for prefix, figure, _, _ in otabench.WAKE_COPIES:
        assert control_block(f"let {figure} = ", f"let {figure} = t_{prefix}_s * 1e6")


@pytest.mark.parametrize("first, second", [(0.021, 0.016), (0.016, 0.021)])
def test_larger_power_down_current_in_both_orders(pdk_root, tmp_path, first, second):
    block = [line for line in (ROOT / "benches" / "ota.sp").read_text().splitlines() if line.startswith("let ipd_ua ")]
    assert len(block) == 1
    found = run_snippet(tmp_path, {"ipd_cm_ua": first, "ipd_zero_ua": second}, block, ["ipd_ua"])
    assert found["ipd_ua"] == pytest.approx(max(first, second), abs=1e-12)


# ---- cases that must fail rows --------------------------------------------------

def row_bound(name, key):
    rows = [row for part in ("notch.toml", "notch.limits.toml")
            for row in tomllib.loads((ROOT / "signoff" / part).read_text())["spec"]]
    return next(row[key] for row in rows if row["name"] == name)


def bench_deck(design, cells):
    """The ota bench at tt on the given cells, without its title line."""
    from nilnotchkit.blocks import benches
    body = otabench.deck(design, benches.drawn(ROOT).typical)
    return sim.corner_header("* ota test run") + cells + "\n".join(body.splitlines()[1:])


def bench_on(tmp_path, design, cells):
    return sim.run(bench_deck(design, cells), tmp_path / "run")


def test_small_cmfb_load_fails_cm_error_and_swing(pdk_root, tmp_path, patched_copy):
    copy = patched_copy(tmp_path, "cmfb_load_small.patch", ["design/notch.toml"])
    design = point.load(copy / "design" / "notch.toml")
    assert design["ota"]["cmfb_load"]["w_um"] == 7.0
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


def test_coupling_capacitor_left_charged_fails_a_wake_row(pdk_root, tmp_path, patched_module):
    # without the hold switches, each CK meets the PD edge charged as sleep leaves it
    unheld = patched_module(tmp_path, "classab_no_hold.patch", "nilnotchkit/blocks/ota.py", "ota_unheld")
    design = variant(point.load(ROOT / "design" / "notch.toml"), "class_ab")
    text = unheld.netlist(design)
    assert "XMKNP" not in text and "XCKP SGP D1 " in text
    print("running the ota bench at tt on class AB without its hold switches", flush=True)
    figures = [copy[1] for copy in otabench.WAKE_COPIES]
    found = sim.read_figures(bench_on(tmp_path, design, text), figures)
    print("wake: " + ", ".join(f"{name} {found[name]:.3f} us" for name in figures), flush=True)
    rows = {"t_wake_us": "ota_wake", "t_wake_unloaded_us": "ota_wake_unloaded"}
    assert any(found[figure] > row_bound(row, "max") for figure, row in rows.items())


def test_coupling_capacitor_left_out_fails_the_thd_row(pdk_root, tmp_path, patched_module):
    # without CK each sink is a plain mirror at its idle, about half of twice OA2's peak
    # load current, so the hot 1.08 V corner's distortion rises past the thd row
    from nilnotchkit.blocks import benches, bias, notch
    uncoupled = patched_module(tmp_path, "classab_no_couple.patch", "nilnotchkit/blocks/ota.py", "ota_uncoupled")
    design = variant(point.load(ROOT / "design" / "notch.toml"), "class_ab")
    text = uncoupled.netlist(design)
    assert "XCKP " not in text and "XM7P OUTP SGP VSS VSS" in text
    cells = "\n".join([bias.netlist(design), text, notch.netlist(design, benches.drawn(ROOT).counts)])
    # the corner's supply goes last, after the bench's default of 1.2 V, as signoff puts it
    from nilnotchkit import optimise
    from nilnotchkit.blocks import thdbench
    found = {}
    for entry in thdbench.row_cases():
        text = optimise.deck(thdbench.deck(entry), cells, optimise.corners()["ss_hot"])
        assert text.rstrip().split("\n")[-2:] == [".param vdd=1.08", ".end"]
        print(f"running {entry.name} at ss_hot on class AB without its coupling capacitors", flush=True)
        found[entry.row] = thdbench.read(sim.run(text, tmp_path / entry.name))["thd_db"]
    print("THD at ss_hot: " + ", ".join(f"{row} {value:.1f} dB" for row, value in found.items()), flush=True)
    missed = [row for row, value in found.items() if value > row_bound(row, "max")]
    print(f"rows missed: {', '.join(missed) or 'none'}", flush=True)
    assert missed


# ---- hand checks at tt ---------------------------------------------------------

OPERATING = ["xm1", "xm3", "xm5p", "xm7p", "xmt", "xmb0"]


@pytest.fixture(scope="module")
def tt_run(design, tmp_path_factory):
    probes = []
    for device in OPERATING:
        model = "nsg13_lv_pmos" if device in ("xm3", "xm5p") else "nsg13_lv_nmos"
        probes.append(f"print @n.xol.{device}.{model}[gm] @n.xol.{device}.{model}[gds] @n.xol.{device}.{model}[ids] "
                      f"@n.xol.{device}.{model}[vds]")
    deck = bench_deck(design, ota.netlist(design)).replace(
        "let idd_ua = -i(Vddol) * 1e6", "let idd_ua = -i(Vddol) * 1e6\n" + "\n".join(probes), 1)
    print("running the ota bench at tt with operating-point probes", flush=True)
    log = sim.run(deck, tmp_path_factory.mktemp("ota_tt"))
    text = log.read_text()
    values = {f"{m[1]}.{m[2]}": float(m[3]) for m in re.finditer(r"^@n\.xol\.(\w+)\.\w+\[(\w+)\] = (\S+)", text, re.M)}
    figures = sim.read_figures(log, ["dc_gain_db", "gbw_mhz", "idd_ua", "sink_ua"])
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
    sizes, _ = ota.read(design)
    entry = {key: {"w_um": w, "l_um": l} for key, (w, l, _) in sizes.items()}
    entry["ibias_ua"] = design["ota"]["ibias_ua"]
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


def test_sink_idle_against_its_mirror_ratio(design, tt_run):
    # the class-AB hand check: RK holds the sink's gate at the IBIAS diode, so the sink
    # idles at IBIAS times the W/L ratio, as a class-A sink does
    values, figures = tt_run
    sizes, _ = ota.read(design)
    (sink_w, sink_l, _), (diode_w, diode_l, _) = sizes["sink"], sizes["bias_diode"]
    hand_ua = design["ota"]["ibias_ua"] * (sink_w / sink_l) / (diode_w / diode_l)
    bench_ua = abs(values["xm7p.ids"]) * 1e6
    # the sink sits at the output's Vds and the diode at its own Vgs; the sink's
    # output conductance carries the difference
    step_v = abs(values["xm7p.vds"]) - abs(values["xmb0.vds"])
    early_ua = hand_ua + abs(values["xm7p.gds"]) * step_v * 1e6
    print(f"{ota.stage(design)[0]} sink idle: bench {bench_ua:.1f} uA, IBIAS times W/L {hand_ua:.1f} uA, "
          f"and {early_ua:.1f} uA with the sink's gds over its {step_v * 1e3:.0f} mV higher Vds", flush=True)
    assert figures["sink_ua"] == pytest.approx(bench_ua, rel=1e-4)
    assert 0.9 < bench_ua / hand_ua < 1.1
    assert 0.97 < bench_ua / early_ua < 1.03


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


# ---- the output stage's peak current against the load's demand, at tt --------------

def test_peak_output_current_against_the_load_demand(pdk_root, design, tmp_path):
    # the engine's phasor sum of OA2's network and the stated load at full scale, against
    # the current that OA2 delivers in the notch, through a 0 V source at each output
    from nilnotchkit.blocks import benches, bias, notch
    from nilnotchkit.scaling import report
    # the engine's values at the design point's y1 and y2, which the drawn units follow
    demand = report.summary(*benches.factors(design))
    freq, hand_ua = demand["f_i_peak_oa2_hz"], demand["i_peak_oa2_ua"]
    text = notch.netlist(design, benches.drawn(ROOT).counts)
    line = "Xoa2 VDD VSS PD IB2 S2P S2N OUTP OUTN VREF CM2 CM2 ota"
    assert text.count(line) == 1
    text = text.replace(line, "Xoa2 VDD VSS PD IB2 S2P S2N OAP OAN VREF CM2 CM2 ota\nVmp OAP OUTP 0\nVmn OAN OUTN 0")
    deck = "\n".join([
        sim.corner_header("* peak output current"), bias.netlist(design), ota.netlist(design), text,
        "Vdd vdd 0 dc {vdd}", "Vpd pd 0 dc 0", "Ecopy copy 0 vocm 0 1",
        f"Vinp inp copy dc 0 sin(0 0.2 {freq:g})", f"Vinn inn copy dc 0 sin(0 -0.2 {freq:g})",
        "Rlp outp copy 5k", "Clp outp copy 2p", "Rln outn copy 5k", "Cln outn copy 2p",
        "Xdut vdd 0 pd inp inn outp outn vocm notch",
        ".control",
        "tran 2n 3.5u 1.5u 2n",
        "meas tran ip_max max i(v.xdut.vmp)", "meas tran ip_min min i(v.xdut.vmp)",
        "meas tran in_max max i(v.xdut.vmn)", "meas tran in_min min i(v.xdut.vmn)",
        "let peak_p_ua = (ip_max - ip_min) / 2 * 1e6", "let peak_n_ua = (in_max - in_min) / 2 * 1e6",
        "print peak_p_ua peak_n_ua", ".endc", ".end", ""])
    print(f"running the notch at tt on a full-scale {freq / 1e6:.3f} MHz sine, OA2's output currents probed", flush=True)
    found = sim.read_figures(sim.run(deck, tmp_path / "run"), ["peak_p_ua", "peak_n_ua"])
    print(f"{ota.stage(design)[0]} OA2 peak output current: {found['peak_p_ua']:.1f} / {found['peak_n_ua']:.1f} uA a side, "
          f"load's demand {hand_ua:.1f} uA at {freq / 1e6:.3f} MHz", flush=True)
    for side in ("peak_p_ua", "peak_n_ua"):
        assert 0.9 < found[side] / hand_ua < 1.1


def test_sink_current_in_the_notch_at_a_full_scale_dc_input(pdk_root, design, tt_run, tmp_path):
    # the class-AB sink carries no more at DC than its idle (DR17); it carries a little
    # less, at the lower Vds. The sinking side's net current, sink minus driver, grows by
    # the full-scale DC current that variants.full_scale_dc_ua counts, and by 0.2 V over
    # the 103 kOhm CM sense resistor (2 uA). The idle in the notch is the ota bench's,
    # scaled to the bias cell's IBIAS.
    from nilnotchkit.blocks import benches, bias, notch, variants
    values, _ = tt_run
    drawn = benches.drawn(ROOT)
    probes = {"sink": "xm7p.nsg13_lv_nmos", "driver": "xm5p.nsg13_lv_pmos", "diode": "xmb0.nsg13_lv_nmos"}
    prints = " ".join(f"@n.xdut.xoa2.{name}[ids]" for name in probes.values())
    deck = "\n".join([
        sim.corner_header("* OA2's output stage at a full-scale DC input"), bias.netlist(design), ota.netlist(design),
        notch.netlist(design, drawn.counts),
        "Vdd vdd 0 dc {vdd}", "Vpd pd 0 dc 0", "Ecopy copy 0 vocm 0 1",
        "Vinp inp copy dc 0", "Vinn inn copy dc 0",
        "Rlp outp copy 5k", "Clp outp copy 2p", "Rln outn copy 5k", "Cln outn copy 2p",
        "Xdut vdd 0 pd inp inn outp outn vocm notch",
        ".control", "op", f"print {prints}", "print v(outp)-v(outn)",
        "alter vinp dc = 0.2", "alter vinn dc = -0.2", "op", f"print {prints}", "print v(outp)-v(outn)",
        ".endc", ".end", ""])
    print("running two operating points of the notch at tt, inputs at 0 and at +-0.2 V", flush=True)
    log = sim.run(deck, tmp_path / "run").read_text()
    found = {}
    for name, device in probes.items():
        numbers = [float(line.split("=")[1]) for line in log.splitlines()
                   if line.startswith(f"@n.xdut.xoa2.{device}[ids] =")]
        assert len(numbers) == 2, name
        found[name] = [abs(number) * 1e6 for number in numbers]
    outputs = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("v(outp)-v(outn) =")]
    assert len(outputs) == 2 and abs(outputs[0]) < 0.01 and outputs[1] < -0.39
    demand = variants.full_scale_dc_ua(drawn.typical)
    scaled = variants.notch_idle_ua(abs(values["xm7p.ids"]) * 1e6, design["ota"]["ibias_ua"], found["diode"][0])
    net = [sink - driver for sink, driver in zip(found["sink"], found["driver"])]
    print(f"{ota.stage(design)[0]} OA2 at 0 / full-scale DC input: sink {found['sink'][0]:.1f} / {found['sink'][1]:.1f} uA, "
          f"driver {found['driver'][0]:.1f} / {found['driver'][1]:.1f} uA; net sinking current grows by "
          f"{net[1] - net[0]:.1f} uA against {demand:.1f} uA by hand; sink idle {found['sink'][0]:.1f} uA against "
          f"the ota bench's scaled {scaled:.1f} uA (IBIAS {found['diode'][0]:.2f} uA)", flush=True)
    assert 0.9 * found["sink"][0] < found["sink"][1] < 1.01 * found["sink"][0]
    assert net[1] - net[0] == pytest.approx(demand, rel=0.05)
    assert found["sink"][0] == pytest.approx(scaled, rel=0.02)


def test_serpentine_against_its_segments_in_series(pdk_root, tmp_path):
    # RK is drawn as one kit rppd with bends; its value against the same count of
    # segments in series, at tt, from one operating point
    from nilnotchkit.blocks import spice
    unit = point.units()["rppd_long_unit"]
    units = 50
    lines = spice.serpentine("RA", "a", "0", "0", units, unit) + spice.resistor("RB", "b", "0", "0", units, unit)
    assert lines[0] == f"XRA a 0 0 rppd w={spice.um(unit[0])} l={spice.um(unit[1])} b={units - 1}"
    deck = "\n".join([sim.corner_header("* serpentine"), "Va a 0 dc 1", "Vb b 0 dc 1", *lines,
                      ".control", "op", "let ratio = i(vb) / i(va)", "let ra_kohm = -1 / i(va) / 1e3",
                      "print ratio ra_kohm", ".endc", ".end", ""])
    found = sim.read_figures(sim.run(deck, tmp_path), ["ratio", "ra_kohm"])
    print(f"serpentine of {units} segments: {found['ra_kohm']:.1f} kOhm, {found['ratio']:.4f} times the "
          f"segments in series", flush=True)
    assert 1.0 <= found["ratio"] < 1.1

"""Supply and powerdown bench tests"""

import itertools
import re
from pathlib import Path

import pytest

from nilnotchkit import sim
from nilnotchkit.blocks import benches, bias, notch, ota, point

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = ROOT / "benches" / "supply.sp"
POWERDOWN = ROOT / "benches" / "powerdown.sp"

SUPPLY_FIGURES = ["idd_ma", "ibias_ua", "ibias2_ua", "vocm_ratio", "out_cm_mv"]
POWERDOWN_FIGURES = ["ipd_powerup_ua", "ipd_enabled_ua", "ipd_held_ua", "ipd_ua"]

# the instance paths of each cell inside the supply bench's Xdut
INSTANCES = {"notch": ["xdut"], "ota": ["xdut.xoa1", "xdut.xoa2"], "bias": ["xdut.xbias"]}



@pytest.fixture(scope="module")
def design():
    return point.load(ROOT / "design" / "notch.toml")


def cell_texts(design, notch_module=notch):
    counts = benches.drawn(ROOT).counts
    return {"notch": notch_module.netlist(design, counts), "ota": ota.netlist(design), "bias": bias.netlist(design)}


def bench_deck(path, texts, extra=None):
    """A committed bench at tt on the given cells, without its title line.

    extra maps a line of the deck to lines placed after it.
    """
    body = path.read_text().split("\n", 1)[1]
    for line, added in (extra or {}).items():
        assert body.count(line + "\n") == 1, line
        body = body.replace(line + "\n", line + "\n" + "\n".join(added) + "\n")
    return sim.corner_header("* supply test run") + "".join(texts.values()) + body


def supply_pmos(texts):
    """Device probes of every PMOS with its source on VDD, in every instance of the bench."""
    probes = []
    for cell, paths in INSTANCES.items():
        for line in texts[cell].splitlines():
            words = line.split()
            if len(words) > 5 and words[0].startswith("X") and words[5] == "sg13_lv_pmos" and words[3] == "VDD":
                probes += [f"@n.{path}.{words[0].lower()}.nsg13_lv_pmos[ids]" for path in paths]
    return probes


def block(path, start, end="end"):
    """The lines of a committed deck from the one that starts with start to end."""
    lines = path.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith(start))
    last = next(i for i in range(first, len(lines)) if lines[i].strip() == end)
    return lines[first:last + 1]


def run_snippet(folder, values, lines, names):
    deck = "\n".join(["* deck snippet", "V1 a 0 1", "R1 a 0 1k", ".control", "op",
                      *[f"let {name} = {value}" for name, value in values.items()],
                      *lines, *[f"print {name}" for name in names], ".endc", ".end", ""])
    return sim.read_figures(sim.run(deck, folder), names)


# ---- the supply bench at tt --------------------------------------------------

# each bench runs once per session, after pdk_root has checked the kit
RUNS = {}


@pytest.fixture
def supply_run(pdk_root, design, tmp_path_factory):
    if "supply" not in RUNS:
        RUNS["supply"] = run_supply(design, tmp_path_factory)
    return RUNS["supply"]


def run_supply(design, tmp_path_factory):
    texts = cell_texts(design)
    diodes = [f"@n.{path}.xmb0.nsg13_lv_nmos[ids]" for path in INSTANCES["ota"]]
    branches = supply_pmos(texts)
    probes = [f"print {probe}" for probe in diodes + branches]
    deck = bench_deck(SUPPLY, texts, {"print idd_ma ibias_ua ibias2_ua vocm_ratio out_cm_mv": probes})
    print(f"running the supply bench at tt with {len(diodes + branches)} device probes", flush=True)
    log = sim.run(deck, tmp_path_factory.mktemp("supply_tt"))
    values = {m[1]: float(m[2]) for m in re.finditer(r"^(@n\.\S+) = (\S+)", log.read_text(), re.M)}
    assert set(values) == set(diodes + branches)
    return log, sim.read_figures(log, SUPPLY_FIGURES), values, diodes, branches


def test_ibias_against_the_diode_probe(supply_run):
    _, figures, values, diodes, _ = supply_run
    for name, probe in zip(("ibias_ua", "ibias2_ua"), diodes):
        probed_ua = abs(values[probe]) * 1e6
        print(f"{name}: replica {figures[name]:.4f} uA, {probe} {probed_ua:.4f} uA", flush=True)
        assert figures[name] == pytest.approx(probed_ua, rel=0.01)


def test_idd_against_the_branch_currents(supply_run):
    _, figures, values, _, branches = supply_run
    assert len(branches) > 20
    summed_ma = sum(abs(values[probe]) for probe in branches) * 1e3
    print(f"idd_ma: supply source {figures['idd_ma']:.5f} mA, {len(branches)} PMOS on VDD "
          f"{summed_ma:.5f} mA", flush=True)
    assert figures["idd_ma"] == pytest.approx(summed_ma, rel=0.005)


def test_dead_bias_voids_the_supply_run(pdk_root, design, tmp_path, patched_module):
    dead = patched_module(tmp_path, "supply_dead_bias.patch", "nilnotchkit/blocks/notch.py", "notch_dead")
    texts = cell_texts(design, dead)
    assert "XMDEAD IB1 VDD VSS VSS" in texts["notch"]
    print("running the supply bench at tt with IB1 tied to VSS", flush=True)
    with pytest.raises(sim.SimError, match="exited with 1"):
        sim.run(bench_deck(SUPPLY, texts), tmp_path / "run")
    text = (tmp_path / "run" / "run.log").read_text()
    ibias = float(re.search(r"^ibias_ua = (\S+)", text, re.M)[1])
    print(f"ibias_ua {ibias:.3g} uA: voided", flush=True)
    assert "error: an OTA's bias current is below 1 uA" in text


def judge(folder, values, lines, name, passes):
    """Run the deck's checks on the values: kept when passes, else voided with an error line."""
    if passes:
        run_snippet(folder, values, lines, [name])
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            run_snippet(folder, values, lines, [name])
        assert "error: " in (folder / "run.log").read_text()
    print(f"{values}: {'kept' if passes else 'voided'}", flush=True)


def refuse(log, folder, name, garbled, names):
    """A copy of the log with the figure garbled, or missing when garbled is None, must be refused."""
    text = log.read_text()
    line = re.search(rf"^{name} = \S+$", text, re.M)[0]
    (folder / "run.log").write_text(text.replace(line, f"{name} = {garbled}" if garbled else ""))
    with pytest.raises(sim.SimError, match=name):
        sim.read_figures(folder / "run.log", names)
    print(f"{'garbled' if garbled else 'missing'} {name}: refused", flush=True)


@pytest.mark.parametrize("values, passes", [
    ({"ibias_ua": 1.01, "ibias2_ua": 1.01}, True),
    ({"ibias_ua": 0.99, "ibias2_ua": 10.0}, False),
    ({"ibias_ua": 10.0, "ibias2_ua": 0.99}, False),
    ({"vocm_ratio": 0.5849, "out_cm_mv": 0}, True),
    ({"vocm_ratio": 0.5651, "out_cm_mv": 0}, True),
    ({"vocm_ratio": 0.5851, "out_cm_mv": 0}, False),
    ({"vocm_ratio": 0.5649, "out_cm_mv": 0}, False),
    ({"vocm_ratio": 0.575, "out_cm_mv": 49.9}, True),
    ({"vocm_ratio": 0.575, "out_cm_mv": -49.9}, True),
    ({"vocm_ratio": 0.575, "out_cm_mv": 50.1}, False),
    ({"vocm_ratio": 0.575, "out_cm_mv": -50.1}, False),
])
def test_supply_checks_at_their_edges(pdk_root, tmp_path, values, passes):
    # the deck's own checks, a little inside and a little past each edge
    lines = []
    for start in ("if ibias_ua < 1", "if abs(vocm_ratio", "if abs(out_cm_mv"):
        lines += block(SUPPLY, start)
    full = {"ibias_ua": 10.0, "ibias2_ua": 10.0, "vocm_ratio": 0.575, "out_cm_mv": 0.0, **values}
    judge(tmp_path, full, lines, "ibias_ua", passes)


@pytest.mark.parametrize("change", ["garbled", "missing"])
def test_bad_supply_figure_fails(supply_run, tmp_path, change):
    refuse(supply_run[0], tmp_path, "idd_ma", "1.30.4e+00" if change == "garbled" else None, SUPPLY_FIGURES)


# ---- the powerdown bench at tt -----------------------------------------------

@pytest.fixture
def powerdown_run(pdk_root, design, tmp_path_factory):
    if "powerdown" not in RUNS:
        RUNS["powerdown"] = run_powerdown(design, tmp_path_factory)
    return RUNS["powerdown"]


def run_powerdown(design, tmp_path_factory):
    print("running the powerdown bench at tt", flush=True)
    log = sim.run(bench_deck(POWERDOWN, cell_texts(design)), tmp_path_factory.mktemp("powerdown_tt"))
    return log, sim.read_figures(log, POWERDOWN_FIGURES)


def test_power_down_current_against_an_operating_point(pdk_root, design, powerdown_run, tmp_path):
    # one copy of the cell with PD high at its DC operating point, inputs and load on VOCM
    _, figures = powerdown_run
    deck = "\n".join([
        sim.corner_header("* supply test run"),
        "".join(cell_texts(design).values()),
        "Vdd vdd 0 dc {vdd}",
        "Vpd pd 0 dc {vdd}",
        "Ecopy copy 0 vocm 0 1",
        "Rlp outp copy 5k",
        "Clp outp copy 2p",
        "Rln outn copy 5k",
        "Cln outn copy 2p",
        "Xdut vdd 0 pd copy copy outp outn vocm notch",
        ".control",
        "op",
        "let ipd_op_ua = -i(Vdd) * 1e6",
        "print ipd_op_ua",
        ".endc",
        ".end",
        "",
    ])
    found = sim.read_figures(sim.run(deck, tmp_path), ["ipd_op_ua"])
    print(f"PD high: operating point {found['ipd_op_ua']:.5f} uA, from power-up "
          f"{figures['ipd_powerup_ua']:.5f} uA, after an enable {figures['ipd_enabled_ua']:.5f} uA, "
          f"inputs held {figures['ipd_held_ua']:.5f} uA", flush=True)
    assert figures["ipd_powerup_ua"] == pytest.approx(found["ipd_op_ua"], rel=0.02)
    assert figures["ipd_enabled_ua"] == pytest.approx(found["ipd_op_ua"], rel=0.02)
    assert figures["ipd_ua"] == max(figures[name] for name in POWERDOWN_FIGURES[:3])


@pytest.mark.parametrize("order", list(itertools.permutations((0.0314, 0.0350, 0.0122))))
def test_largest_power_down_current_in_every_order(pdk_root, tmp_path, order):
    lines = [line for line in POWERDOWN.read_text().splitlines() if line.startswith("let ipd_ua ")]
    assert len(lines) == 2
    values = dict(zip(POWERDOWN_FIGURES[:3], order))
    found = run_snippet(tmp_path, values, lines, ["ipd_ua"])
    print(f"{order}: largest {found['ipd_ua']:.4f}", flush=True)
    assert found["ipd_ua"] == pytest.approx(max(order), abs=1e-12)


@pytest.mark.parametrize("values, passes", [
    ({"vocm_on_ratio": 0.5849, "vocm_on_held_ratio": 0.5651}, True),
    ({"vocm_on_ratio": 0.5851, "vocm_on_held_ratio": 0.575}, False),
    ({"vocm_on_ratio": 0.575, "vocm_on_held_ratio": 0.5649}, False),
    ({"vocm_pd_pu": 0.0099, "vocm_pd_en": -0.0099, "vocm_pd_hd": 0.0099}, True),
    ({"vocm_pd_pu": 0.0101}, False),
    ({"vocm_pd_en": 0.0101}, False),
    ({"vocm_pd_hd": -0.0101}, False),
])
def test_powerdown_checks_at_their_edges(pdk_root, tmp_path, values, passes):
    lines = block(POWERDOWN, "if abs(vocm_on_ratio") + block(POWERDOWN, "if abs(vocm_pd_pu)")
    full = {"vocm_on_ratio": 0.575, "vocm_on_held_ratio": 0.575,
            "vocm_pd_pu": 0.0, "vocm_pd_en": 0.0, "vocm_pd_hd": 0.0, **values}
    judge(tmp_path, full, lines, "vocm_on_ratio", passes)


@pytest.mark.parametrize("change", ["garbled", "missing"])
def test_bad_powerdown_figure_fails(powerdown_run, tmp_path, change):
    refuse(powerdown_run[0], tmp_path, "ipd_ua", "3.5e-02uA" if change == "garbled" else None, POWERDOWN_FIGURES)

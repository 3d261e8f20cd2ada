"""Interdigitated mirrors and n-well rings: parameters, netlists, layouts and the ratio bench"""

import math
import re
from collections import defaultdict

import klayout.db as db
import pytest

from nilnotchkit import sim
from nilnotchkit.primitives import draw, mismatch, params
from nilnotchkit.primitives.guardring import draw_ring_cell
from nilnotchkit.primitives.mirror import draw_mirror, units
from nilnotchkit.primitives.netlist import MODELS, mirror_netlist, mirror_ports

MIRROR = {
    "name": "mirror_test",
    "device": "nmos",
    "finger_w_um": 2.0,
    "l_um": 1.0,
    "pattern": "ABBA",
    "ring_width_um": 0.66,
    "ring_clearance_um": 0.8,
}

# the ratios of the OTA's mirrors in design/notch.toml: the sinks 42/2 against the
# IBIAS diode's 4/2 um (10.5), the loads 48/0.75 against the CMFB load's 18.67/0.75 um
# (2.57); the sets draw the whole ratio below and above
LARGEST = {"nmos": 10, "pmos": 3}


@pytest.fixture(scope="module")
def mirrors():
    return params.load_mirrors()


def mirror(**changes):
    return params.mirror(dict(MIRROR, **changes))


def shapes(canvas, spec):
    return db.Region(canvas.top.begin_shapes_rec(canvas.layout.layer(*spec))).merged()


def labels(canvas, spec):
    return {s.text_string: s.text_dpos for s in canvas.top.shapes(canvas.layout.layer(*spec)).each() if s.is_text()}


def bus_vias(canvas):
    """Via2 centres (um) grouped by the height of the bus that they land on."""
    groups = defaultdict(list)
    dbu = canvas.layout.dbu
    for polygon in shapes(canvas, draw.VIA2).each():
        centre = polygon.bbox().center()
        groups[round(centre.y * dbu, 3)].append(centre.x * dbu)
    return groups


def centroid_offsets(canvas, item):
    """How far (um) each output's drain vias sit, on average, from the reference's."""
    names = labels(canvas, draw.METAL3_TEXT)
    vias = bus_vias(canvas)

    def centre(letter):
        found = vias[round(names[f"D{letter}"].y, 3)]
        assert len(found) == item.units(letter)
        return sum(found) / len(found)

    return {letter: centre(letter) - centre("A") for letter in item.outputs}


# ---- parameters ------------------------------------------------------------------

def test_design_file_holds_six_mirrors(mirrors):
    assert [m.name for m in mirrors] == ["mirror_n_sink", "mirror_n_tail", "mirror_n_cmfb",
                                         "mirror_p_load", "mirror_p_bias", "mirror_p_amp"]
    for device, ratio in LARGEST.items():
        sets = [m for m in mirrors if m.device == device]
        assert len(sets) == 3
        assert max(m.ratio(letter) for m in sets for letter in m.outputs) == ratio
    assert all(m.role for m in mirrors)


@pytest.mark.parametrize("pattern, ratios", [("ABBA", {"B": 1}), ("BBABBABB", {"B": 3}),
                                             ("BCAACB", {"B": 1, "C": 1}), ("BAB", {"B": 2})])
def test_pattern_gives_whole_ratios(pattern, ratios):
    item = mirror(pattern=pattern)
    assert {letter: item.ratio(letter) for letter in item.outputs} == ratios


@pytest.mark.parametrize("pattern, words", [
    ("AABB", "centroid"),          # one unit off, either way
    ("BBAA", "centroid"),
    ("ABB", "centroid"),
    ("AAB", "whole multiple"),     # one output unit for two reference units
    ("ABBBA", "whole multiple"),
    ("BB", "no reference"),
    ("A", "no output"),
    ("AaBB", "capital letters"),
    ("", "capital letters"),
    (None, "capital letters"),
])
def test_pattern_is_refused(pattern, words):
    with pytest.raises(params.ParameterError, match=words):
        mirror(pattern=pattern)


def test_mirror_device_must_be_a_kit_kind():
    with pytest.raises(params.ParameterError, match="device"):
        mirror(device="nfet")


@pytest.mark.parametrize("key", ["finger_w_um", "l_um", "ring_width_um", "ring_clearance_um"])
def test_mirror_refuses_a_missing_size(key):
    entry = dict(MIRROR)
    del entry[key]
    with pytest.raises(params.ParameterError, match=key):
        params.mirror(entry)


def test_mirror_name_may_not_repeat(tmp_path):
    text = (params.DESIGN.read_text())
    path = tmp_path / "primitives.toml"
    path.write_text(text.replace('name = "mirror_n_tail"', 'name = "pair_ota"'))
    with pytest.raises(params.ParameterError, match="repeats a cell name"):
        params.load_mirrors(path)


# ---- netlists --------------------------------------------------------------------

@pytest.mark.parametrize("index", range(6))
def test_mirror_netlist(mirrors, index):
    item = mirrors[index]
    text = mirror_netlist(item)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    body = "B" if item.device == "nmos" else "W"
    assert f".subckt {item.name} {' '.join(mirror_ports(item))}" in text.splitlines()
    assert mirror_ports(item)[-3:] == ["G", "S", body]
    assert "m=" not in text
    # one instance a unit, in the row's order, a dummy at each end
    assert [words[0].rstrip("0123456789") for words in lines] == \
        ["XDUMMY"] + [f"X{letter}" for letter in item.pattern] + ["XDUMMY"]
    for words in lines:
        assert words[5] == MODELS[item.device]
        assert f"w={2 * item.finger_w:g}u" in words and f"l={item.l:g}u" in words and "ng=2" in words
        if words[0].startswith("XDUMMY"):
            assert words[1:5] == [body] * 4
        else:
            assert words[1:5] == [f"D{words[0][1]}", "G", "S", body]


# ---- layouts ---------------------------------------------------------------------

@pytest.mark.parametrize("index", range(6))
def test_outputs_share_the_reference_centroid(mirrors, index):
    item = mirrors[index]
    canvas = draw_mirror(item)
    for letter, offset in centroid_offsets(canvas, item).items():
        assert abs(offset) <= 0.005, f"{item.name}: output {letter} is {offset:.3f} um off"
    vias = bus_vias(canvas)
    names = labels(canvas, draw.METAL3_TEXT)
    assert len(vias[round(names["G"].y, 3)]) == len(item.pattern)
    assert len(vias[round(names["S"].y, 3)]) == 2 * len(item.pattern)


def test_one_sided_mirror_fails_the_centroid_test(mirrors, patched_module, tmp_path):
    bad = patched_module(tmp_path, "mirror_one_side.patch", "nilnotchkit/primitives/mirror.py", "mirror_one_side")
    item = next(m for m in mirrors if m.name == "mirror_n_cmfb")
    assert bad.units(item) != units(item)
    offsets = centroid_offsets(bad.draw_mirror(item), item)
    assert abs(offsets["B"]) > 1.0


@pytest.mark.parametrize("index", range(6))
def test_mirror_ports_are_labelled(mirrors, index):
    item = mirrors[index]
    canvas = draw_mirror(item)
    assert set(labels(canvas, draw.METAL3_TEXT)) == {"G", "S"} | {f"D{letter}" for letter in item.letters}
    assert set(labels(canvas, draw.METAL1_TEXT)) == {"B" if item.device == "nmos" else "W"}


def closed_ring(canvas):
    """The ring's diffusion, the one piece with a hole, and the box of its hole."""
    rings = [p for p in shapes(canvas, draw.ACTIV).each() if p.holes() > 0]
    assert len(rings) == 1, f"{len(rings)} diffusion pieces with a hole"
    return rings[0], db.Polygon(list(rings[0].each_point_hole(0))).bbox()


@pytest.mark.parametrize("index", range(6))
def test_mirror_sits_in_a_closed_ring_of_its_kind(mirrors, index):
    item = mirrors[index]
    canvas = draw_mirror(item)
    ring, hole = closed_ring(canvas)
    activ = shapes(canvas, draw.ACTIV)
    inside = db.Region(hole)
    assert (activ - db.Region(ring) - inside).is_empty()
    assert (shapes(canvas, draw.METAL3) - inside).is_empty()
    # a dummy unit at each end, and every unit's diffusion inside
    assert len([p for p in activ.each() if p.holes() == 0]) == len(item.pattern) + 2
    implant = shapes(canvas, draw.PSD)
    if item.device == "nmos":
        assert (db.Region(ring) - implant).is_empty()
    else:
        assert (db.Region(ring) & implant).is_empty()
        assert (db.Region(ring.bbox()) - shapes(canvas, draw.NWELL)).is_empty()


@pytest.mark.parametrize("index", [3, 4, 5])
def test_nwell_ring_holds_its_pmos_in_one_well(design, index):
    ring_cell = design[1][index]
    assert ring_cell.kind == "nwell"
    canvas = draw_ring_cell(ring_cell)
    ring, hole = closed_ring(canvas)
    well = shapes(canvas, draw.NWELL)
    assert well.count() == 1
    # the well covers the ring, the ntap is outside pSD, and the pmos is in the hole
    assert (db.Region(ring.bbox()) - well).is_empty()
    assert (db.Region(ring) & shapes(canvas, draw.PSD)).is_empty()
    device = [p for p in shapes(canvas, draw.ACTIV).each() if p.holes() == 0]
    assert len(device) == 1 and hole & device[0].bbox() == device[0].bbox()
    assert (db.Region(device[0]) - shapes(canvas, draw.PSD)).is_empty()


@pytest.mark.parametrize("index", [0, 3])
def test_ring_with_a_side_missing_fails_the_closed_ring_test(design, patched_module, tmp_path, index):
    bad = patched_module(tmp_path, "ring_side_missing.patch", "nilnotchkit/primitives/guardring.py", "ring_open")
    canvas = bad.draw_ring_cell(design[1][index])
    with pytest.raises(AssertionError, match="0 diffusion pieces with a hole"):
        closed_ring(canvas)


# ---- ratio bench and Pelgrom -----------------------------------------------------

def run_bench(mirrors, folder, change=None):
    """The mirror bench's figures on the schematics at tt, with one source line changed."""
    path = mismatch.MIRROR_BENCH
    text = path.read_text()
    if change:
        old, new = change
        assert text.count(old) == 1
        text = text.replace(old, new)
    folder.mkdir(parents=True)
    copy = folder / "mirror_ratio.sp"
    copy.write_text(text)
    lines = text.splitlines()
    control = lines[lines.index(".control"):lines.index(".endc") + 1]
    log = sim.run(mismatch._mirror_deck(mirrors, 0, control, copy), folder / "run")
    names = re.findall(r"^let (\w+_err_pct) =", text, flags=re.M)
    return sim.read_figures(log, names)


@pytest.mark.parametrize("line, figure", [
    ("Isink vdd gsink dc 20u", "mirror_n_sink_b_err_pct"),
    ("Iload gload 0 dc 17.6u", "mirror_p_load_b_err_pct"),
])
def test_a_tenth_more_reference_current_reads_a_tenth_more(mirrors, tmp_path, line, figure):
    # a second run with the reference source 10 % up: the output follows it, and the
    # figure, whose formula keeps the nominal reference, reads about 10 % more; a swapped
    # sign or a lost factor of the ratio reads otherwise
    base = run_bench(mirrors, tmp_path / "base")[figure]
    value = float(re.search(r"dc ([0-9.]+)u", line).group(1))
    more = run_bench(mirrors, tmp_path / "more", (line, line.replace(f"{value:g}u", f"{1.1 * value:g}u")))[figure]
    expected = (1 + base / 100) * 1.1 * 100 - 100
    print(f"{figure}: {base:.3f} % at the nominal reference, {more:.3f} % at 1.1 times, {expected:.3f} % expected")
    assert more == pytest.approx(expected, abs=1.0)


def test_pmos_parameters_come_from_the_kit():
    # the .param lines of ihp-sg13g2's ngspice/models/sg13g2_moslv_mismatch.lib
    assert mismatch.pelgrom_parameters(device="pmos") == pytest.approx((0.0022, 0.0033))
    with pytest.raises(sim.SimError, match="nokit_fet"):
        mismatch.pelgrom_parameters(device="nokit_fet")


def test_hand_value_of_the_sink_mirror(mirrors):
    item = next(m for m in mirrors if m.name == "mirror_n_sink")
    # the reference is one unit of 8/2 um and each output ten
    assert mismatch.letter_area(item, "A") == pytest.approx(16.0)
    assert mismatch.letter_area(item, "B") == pytest.approx(160.0)
    hand = math.sqrt((1 / 16 + 1 / 160) * ((10 * 0.0039) ** 2 + 0.005 ** 2))
    assert mismatch.ratio_sigma(item, "B", 10.0) == pytest.approx(hand, rel=1e-9)
    assert 0.0102 < hand < 0.0104


def test_monte_carlo_ratio_sigma_matches_pelgrom(mirrors, tmp_path):
    figures = ["mirror_n_sink_b_err_pct", "mirror_p_load_b_err_pct"]
    print("running 30 mismatch samples of the mirror schematics", flush=True)
    found = mismatch.mirror_monte_carlo(mirrors, figures, tmp_path, samples=30, workers=2)
    for figure in figures:
        item = next(m for m in mirrors if figure.startswith(m.name))
        gm_over_id = mismatch.gm_over_id(mirrors, item, tmp_path)
        measured = mismatch.sigma(found[figure]) / 100
        predicted = mismatch.ratio_sigma(item, "B", gm_over_id)
        print(f"{item.name}: gm/Id {gm_over_id:.2f} /V, ratio sigma: Monte Carlo {100 * measured:.3f} %, "
              f"Pelgrom {100 * predicted:.3f} %")
        assert len(found[figure]) == 30
        assert mismatch.agrees(measured, predicted)


def test_bench_places_each_mirror_once(mirrors, tmp_path):
    assert [mismatch.bench_instance(m) for m in mirrors] == ["xsink", "xtail", "xcmfb", "xload", "xbias", "xamp"]
    copy = tmp_path / "mirror_ratio.sp"
    copy.write_text(mismatch.MIRROR_BENCH.read_text().replace("mirror_p_amp\n", "mirror_p_bias\n"))
    with pytest.raises(sim.SimError, match="2 times"):
        mismatch.bench_instance(mirrors[4], copy)
    with pytest.raises(sim.SimError, match="missing"):
        mismatch.bench_instance(mirrors[4], tmp_path / "absent.sp")

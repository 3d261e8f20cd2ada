"""Loops bench tests"""

import functools
import math
import re
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from nilnotchkit import kit, sim
from nilnotchkit.blocks import benches, ota, point, spice
from nilnotchkit.scaling import passives

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "ota_macro.spice"
TWO_PI = 2 * math.pi
SUFFIX = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# one rppd unit of design/primitives.toml's [rppd_unit] size, both ends driven together
# against the substrate, at typ and 27 C
RPPD_UNIT_DECK = """* one rppd unit's capacitance to the substrate
.lib {models}/cornerRES.lib res_typ
.temp 27
v1 a 0 dc 0 ac 1
x1 a a 0 rppd w={w}u l={l}u
.control
ac lin 1 1e6 1e6
let c_f = -imag(i(v1)) / (2 * pi * 1e6)
print c_f
.endc
.end
"""


@functools.lru_cache(maxsize=None)
def rppd_unit_f():
    """One rppd unit's capacitance to the substrate, from an ngspice AC run of the kit's model."""
    w, l = point.units()["rppd_unit"]
    with tempfile.TemporaryDirectory() as folder:
        log = sim.run(RPPD_UNIT_DECK.format(models=kit.model_dir(), w=w, l=l), folder)
        value = sim.read_figures(log, ["c_f"])["c_f"]
    print(f"one rppd unit of {w} um by {l} um: {value * 1e15:.4f} fF to the substrate", flush=True)
    return value

# the deck against the hand calculation; at nominal they agree within 0.06 degrees and
# 0.12 %, so a margin of 180 - x or a crossover off by two stands out
PM_TOLERANCE_DEG = 1.0
FC_TOLERANCE = 0.02
GAIN_TOLERANCE_DB = 0.2

# stand-in variants: parameter changes for both OTAs, or for OA1 alone ("oa1")
VARIANTS = {
    "nominal": {},
    # OA1 slower in both loops, so that it is the worse one of the pair
    "oa1_slow": {"oa1": {"f_dm2": "60meg", "f_cmc": "40meg"}},
    # 30 times the DM gain moves the crossover past the second pole and the load's
    "unstable": {"a_dm1": "3000"},
    # the CMFB senses the common mode the wrong way round, so both CM loops have the wrong sign
    "cm_reversed": {"cm_swap": True},
    # an OTA whose common-mode gain stays below (R3 + R4)/R3: OA2's CM loop gain turns
    # positive and the deck's sign no longer holds
    "cm_oa2_positive": {"a_icm": "0"},
    # OA1's CM loop gain at DC about 0.9 dB above and 0.9 dB below unity
    "cm_just_above": {"oa1": {"a_cms": "0.16"}},
    "cm_just_below": {"oa1": {"a_cms": "0.13"}},
    # OUTP and OUTN exchanged inside, so every DM loop has the wrong sign
    "swapped": {"swap": True},
}


# ---- the stand-in's parameters and its variants ----------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[gkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def stand_in_parameters(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                found[name] = spice_number(value)
    if not found:
        raise ValueError("the stand-in holds no .param line")
    return found


def with_parameters(text, changes):
    for name, value in changes.items():
        text, count = re.subn(rf"(?m)^(\.param\b.*\b{name}\s*=\s*)\S+", rf"\g<1>{value}", text)
        if count != 1:
            raise ValueError(f"the stand-in has {count} definitions of {name}")
    return text


def variant_files(name, folder, deck, variants=VARIANTS):
    """The stand-in file and the deck text of one variant."""
    change = dict(variants[name])
    base = STAND_IN.read_text()
    one = change.pop("oa1", None)
    if change.pop("swap", False):
        swapped = base.replace("+ 0.5*v(dm2", "+ SWAP").replace("- 0.5*v(dm2", "+ 0.5*v(dm2").replace("+ SWAP", "- 0.5*v(dm2")
        assert swapped != base
        base = swapped
    if change.pop("cm_swap", False):
        reversed_sense = re.sub(r"(?m)^(Gcms[pn] CMO VSS) (OUT[PN]) (VOCM)", r"\1 \3 \2", base)
        assert reversed_sense.count("CMO VSS VOCM OUT") == 2
        base = reversed_sense
    text = with_parameters(base, change)
    if one:
        slow = with_parameters(base, one).replace(".subckt ota ", ".subckt ota_slow ").replace(".ends ota", ".ends ota_slow")
        text += "\n" + slow
        deck, count = re.subn(r"(?m)^(Xoa[13] .*) ota$", r"\1 ota_slow", deck)
        assert count == 2
    path = folder / "stand_in.spice"
    path.write_text(text)
    return path, deck


def with_header(deck, stand_in):
    models = kit.model_dir()
    title, body = deck.split("\n", 1)
    header = [
        sim.model_header("tt"),
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerCAP.lib'} cap_typ",
        f".include {stand_in}",
    ]
    return "\n".join([title, *header, body])


# ---- hand calculation: nodal analysis of the stand-in in the network --------

class Nodal:
    """G + sC of a linear network, with VOCM, its copy and VSS as AC ground."""

    GROUND = ("0", "vocm", "vload")

    def __init__(self):
        self.nodes = {}
        self.stamps = []  # (matrix, row, column, value)
        self.sources = {}  # name: (from, to, plus, minus, gm)

    def node(self, name):
        if name in self.GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def _stamp(self, matrix, row, column, value):
        if row is not None and column is not None:
            self.stamps.append((matrix, row, column, value))

    def branch(self, a, b, value, matrix):
        a, b = self.node(a), self.node(b)
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            self._stamp(matrix, row, column, sign * value)

    def resistor(self, a, b, ohms):
        self.branch(a, b, 1 / ohms, "g")

    def capacitor(self, a, b, farads):
        self.branch(a, b, farads, "c")

    def vccs(self, name, source, sink, plus, minus, gm):
        """gm (v(plus) - v(minus)) flowing from source through the element to sink."""
        self.sources[name] = (source, sink, plus, minus, gm)

    def matrices(self, cut=()):
        """G and C without the controlled sources named in cut, one name or a set."""
        cut = {cut} if isinstance(cut, str) else set(cut or ())
        size = len(self.nodes)
        g, c = np.zeros((size, size)), np.zeros((size, size))
        for matrix, row, column, value in self.stamps:
            (g if matrix == "g" else c)[row, column] += value
        for name, (source, sink, plus, minus, gm) in self.sources.items():
            if name in cut:
                continue
            for row, sign in ((self.node(source), 1), (self.node(sink), -1)):
                for column, polarity in ((self.node(plus), 1), (self.node(minus), -1)):
                    if row is not None and column is not None:
                        g[row, column] += sign * polarity * gm
        return g, c

    def return_ratio(self, name, freqs):
        """The loop gain seen by one controlled source: -gm v_control for a unit current in its place."""
        source, sink, plus, minus, gm = self.sources[name]
        g, c = self.matrices(cut=name)
        drive = np.zeros(len(self.nodes))
        if self.node(sink) is not None:
            drive[self.node(sink)] += 1
        if self.node(source) is not None:
            drive[self.node(source)] -= 1
        y = g[None, :, :] + 1j * TWO_PI * np.asarray(freqs)[:, None, None] * c[None, :, :]
        v = np.linalg.solve(y, np.broadcast_to(drive, (len(freqs), len(drive)))[..., None])[..., 0]
        control = sum(sign * v[:, self.node(n)] for n, sign in ((plus, 1), (minus, -1)) if self.node(n) is not None)
        return -gm * control

    def poles(self):
        g, c = self.matrices()
        values = scipy.linalg.eig(g, -c, right=False)
        return values[np.isfinite(values)]


def add_stand_in(nodal, k, p, swap=False, cm_swap=False):
    """The stand-in's equations, as tests/cases/ota_macro.spice writes them, for OTA k."""
    def name(part):
        return f"oa{k}_{part}"

    # add the two DM stages
    nodal.vccs(f"dm1_{k}", "0", name("dm1"), name("inp"), name("inn"), p["gm_dm1"])
    nodal.resistor(name("dm1"), "0", p["a_dm1"] / p["gm_dm1"])
    nodal.capacitor(name("dm1"), "0", p["gm_dm1"] / (TWO_PI * p["a_dm1"] * p["f_dm1"]))
    nodal.vccs(f"dm2_{k}", "0", name("dm2"), name("dm1"), "0", p["gm_dm2"])
    nodal.resistor(name("dm2"), "0", p["a_dm2"] / p["gm_dm2"])
    nodal.capacitor(name("dm2"), "0", p["gm_dm2"] / (TWO_PI * p["a_dm2"] * p["f_dm2"]))

    # add the CM sense into CMO, which is one node with CMC while the CM probe is zero
    cm_node = name("cmo")
    for side in ("p", "n"):
        sensed = (name(f"out{side}"), "vocm")
        nodal.vccs(f"cms{side}_{k}", cm_node, "0", *(sensed[::-1] if cm_swap else sensed), p["gm_cms"] / 2)
    nodal.resistor(cm_node, "vocm", p["a_cms"] / p["gm_cms"])
    nodal.capacitor(cm_node, "0", p["gm_cms"] / (TWO_PI * p["a_cms"] * p["f_cms"]))

    # add the CM control and the path from the input common mode
    nodal.vccs(f"cmc_{k}", "0", name("cm"), cm_node, "vocm", p["gm_cmc"])
    nodal.resistor(name("cm"), "0", p["a_cmc"] / p["gm_cmc"])
    nodal.capacitor(name("cm"), "0", p["gm_cmc"] / (TWO_PI * p["a_cmc"] * p["f_cmc"]))
    for side in ("p", "n"):
        nodal.vccs(f"icm{side}_{k}", "0", name("icm"), name(f"in{side}"), "vocm", p["a_icm"] / p["r_icm"] / 2)
    nodal.resistor(name("icm"), "0", p["r_icm"])
    nodal.capacitor(name("icm"), "0", 1 / (TWO_PI * p["r_icm"] * p["f_icm"]))

    # drive each pin from VOCM + cm + icm +- dm2/2 behind ro, as a Norton source
    for side, sign in (("p", 1), ("n", -1)):
        sign = -sign if swap else sign
        pin = name(f"out{side}")
        nodal.resistor(pin, "0", p["ro"])
        nodal.vccs(f"cm{side}_{k}", "0", pin, name("cm"), "0", 1 / p["ro"])
        nodal.vccs(f"icm{side}_out_{k}", "0", pin, name("icm"), "0", 1 / p["ro"])
        nodal.vccs(f"dm{side}_{k}", "0", pin, name("dm2"), "0", sign * 0.5 / p["ro"])


def add_biquad(nodal, first, second, values, counts, loaded):
    """Each element once per side, the p half feeding back to INN, R3 crossed."""
    other = {"p": "n", "n": "p"}

    def string(a, b, name):
        # rppd's own capacitance to the substrate, half of it at each end
        nodal.resistor(a, b, getattr(values, name))
        for node in (a, b):
            nodal.capacitor(node, "0", counts[name] * rppd_unit_f() / 2)

    for side in ("p", "n"):
        sum1, sum2 = f"oa{first}_in{other[side]}", f"oa{second}_in{other[side]}"
        vo1, vo1_crossed = f"oa{first}_out{side}", f"oa{first}_out{other[side]}"
        vout = f"oa{second}_out{side}"
        string("vocm", sum1, "R1")
        string(vout, sum1, "R2")
        nodal.capacitor(sum1, vo1, values.CA)
        string(vo1_crossed, sum2, "R3")
        nodal.capacitor(sum2, vout, values.CB)
        string(sum2, vout, "R4")
        nodal.capacitor(sum2, "vocm", values.C1)
        if loaded:
            nodal.resistor(vout, "vload", 5e3)
            nodal.capacitor(vout, "vload", 2e-12)


def hand_network(first, second, loaded, swap=False, cm_swap=False):
    drawn = benches.drawn(ROOT)
    nodal = Nodal()
    add_stand_in(nodal, 1, first, swap, cm_swap)
    add_stand_in(nodal, 2, second, swap, cm_swap)
    add_biquad(nodal, 1, 2, drawn.typical, drawn.counts, loaded)
    return nodal


def crossover(freqs, t):
    """DC gain, first falling 0 dB crossing and the phase margin there, as the deck takes them."""
    db = 20 * np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    falls = np.flatnonzero((db[:-1] > 0) & (db[1:] <= 0))
    if not len(falls):
        return db[0], None, None
    i = falls[0]
    log_fc = np.interp(0, [db[i + 1], db[i]], [np.log(freqs[i + 1]), np.log(freqs[i])])
    at = np.interp(log_fc, np.log(freqs[i:i + 2]), phase[i:i + 2])
    margin = 180 + at - 360 * math.floor((360 + at) / 360)
    return db[0], math.exp(log_fc), margin


@functools.lru_cache(maxsize=None)
def hand_figures(name):
    """Every figure of the deck for a variant, by nodal analysis."""
    change = dict(VARIANTS[name])
    base = stand_in_parameters(STAND_IN.read_text())
    one = change.pop("oa1", {})
    swap = change.pop("swap", False)
    cm_swap = change.pop("cm_swap", False)
    second = base | {key: spice_number(value) for key, value in change.items()}
    first = second | {key: spice_number(value) for key, value in one.items()}
    freqs = np.logspace(0, math.log10(20e9), 2001)
    figures = {}
    for suffix, loaded in (("", True), ("_unloaded", False)):
        nodal = hand_network(first, second, loaded, swap, cm_swap)
        for loop, source in (("dm", "dm1"), ("cm", "cmc")):
            for k, role in ((1, "oa1"), (2, "oa2")):
                t = nodal.return_ratio(f"{source}_{k}", freqs)
                gain, fc, margin = crossover(freqs, t)
                figures[f"{loop}_dc_sign_{role}{suffix}"] = np.sign(t[0].real)
                figures[f"{loop}_gain_{role}{suffix}_db"] = gain
                figures[f"{loop}_fc_{role}{suffix}_mhz"] = None if fc is None else fc / 1e6
                figures[f"{loop}_pm_{role}{suffix}_deg"] = margin
        figures[f"poles{suffix}"] = nodal.poles()
    return figures


# ---- runs -------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # the kit is needed for the deck's own passives; a missing kit fails here
    kit.model_dir()
    base = tmp_path_factory.mktemp("loops")
    nominal = benches.deck(ROOT)

    def run(name):
        folder = base / name
        folder.mkdir()
        stand_in, deck = variant_files(name, folder, nominal)
        try:
            log = sim.run(with_header(deck, stand_in), folder)
            return log, benches.read(log)
        except sim.SimError as error:
            return folder / "run.log", error

    print(f"running the loops deck on {len(VARIANTS)} stand-in variants, 2 at a time", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = dict(zip(VARIANTS, pool.map(run, VARIANTS)))
    for name, (_, result) in done.items():
        print(f"  {name}: {'voided: ' + str(result)[:100] if isinstance(result, Exception) else 'ran'}", flush=True)
    return done


def figures_of(runs, name):
    log, result = runs[name]
    if isinstance(result, Exception):
        pytest.fail(f"the {name} run failed: {result}")
    return result


# ---- the generator ------------------------------------------------------------

@pytest.fixture(scope="module")
def deck_text():
    return benches.deck(ROOT)


def strings(deck, element):
    """Terminal nodes and unit count of one element's string or bank of kit devices."""
    # R1 is drawn in two halves that meet at one node
    if element.startswith("R1") and f"X{element}_" not in deck:
        first, second = (strings(deck, f"R1{half}{element[2:]}") for half in "AB")
        joint = first[0] & second[0]
        assert len(joint) == 1 and first[1] == second[1] and first[2] == second[2], element
        return (first[0] | second[0]) - joint, first[1] + second[1], first[2], first[3] | second[3]
    lines = [line.split() for line in deck.splitlines() if line.startswith(f"X{element}_")]
    if not lines:
        raise AssertionError(f"{element} is not in the deck")
    models = {words[-3] for words in lines}
    assert len(models) == 1, element
    model = models.pop()
    # a string chains its units from plus to minus; a bank's units share both nodes
    if model == "rppd":
        assert all(one[2] == two[1] for one, two in zip(lines, lines[1:])), element
        ends = {lines[0][1], lines[-1][2]}
    else:
        assert len({(words[1], words[2]) for words in lines}) == 1, element
        ends = {lines[0][1], lines[0][2]}
    return ends, len(lines), model, {tuple(words[-2:]) for words in lines}


def test_generator_says_what_wrote_it(deck_text):
    first, second = deck_text.splitlines()[:2]
    assert first.startswith("* loops:")
    assert "nilnotchkit.blocks.benches" in second and "design/notch.toml" in second


def test_counts_and_units_come_from_the_engine(deck_text):
    drawn = benches.drawn(ROOT)
    units = passives.load_units()
    rppd = ("w=" + spice.um(units.rppd_w_um), "l=" + spice.um(units.rppd_l_um))
    print(f"counts from the engine: {drawn.counts}", flush=True)
    for copy in ("loaded", "unloaded"):
        for side in ("p", "n"):
            for element, count in drawn.counts.items():
                _, found, model, sizes = strings(deck_text, f"{element}{side}_{copy}")
                assert found == count, f"{element}{side}_{copy}"
                assert model == ("rppd" if element.startswith("R") else "cap_cmim")
                w, l = units.size(element)
                assert sizes == {rppd if model == "rppd" else ("w=" + spice.um(w), "l=" + spice.um(l))}


def test_only_kit_devices_and_the_load(deck_text):
    body = deck_text.split(".control")[0]
    for line in body.splitlines():
        words = line.split()
        if not words or line.startswith(("*", ".")):
            continue
        if words[0].startswith("X"):
            model = words[12] if words[0].startswith("Xoa") else words[-3]
            assert model in ("ota", "rppd", "cap_cmim"), line
        elif words[0][0] in "RC":
            assert words[0].startswith(("Rload", "Cload")) and words[0].endswith("_loaded"), line
    assert not re.search(r"(?im)^\.(lib|include|temp|subckt)\b", deck_text)


def test_biquad_wiring(deck_text):
    # (element, terminals) of the p half of the first copy; the n half mirrors it
    expected = {
        "R1": {"vocm", "oa1_inn"},
        "R2": {"oa2_netp", "oa1_inn"},
        "CA": {"oa1_inn", "oa1_netp"},
        "R3": {"oa1_netn", "oa2_inn"},
        "CB": {"oa2_inn", "oa2_netp"},
        "R4": {"oa2_inn", "oa2_netp"},
        "C1": {"oa2_inn", "vocm"},
    }
    mirror = str.maketrans({"p": "n", "n": "p"})
    for element, nodes in expected.items():
        assert strings(deck_text, f"{element}p_loaded")[0] == nodes
        flipped = {node if node == "vocm" else node[:-1] + node[-1].translate(mirror) for node in nodes}
        assert strings(deck_text, f"{element}n_loaded")[0] == flipped
        unloaded = {node.replace("oa1", "oa3").replace("oa2", "oa4") for node in nodes}
        assert strings(deck_text, f"{element}p_unloaded")[0] == unloaded
    assert "Rloadp_loaded oa2_netp vload 5k" in deck_text
    assert "Cloadn_loaded oa2_netn vload 2p" in deck_text
    assert "Rloadp_unloaded" not in deck_text


def test_one_probe_pair_for_each_sweep(deck_text):
    # replay the control block: before each sweep exactly one probe kind of one OTA role
    # is on, in both copies, in antiphase for DM
    state = {}
    seen = []
    for line in deck_text.split(".control")[1].splitlines():
        match = re.fullmatch(r"alter @(\w+)\[(acmag|acphase)\] = (\S+)", line)
        if match:
            state.setdefault(match[1], {"acmag": 0.0, "acphase": 0.0})[match[2]] = float(match[3])
        elif line.startswith("ac "):
            on = sorted(name for name, value in state.items() if value["acmag"])
            seen.append(tuple(on))
            for name in on:
                want = 180.0 if name.startswith(("Vdm", "Idm")) and name.endswith("n") else 0.0
                assert state[name]["acphase"] == want, name
    assert seen == [
        ("Vdm1n", "Vdm1p", "Vdm3n", "Vdm3p"), ("Idm1n", "Idm1p", "Idm3n", "Idm3p"),
        ("Vdm2n", "Vdm2p", "Vdm4n", "Vdm4p"), ("Idm2n", "Idm2p", "Idm4n", "Idm4p"),
        ("Vcm1", "Vcm3"), ("Icm1", "Icm3"), ("Vcm2", "Vcm4"), ("Icm2", "Icm4"),
    ]
    assert all(not value["acmag"] for value in state.values())


def test_two_writes_give_the_same_bytes(tmp_path):
    first = benches.write(ROOT, tmp_path / "a" / "loops.sp")
    second = benches.write(ROOT, tmp_path / "b" / "loops.sp")
    assert first.read_bytes() == second.read_bytes()
    assert first.read_bytes() == (ROOT / "benches" / "loops.sp").read_bytes(), "benches/loops.sp is not up to date"


def project_copy(tmp_path, point_text):
    for part in ("design/primitives.toml", "signoff/notch.limits.toml"):
        (tmp_path / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, tmp_path / part)
    (tmp_path / "design" / "notch.toml").write_text(point_text)
    return tmp_path


def fitted_copy(tmp_path, point_text):
    """A copy whose capacitor units are the engine's at its own y1 and y2."""
    project_copy(tmp_path, point_text)
    benches.fit_units(tmp_path)
    return tmp_path


GOOD_POINT = "[notch]\ny1 = 1.0\ny2 = 1.0\n\n[ota]\nibias_ua = 10.0\n\n[vocm]\nratio = 0.575\n"
OTA_VOCM = "[ota]\nibias_ua = 10.0\n[vocm]\nratio = 0.575\n"


def test_a_good_point_writes(tmp_path):
    out = benches.write(fitted_copy(tmp_path, GOOD_POINT))
    assert "Evocm vocm 0 vdd 0 0.575" in out.read_text()
    assert "Ibias1 vdd oa1_ibias dc 10u" in out.read_text()


def test_the_point_s_impedance_factors_reach_the_drawn_values(tmp_path):
    # y1 = 1.5 multiplies every admittance at OA1's input: R1 and R2 take 2/3 of their
    # units and CA 1.5 times its own, and OA2's elements stay as they are
    # (each point draws its capacitors in its own units, so those are compared by value,
    # each within the engine's tolerance of its own value)
    plain = benches.drawn(fitted_copy(tmp_path / "plain", GOOD_POINT))
    scaled_root = fitted_copy(tmp_path / "scaled", GOOD_POINT.replace("y1 = 1.0", "y1 = 1.5"))
    scaled = benches.drawn(scaled_root)
    assert "engine.design(1.5, 1)" in benches.deck(scaled_root)
    for name in ("R1", "R2"):
        assert abs(scaled.counts[name] - plain.counts[name] / 1.5) <= 1
    for name in ("R3", "R4"):
        assert scaled.counts[name] == plain.counts[name]
    both = 2 * passives.CAPACITOR_TOLERANCE
    assert getattr(scaled.typical, "CA") / getattr(plain.typical, "CA") == pytest.approx(1.5, rel=both)
    for name in ("CB", "C1"):
        assert getattr(scaled.typical, name) == pytest.approx(getattr(plain.typical, name), rel=both)


@pytest.mark.parametrize("text, words", [
    ("[ota]\nibias_ua = 10.0\n", r"\[vocm\]"),
    ("[ota]\nibias_ua = 10.0\n[vocm]\n", "ratio"),
    ("[ota]\nibias_ua = 10.0\n[vocm]\nratio = 'half'\n", "ratio"),
    ("[ota]\nibias_ua = 10.0\n[vocm]\nratio = 1.01\n", "ratio"),
    ("[ota]\nibias_ua = 10.0\n[vocm]\nratio = 0.0\n", "ratio"),
    ("[vocm]\nratio = 0.575\n", r"\[ota\]"),
    ("[ota]\n[vocm]\nratio = 0.575\n", "ibias_ua"),
    ("[ota]\nibias_ua = -1.0\n[vocm]\nratio = 0.575\n", "ibias_ua"),
    ("[ota]\nibias_ua = true\n[vocm]\nratio = 0.575\n", "ibias_ua"),
    ("[ota\nibias_ua = 10\n", "can't be read"),
    (OTA_VOCM, r"\[notch\]"),
    ("[notch]\ny1 = 1.0\n" + OTA_VOCM, "y2"),
    ("[notch]\ny1 = 0.2\ny2 = 1.0\n" + OTA_VOCM, "y1 = 0.2 lies outside 0.25 to 4"),
    ("[notch]\ny1 = 1.0\ny2 = 4.5\n" + OTA_VOCM, "y2 = 4.5 lies outside 0.25 to 4"),
    ("[notch]\ny1 = 'one'\ny2 = 1.0\n" + OTA_VOCM, "y1"),
])
def test_refuses_a_bad_point(tmp_path, text, words):
    root = project_copy(tmp_path, text)
    with pytest.raises(point.PointError, match=words):
        benches.write(root)
    assert not (root / "benches" / "loops.sp").exists()


def test_refuses_a_missing_point(tmp_path):
    root = project_copy(tmp_path, GOOD_POINT)
    (root / "design" / "notch.toml").unlink()
    with pytest.raises(point.PointError, match="missing"):
        benches.write(root)


# ---- the deck on the stand-in -------------------------------------------------

def compare(measured, hand, names):
    for name in names:
        if "_dc_sign_" in name:
            assert measured[name] == hand[name], name
        elif name.endswith("_deg"):
            assert measured[name] == pytest.approx(hand[name], abs=PM_TOLERANCE_DEG), name
        elif name.endswith("_mhz"):
            assert measured[name] == pytest.approx(hand[name], rel=FC_TOLERANCE), name
        else:
            assert measured[name] == pytest.approx(hand[name], abs=GAIN_TOLERANCE_DB), name


def per_ota(names):
    return [name for name in names if "_oa" in name]


def test_stand_in_agrees_with_the_hand_calculation(runs):
    measured = figures_of(runs, "nominal")
    hand = hand_figures("nominal")
    for name in per_ota(benches.figure_names()):
        print(f"  {name}: deck {measured[name]:.4g}, hand {hand[name]:.4g}", flush=True)
    compare(measured, hand, per_ota(benches.figure_names()))
    assert max(hand["poles"].real) < 0 and max(hand["poles_unloaded"].real) < 0

    # every DC sign is the one that the deck demands
    for suffix in ("", "_unloaded"):
        for loop, signs in benches.SIGNS.items():
            for role, sign in signs.items():
                assert hand[f"{loop}_dc_sign_{role}{suffix}"] == sign, f"{loop} {role}{suffix}"


@pytest.mark.parametrize("name", ["dm_pm_oa1_deg", "dm_fc_oa2_mhz", "cm_pm_oa2_unloaded_deg", "cm_fc_oa1_mhz"])
def test_comparison_catches_a_swapped_sense_or_a_halved_crossover(runs, name):
    measured = figures_of(runs, "nominal")
    hand = hand_figures("nominal")
    wrong = dict(measured)
    wrong[name] = 180 - measured[name] if name.endswith("_deg") else measured[name] / 2
    with pytest.raises(AssertionError, match=name):
        compare(wrong, hand, [name])


@pytest.mark.parametrize("name, worse", [("nominal", "oa2"), ("oa1_slow", "oa1")])
def test_worst_of_the_two(runs, name, worse):
    measured = figures_of(runs, name)
    hand = hand_figures(name)
    compare(measured, hand, per_ota(benches.figure_names()))
    better = {"oa1": "oa2", "oa2": "oa1"}[worse]
    for loop in ("dm", "cm"):
        for suffix in ("", "_unloaded"):
            worst = measured[f"{loop}_pm{suffix}_deg"]
            print(f"  {name} {loop}{suffix}: worst {worst:.2f} deg", flush=True)
            assert worst == pytest.approx(measured[f"{loop}_pm_{worse}{suffix}_deg"], abs=1e-6)
            assert worst < measured[f"{loop}_pm_{better}{suffix}_deg"] - 1.0


def test_unstable_stand_in_runs_and_misses_the_row(runs):
    # the run completes; the figure reads negative and misses the 50 degree row
    measured = figures_of(runs, "unstable")
    hand = hand_figures("unstable")
    compare(measured, hand, per_ota(benches.figure_names()))
    print(f"  unstable: dm_pm_deg {measured['dm_pm_deg']:.1f}, hand {hand['dm_pm_oa2_deg']:.1f}", flush=True)
    assert measured["dm_pm_deg"] < 0
    assert max(hand["poles"].real) > 0


def test_negative_cm_loop_gain_is_read_from_minus_180(runs):
    # OA2's CM loop gain is negative at DC, and its margin agrees with the nodal one
    measured = figures_of(runs, "nominal")
    hand = hand_figures("nominal")
    print(f"  nominal: cm_pm_oa2_deg {measured['cm_pm_oa2_deg']:.1f}, hand {hand['cm_pm_oa2_deg']:.1f}", flush=True)
    assert hand["cm_dc_sign_oa2"] == -1 and hand["cm_dc_sign_oa2_unloaded"] == -1
    assert measured["cm_pm_oa2_deg"] == pytest.approx(hand["cm_pm_oa2_deg"], abs=PM_TOLERANCE_DEG)


def test_reversed_cmfb_voids_the_run(runs):
    # both CM signs flip, and the closed loop is unstable, yet OA1's margin would read
    # like a stable one without the sign check
    log, result = runs["cm_reversed"]
    hand = hand_figures("cm_reversed")
    print(f"  cm_reversed: hand signs {hand['cm_dc_sign_oa1']:g} {hand['cm_dc_sign_oa2']:g}, "
          f"hand cm_pm_oa1_deg {hand['cm_pm_oa1_deg']}", flush=True)
    assert hand["cm_dc_sign_oa1"] == -1 and hand["cm_dc_sign_oa2"] == 1
    assert max(hand["poles"].real) > 0
    assert isinstance(result, sim.SimError)
    assert re.search(r"cm_oa\d\w*_dc", str(result)), str(result)


def test_positive_oa2_cm_loop_voids_the_run(runs):
    # stable, but the sign that the deck demands encodes the OTA's own common-mode gain,
    # so an OTA with better rejection must change benches.SIGNS with a reason
    log, result = runs["cm_oa2_positive"]
    hand = hand_figures("cm_oa2_positive")
    assert hand["cm_dc_sign_oa2"] == 1 and max(hand["poles"].real) < 0
    assert isinstance(result, sim.SimError)
    assert re.search(r"cm_oa2\w*_dc", str(result)), str(result)


def test_crossover_just_above_unity(runs):
    measured = figures_of(runs, "cm_just_above")
    hand = hand_figures("cm_just_above")
    assert 0 < hand["cm_gain_oa1_db"] < 1.0 and 0 < hand["cm_gain_oa1_unloaded_db"] < 1.0
    compare(measured, hand, per_ota(benches.figure_names()))


def test_no_crossover_voids_the_run(runs):
    log, result = runs["cm_just_below"]
    hand = hand_figures("cm_just_below")
    assert -1.0 < hand["cm_gain_oa1_db"] < 0 and -1.0 < hand["cm_gain_oa1_unloaded_db"] < 0
    assert isinstance(result, sim.SimError)
    assert re.search(r"cm_oa\d\w*_fc", str(result)), str(result)


def test_wrong_sign_voids_the_run(runs):
    log, result = runs["swapped"]
    hand = hand_figures("swapped")
    assert hand["dm_dc_sign_oa1"] == -1 and hand["dm_dc_sign_oa1_unloaded"] == -1
    assert isinstance(result, sim.SimError)
    assert re.search(r"dm_oa\d\w*_dc", str(result)), str(result)


# ---- the reader -----------------------------------------------------------------

def damaged(runs, tmp_path, change):
    log, _ = runs["nominal"]
    figures_of(runs, "nominal")
    copy = tmp_path / "damaged.txt"
    copy.write_text(change(log.read_text()))
    return copy


@pytest.mark.parametrize("change, words", [
    (lambda text: re.sub(r"(?m)^(dm_pm_deg = )\S+", r"\1garbage", text), "no number"),
    (lambda text: re.sub(r"(?m)^cm_pm_unloaded_deg = .*\n", "", text), "cm_pm_unloaded_deg"),
    (lambda text: re.sub(r"(?m)^(dm_fc_oa2_mhz = )\S+", r"\1nan", text), "dm_fc_oa2_mhz"),
    (lambda text: text + "dm_pm_deg = 60.0\n", "twice"),
    (lambda text: text.replace("dm_gain_oa1_db =", "Error: measure  dm_oa1_dc  find(AT) : out of interval\ndm_gain_oa1_db ="), "Error"),
    (lambda text: text[:text.index("dm_gain_oa1_db")], "no value"),
    (lambda text: "", "no value"),
])
def test_reader_refuses_a_damaged_log(runs, tmp_path, change, words):
    with pytest.raises(sim.SimError, match=words):
        benches.read(damaged(runs, tmp_path, change))


def test_reader_refuses_a_missing_log(tmp_path):
    with pytest.raises(sim.SimError, match="missing"):
        benches.read(tmp_path / "run.log")


# ---- OA1's common-mode loop through the network (the cmnet deck) --------------------

# the stand-in as it is, and with OA1's gain from input to output common mode six times
# higher, so that the loop through the network is no longer small
CMNET_VARIANTS = {"nominal": {}, "oa1_icm_high": {"oa1": {"a_icm": "60"}}}
CMNET_TOLERANCE = 0.02
# row cmnet_margin's limit in signoff/notch.toml
CMNET_MARGIN_DB = 3.0


def cmnet_hand(name, loaded, freqs=(1.0,)):
    """OA1's CM loop gain through the network by nodal analysis, CMFB cut, at each frequency.

    The loop is broken at the two sources that carry OA1's inner common-mode node to its
    outputs: each is driven by a unit test voltage instead, and the loop gain is minus
    what returns to that node. OA1's CMFB control is left out, as the deck's cut holds
    CMC at AC ground.
    """
    change = dict(CMNET_VARIANTS[name])
    base = stand_in_parameters(STAND_IN.read_text())
    one = change.pop("oa1", {})
    second = base | {key: spice_number(value) for key, value in change.items()}
    first = second | {key: spice_number(value) for key, value in one.items()}
    nodal = hand_network(first, second, loaded)
    outs = [f"icm{side}_out_1" for side in ("p", "n")]
    g, c = nodal.matrices(cut={"cmc_1", *outs})
    drive = np.zeros(len(nodal.nodes), dtype=complex)
    for out in outs:
        _, sink, _, _, gm = nodal.sources[out]
        drive[nodal.node(sink)] += gm
    freqs = np.asarray(freqs, dtype=float)
    y = g[None, :, :] + 1j * TWO_PI * freqs[:, None, None] * c[None, :, :]
    v = np.linalg.solve(y, np.broadcast_to(drive, (len(freqs), len(drive)))[..., None])[..., 0]
    return -v[:, nodal.node("oa1_icm")]


@pytest.fixture(scope="module")
def cmnet_runs(tmp_path_factory):
    kit.model_dir()
    base = tmp_path_factory.mktemp("cmnet")
    found = {}
    for name in CMNET_VARIANTS:
        folder = base / name
        folder.mkdir()
        stand_in, deck = variant_files(name, folder, benches.cmnet_deck(ROOT), CMNET_VARIANTS)
        log = sim.run(with_header(deck, stand_in), folder)
        found[name] = sim.read_figures(log, benches.cmnet_figure_names())
    return found


@pytest.mark.parametrize("name", list(CMNET_VARIANTS))
def test_cmnet_deck_against_the_nodal_hand_calculation(cmnet_runs, name):
    # the deck's sweep: 50 points a decade from 1 Hz to 20 GHz
    freqs = 10 ** (np.arange(0, 50 * math.log10(20e9) + 1e-9) / 50)
    for suffix, loaded in (("", True), ("_unloaded", False)):
        sweep = cmnet_hand(name, loaded, freqs)
        hand = sweep[0]
        deck = cmnet_runs[name][f"cmnet_t_dc{suffix}"]
        print(f"{name}{suffix}: OA1's CM loop through the network at 1 Hz {deck:.5f} by the deck, "
              f"{hand.real:.5f} by hand", flush=True)
        assert hand.real < 0 and abs(hand.imag) < 1e-3 * abs(hand.real)
        assert deck == pytest.approx(hand.real, rel=CMNET_TOLERANCE)
        margin = cmnet_runs[name][f"cmnet_margin{suffix}_db"]
        peak = float(np.max(np.abs(sweep)))
        print(f"  its largest magnitude over the sweep: {-margin:.3f} dB by the deck, "
              f"{20 * math.log10(peak):.3f} dB by hand", flush=True)
        assert margin == pytest.approx(-20 * math.log10(peak), abs=0.1)


def test_cmnet_cuts_only_oa1_s_cmfb():
    deck = benches.cmnet_deck(ROOT)
    assert re.findall(r"(?m)^Lcut(\d) oa\1_cmo oa\1_cmc 1e\+12$", deck) == ["1", "3"]
    assert re.findall(r"(?m)^Ccut(\d) oa\1_cmc 0 1000$", deck) == ["1", "3"]
    assert re.findall(r"(?m)^Vcm(\d) ", deck) == ["2", "4"]


def test_a_short_tail_turns_the_loop_past_unity(pdk_root, tmp_path, patched_copy):
    # the first stage's tail at L = 0.5 um, at ss_cold with its 1.08 V, both views
    copy = patched_copy(tmp_path / "copy", "ota_tail_short.patch", ["design/notch.toml"])
    figures = {}
    for tag, path in (("drawn", ROOT / "design" / "notch.toml"), ("short tail", copy / "design" / "notch.toml")):
        design = point.load(path)
        pairs = {key: point.pair_size(name) for key, name in ota.PAIRS.items()}
        body = (ROOT / "benches" / "cmnet.sp").read_text().split("\n", 1)[1].replace(".param vdd = 1.2", ".param vdd = 1.08")
        deck = (sim.corner_header("* cmnet test run", process="ss", res="wcs", cap="wcs", temp=-40, vdd=1.08)
                + ota.netlist(design, pairs=pairs) + "\n" + body)
        figures[tag] = sim.read_figures(sim.run(deck, tmp_path / tag.replace(" ", "_")), ["cmnet_t_dc", "cmnet_margin_db"])
        print(f"{tag}: T at 1 Hz {figures[tag]['cmnet_t_dc']:.3f}, margin {figures[tag]['cmnet_margin_db']:.2f} dB",
              flush=True)
    assert figures["drawn"]["cmnet_margin_db"] > CMNET_MARGIN_DB
    assert figures["short tail"]["cmnet_t_dc"] < -1
    assert figures["short tail"]["cmnet_margin_db"] < CMNET_MARGIN_DB


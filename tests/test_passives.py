"""Unit passive and quantisation tests"""

import math
import shutil

import pytest

from nilnotchkit import kit, sim
from nilnotchkit.scaling import engine, network, passives
from nilnotchkit.scaling.network import ScalingError

UNIT_DECK = """* rppd and cap_cmim units
.lib {models}/cornerRES.lib res_{res}
.lib {models}/cornerCAP.lib cap_{cap}
.temp {temp}
v1 a 0 0.1
x1 a 0 0 rppd w={rw}e-6 l={rl}e-6
v2 c 0 dc 0 ac 1
x2 c 0 cap_cmim w={cw}e-6 l={cl}e-6
.control
op
let r_ohm = 0.1 / (-i(v1))
print r_ohm
ac lin 1 1e6 1e6
let c_ff = -imag(i(v2)) / (2 * 3.14159265358979 * 1e6) * 1e15
print c_ff
.endc
.end
"""


@pytest.fixture(scope="module")
def models():
    return passives.resistor_model(), passives.capacitor_model()


@pytest.fixture(scope="module")
def units():
    return passives.load_units()


def test_kit_figures_are_read(models):
    resistor, capacitor = models
    assert resistor.sheet_ohm == {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
    assert resistor.tc1 == pytest.approx(170e-6)
    assert resistor.tc1_end == pytest.approx(-950e-6)
    assert capacitor.area_f_um2 == pytest.approx({"typ": 1.5e-15, "bcs": 1.35e-15, "wcs": 1.65e-15})
    assert capacitor.tc1 == pytest.approx(3.6e-6)


def test_unit_values_by_hand(models, units):
    resistor, capacitor = models
    r, c = passives.unit_values(units, resistor, capacitor)
    # 260 ohm/sq over 3.6 um by 2.012 um, and two ends of 35 ohm um over 2 um
    assert r == pytest.approx(260 * 3.6 / 2.012 + 2 * 35 / 2.0, rel=1e-9)
    # 1.5 fF/um^2 over 5.74 um square, and 40 aF/um of sidewall
    assert c == pytest.approx(1.5e-15 * 5.74 ** 2 + 40e-18 * 4 * 5.74, rel=1e-9)


@pytest.mark.parametrize("res, cap, temp", [("wcs", "wcs", 125), ("bcs", "bcs", -40)])
def test_unit_values_against_ngspice(tmp_path, models, units, res, cap, temp):
    resistor, capacitor = models
    deck = UNIT_DECK.format(models=kit.model_dir(), res=res, cap=cap, temp=temp,
                            rw=units.rppd_w_um, rl=units.rppd_l_um, cw=units.cmim_w_um, cl=units.cmim_l_um)
    print(f"running the unit passives in ngspice at res {res}, cap {cap}, {temp} C", flush=True)
    figures = sim.read_figures(sim.run(deck, tmp_path), ["r_ohm", "c_ff"])
    r, c = passives.unit_values(units, resistor, capacitor, res, cap, temp)
    assert r == pytest.approx(figures["r_ohm"], rel=1e-4)
    assert c * 1e15 == pytest.approx(figures["c_ff"], rel=1e-4)


def same_units(r, c):
    """Every resistor in units of r and every capacitor in units of c."""
    return {name: (r if name.startswith("R") else c) for name in ("R1", "R2", "R3", "R4", "CA", "CB", "C1")}


def test_corner_notch_by_hand(models, units):
    resistor, capacitor = models
    r_tt, c_tt = passives.unit_values(units, resistor, capacitor)
    # ss_hot: res and cap wcs at 125 C, both 10 % up and the resistor's TCs on top
    dt = 98
    body = 286 * 3.6 / 2.012 * (1 + 170e-6 * dt + 0.4e-6 * dt * dt)
    ends = 35 * (1 - 950e-6 * dt)
    cap = (1.65e-15 * 5.74 ** 2 + 40e-18 * 4 * 5.74) * (1 + 3.6e-6 * dt + 2e-9 * dt * dt)
    net, _ = engine.design()
    count_of = passives.counts(net, same_units(r_tt, c_tt))
    hot = network.f_notch(passives.built(count_of, same_units(body + ends, cap)))
    typical = network.f_notch(passives.built(count_of, same_units(r_tt, c_tt)))
    assert hot / typical == pytest.approx(r_tt * c_tt / ((body + ends) * cap), rel=1e-9)
    assert 8.0e6 < hot < 8.3e6


def test_corners_come_from_the_specification():
    corners = {c.name: c for c in passives.load_corners()}
    assert list(corners) == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "rhigh_clow_hot", "rlow_chigh_cold"]
    assert corners["tt"].res == "typ" and corners["tt"].cap == "typ"
    assert corners["rhigh_clow_hot"].res == "wcs" and corners["rhigh_clow_hot"].cap == "bcs"
    assert corners["ss_cold"].temp == -40


# ---- quantisation --------------------------------------------------------------

def test_counts_round_to_the_nearest_unit(units, models):
    r, c = passives.unit_values(units, *models)
    net, x = engine.design()
    count_of = passives.counts(net, same_units(r, c))
    assert count_of["R3"] == round(10e3 / x / r)
    assert count_of["CA"] == round(engine.capacitor() * x / c)
    assert count_of["C1"] == round(engine.NORMALISED.C1 * engine.capacitor() / c)
    assert count_of["R1"] % 2 == 0 and count_of["R2"] % 2 == 0


@pytest.mark.parametrize("ratio, even, nearest", [(20.9, 20, 21), (21.1, 22, 21), (15.4, 16, 15), (15.6, 16, 16)])
def test_rounding_in_both_directions(ratio, even, nearest):
    # R1 and R2 round to an even count, the others to the nearest whole unit
    net = network.Network(R1=ratio, R2=ratio, R3=ratio, R4=ratio, CA=20.0, CB=20.0, C1=20.0)
    count_of = passives.counts(net, same_units(1.0, 1.0))
    assert count_of["R1"] == count_of["R2"] == even
    assert count_of["R3"] == count_of["R4"] == nearest


@pytest.mark.parametrize("name", ["CA", "CB", "C1"])
@pytest.mark.parametrize("ratio, inside", [(10.0495, True), (10.0505, False), (9.951, True), (9.949, False)])
def test_capacitor_tolerance_at_its_edge(name, ratio, inside):
    # ten units drawn for 10.05 units is 0.5 % short, and for 9.95 units 0.5 % long
    values = dict(R1=10.0, R2=10.0, R3=10.0, R4=10.0, CA=10.0, CB=10.0, C1=10.0)
    values[name] = ratio
    net = network.Network(**values)
    if inside:
        assert passives.counts(net, same_units(1.0, 1.0))[name] == 10
    else:
        with pytest.raises(ScalingError, match=rf"{name} drawn as 10 units .* outside the quantisation tolerance of 0.5 %"):
            passives.counts(net, same_units(1.0, 1.0))
    print(f"{name} at {ratio} units drawn as 10: {'kept' if inside else 'refused'}", flush=True)


def test_a_unit_too_large_for_ca_is_refused_by_name(models):
    # at the design point a 22.4 um array unit leaves CA 0.73 % long
    resistor, capacitor = models
    net, _ = engine.design(1.05, 0.75)
    units = passives.load_units()
    units = passives.replace(units, capacitors=dict(units.capacitors, cmim_array_unit=(22.4, 22.4)))
    with pytest.raises(ScalingError, match=r"^CA drawn as 9 units .* \+0.73 %"):
        passives.counts(net, passives.element_units(units, resistor, capacitor))


def test_the_committed_units_are_the_engine_s_largest_at_the_design_point(models):
    resistor, capacitor = models
    net, _ = engine.design(1.05, 0.75)
    units = passives.load_units()
    assert passives.engine_units(net, capacitor, units).capacitors == units.capacitors
    side, found = passives.largest_side({"CA": net.CA, "CB": net.CB}, capacitor)
    assert (side, found) == (16.7, {"CA": 16, "CB": 9})
    # a grid step larger leaves one of them outside the tolerance, up to 22.2 um
    for larger in (16.8, 17.5, 20.0, 22.2):
        unit = capacitor.value(larger, larger)
        errors = [abs(round(value / unit) * unit / value - 1) for value in (net.CA, net.CB)]
        assert max(errors) > passives.CAPACITOR_TOLERANCE, larger


def test_largest_side_refuses_when_nothing_fits(models):
    _, capacitor = models
    with pytest.raises(ScalingError, match="no square unit from 5.74 to 6 um keeps CA"):
        passives.largest_side({"CA": 3.3e-14}, capacitor, low=5.74, high=6.0)


@pytest.mark.parametrize("name, value", [("C1", 1.2), ("R1", 0.6), ("R2", 0.2)])
def test_too_few_units_are_refused(name, value):
    values = dict(R1=10.0, R2=10.0, R3=10.0, R4=10.0, CA=10.0, CB=10.0, C1=10.0)
    values[name] = value
    with pytest.raises(ScalingError, match=name):
        passives.counts(network.Network(**values), same_units(1.0, 1.0))


def test_quantised_shift_by_hand(units, models):
    r, c = passives.unit_values(units, *models)
    net, _ = engine.design()
    count_of = passives.counts(net, same_units(r, c))
    drawn = passives.built(count_of, same_units(r, c))
    hand = 1 / (2 * math.pi * math.sqrt(count_of["R1"] * r * count_of["R3"] * r * count_of["C1"] * c * count_of["CA"] * c))
    assert network.f_notch(drawn) == pytest.approx(hand, rel=1e-12)
    assert abs(hand / 10e6 - 1) < 0.03


@pytest.mark.parametrize("values, low, high", [
    ({"a": 8.1, "b": 12.5}, "a", "b"),
    ({"b": 12.5, "a": 8.1}, "a", "b"),
])
def test_extremes_in_both_orders(values, low, high):
    assert passives.extremes(values) == (low, high)


@pytest.mark.parametrize("values", [{}, {"a": float("nan")}, {"a": None}])
def test_extremes_refuse_bad_values(values):
    with pytest.raises(ScalingError):
        passives.extremes(values)


# ---- missing and garbled inputs -------------------------------------------------

def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        passives.resistor_model("nokit")


@pytest.fixture
def model_copy(tmp_path, monkeypatch):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in ("cornerRES.lib", "cornerCAP.lib", "resistors_mod.lib", "capacitors_mod.lib"):
        shutil.copy(kit.model_dir() / name, folder / name)
    monkeypatch.setattr(kit, "model_dir", lambda name=kit.KIT: folder)
    return folder


def test_missing_model_file(model_copy):
    (model_copy / "cornerRES.lib").unlink()
    with pytest.raises(kit.KitError, match="cornerRES.lib"):
        passives.resistor_model()


def test_garbled_sheet_resistance(model_copy):
    path = model_copy / "cornerRES.lib"
    path.write_text(path.read_text().replace("rsh_rppd  = 234.0", "rsh_rppd  = lots"))
    with pytest.raises(kit.KitError, match="rsh_rppd"):
        passives.resistor_model()


def test_missing_temperature_coefficient(model_copy):
    path = model_copy / "resistors_mod.lib"
    text = path.read_text()
    start = text.index(".subckt rppd")
    path.write_text(text[:start] + text[start:].replace("+tc1=170e-6", "", 1))
    with pytest.raises(kit.KitError, match="tc1"):
        passives.resistor_model()


@pytest.mark.parametrize("old, new, key", [
    ("+tc1rc=-950e-6", "+tc1rc=-950e-6\n+tc2rc=tc2rc_rppd", "tc2rc"),
    ("+tc1=170e-6", "+tc1=170e-6*1.1", "tc1"),
])
def test_expression_for_a_number(model_copy, old, new, key):
    path = model_copy / "resistors_mod.lib"
    text = path.read_text()
    start = text.index(".subckt rppd")
    path.write_text(text[:start] + text[start:].replace(old, new, 1))
    with pytest.raises(kit.KitError, match=f"{key} = .* is not a plain number"):
        passives.resistor_model()


def test_expression_for_the_width_offset(model_copy):
    path = model_copy / "resistors_mod.lib"
    text = path.read_text()
    start = text.index(".subckt rppd")
    path.write_text(text[:start] + text[start:].replace("+weff=w+0.006e-6", "+weff=w+0.006e-6*2", 1))
    with pytest.raises(kit.KitError, match="weff"):
        passives.resistor_model()


def test_absent_key_takes_the_default(models):
    # rppd's model gives no tc2rc
    assert models[0].tc2_end == 0.0


@pytest.mark.parametrize("text", ["(tc1=170e-6)", "+tc1=170e-6", "+tc1 = 170e-6\n+tc2=0.4e-6"])
def test_number_before_a_bracket_or_the_line_end(text):
    assert passives._assignment(text, "tc1", "x") == 170e-6


def test_garbled_capacitor_model(model_copy):
    path = model_copy / "capacitors_mod.lib"
    path.write_text(path.read_text().replace("CJSW=40E-18", "CJSW=forty"))
    with pytest.raises(kit.KitError, match="CJSW"):
        passives.capacitor_model()


def test_missing_units(tmp_path):
    path = tmp_path / "primitives.toml"
    path.write_text("[rppd_unit]\nw_um = 2.0\nl_um = 3.6\n")
    with pytest.raises(ScalingError, match="cmim_unit"):
        passives.load_units(path)


@pytest.mark.parametrize("text", ["[rppd_unit]\nw_um = 0\nl_um = 3.6\n[cmim_unit]\nw_um = 5.74\nl_um = 5.74\n",
                                  "[rppd_unit]\nw_um = 'two'\nl_um = 3.6\n[cmim_unit]\nw_um = 5.74\nl_um = 5.74\n",
                                  "[rppd_unit\n"])
def test_garbled_units(tmp_path, text):
    path = tmp_path / "primitives.toml"
    path.write_text(text)
    with pytest.raises(ScalingError):
        passives.load_units(path)


def test_missing_specification(tmp_path):
    with pytest.raises(ScalingError, match="missing"):
        passives.load_corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, message", [
    ("kind = 'analog'\n", "no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'x'\nres = 'high'\ntemp = 27\n", "res"),
    ("[[corner]]\nname = 'x'\n", "temperature"),
])
def test_garbled_specification(tmp_path, text, message):
    path = tmp_path / "notch.limits.toml"
    path.write_text(text)
    with pytest.raises(ScalingError, match=message):
        passives.load_corners(path)


# ---- one cap_cmim device for a count of small units ---------------------------------------

@pytest.mark.parametrize("units_count", [1, 4, 20, 30, 40])
def test_a_lumped_capacitor_holds_its_count_of_small_units(models, units, units_count):
    from nilnotchkit.blocks import spice
    _, capacitor = models
    line, = spice.lumped_capacitor("CX", "A", "B", units_count, (units.cmim_w_um, units.cmim_l_um), capacitor)
    side = float(line.split("w=")[1].split("u")[0])
    assert line == f"XCX A B cap_cmim w={spice.um(side)} l={spice.um(side)}"
    # by hand: 1.5 fF/um^2 of area and 0.04 fF/um of edge at tt
    hand = units_count * (1.5e-15 * 5.74 ** 2 + 40e-18 * 4 * 5.74)
    lumped = 1.5e-15 * side ** 2 + 40e-18 * 4 * side
    print(f"{units_count} units: one {side:.2f} um square, {lumped / hand - 1:+.4%} off", flush=True)
    assert lumped == pytest.approx(hand, rel=1e-3)

"""Unit passives from the kit's models"""

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nilnotchkit import kit
from nilnotchkit.scaling.network import CAPACITORS, RESISTORS, Network, ScalingError

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "design" / "primitives.toml"
LIMITS = ROOT / "signoff" / "notch.limits.toml"
SPREADS = ("typ", "bcs", "wcs")
TNOM_C = 27.0
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# drawn in two equal halves, so the count is even (R1's halves carry the planted short,
# and R2 follows R1 so that the DC gain G1/G2 stays exact)
HALVED = ("R1", "R2")


@dataclass(frozen=True)
class ResistorModel:
    """rppd: sheet resistance per spread, width offsets, end resistance, TCs."""

    sheet_ohm: dict
    width_offset_um: float
    xw_um: float
    end_ohm_um: float
    tc1: float
    tc2: float
    tc1_end: float
    tc2_end: float

    def value(self, w_um, l_um, res="typ", temp=TNOM_C):
        dt = temp - TNOM_C
        body = self.sheet_ohm[res] * l_um / (w_um + self.width_offset_um + self.xw_um)
        ends = 2 * self.end_ohm_um / w_um
        return (body * (1 + self.tc1 * dt + self.tc2 * dt * dt)
                + ends * (1 + self.tc1_end * dt + self.tc2_end * dt * dt))


@dataclass(frozen=True)
class CapacitorModel:
    """cap_cmim: area capacitance per spread, sidewall capacitance, TCs."""

    area_f_um2: dict
    sidewall_f_um: float
    tc1: float
    tc2: float
    tnom: float

    def value(self, w_um, l_um, cap="typ", temp=TNOM_C):
        dt = temp - self.tnom
        plain = self.area_f_um2[cap] * w_um * l_um + self.sidewall_f_um * 2 * (w_um + l_um)
        return plain * (1 + self.tc1 * dt + self.tc2 * dt * dt)


@dataclass(frozen=True)
class Units:
    rppd_w_um: float
    rppd_l_um: float
    cmim_w_um: float
    cmim_l_um: float


@dataclass(frozen=True)
class Corner:
    name: str
    res: str
    cap: str
    temp: float


def _read(path):
    if not path.is_file():
        raise kit.KitError(f"the kit's model file {path} is missing")
    return path.read_text(errors="replace")


def _block(text, start, end, path):
    match = re.search(start + r"(.*?)" + end, text, re.DOTALL | re.IGNORECASE)
    if not match:
        raise kit.KitError(f"{path} has no block from '{start}' to '{end}'")
    return match.group(1)


def _assignment(text, name, path, default=None):
    """The plain number given to name; the default only when name is not assigned at all."""
    # the value runs to whitespace, ')' or the end of the line, and must be a number as a whole
    values = re.findall(r"(?<![\w.])" + name + r"[ \t]*=[ \t]*([^\s)]*)", text, re.IGNORECASE)
    if not values:
        if default is not None:
            return default
        raise kit.KitError(f"{path} gives no number for {name}")
    for value in values:
        if not re.fullmatch(_NUMBER, value):
            raise kit.KitError(f"{path}: {name} = {value!r} is not a plain number")
    if len({float(value) for value in values}) > 1:
        raise kit.KitError(f"{path} gives {name} more than one value: {values}")
    return float(values[0])


def _product(text, name, path):
    """A .param whose value is a number or a product of numbers (0.9*1.5E-15)."""
    match = re.search(r"\.param\s+" + name + r"\s*=\s*([^\s]+)", text, re.IGNORECASE)
    if not match:
        raise kit.KitError(f"{path} has no .param {name}")
    value = 1.0
    for factor in match.group(1).split("*"):
        if not re.fullmatch(_NUMBER, factor):
            raise kit.KitError(f"{path}: {name} = {match.group(1)} is not a number or a product of numbers")
        value *= float(factor)
    return value


def _spreads(path, kind, name):
    """One .param for each of the typ, bcs and wcs sections of a corner library."""
    text = _read(path)
    values = {}
    for spread in SPREADS:
        section = _block(text, rf"\.LIB\s+{kind}_{spread}\s*\n", rf"\.ENDL\s+{kind}_{spread}\b", path)
        values[spread] = _product(section, name, path)
    return values


def resistor_model(name=kit.KIT):
    models = kit.model_dir(name)
    sheet = _spreads(models / "cornerRES.lib", "res", "rsh_rppd")

    path = models / "resistors_mod.lib"
    text = _read(path)
    device = _block(text, r"\.subckt\s+rppd\s", r"\.ends\s+rppd\b", path)
    offset = re.search(r"weff\s*=\s*w\s*\+\s*(" + _NUMBER + r")(?=[\s)]|$)", device, re.MULTILINE)
    if not offset:
        raise kit.KitError(f"{path}: rppd's weff is not of the form w+offset")
    model = _block(device, r"\.model\s+res_rppd\s", r"$", path)
    return ResistorModel(
        sheet_ohm=sheet,
        width_offset_um=float(offset.group(1)) * 1e6,
        # r3_cmc widens the body by xw (um) once more, on top of weff
        xw_um=_assignment(model, "xw", path),
        # rzspec is the end resistance times width, in ohm m
        end_ohm_um=_assignment(device, "rzspec", path) * 1e6,
        tc1=_assignment(model, "tc1", path),
        tc2=_assignment(model, "tc2", path),
        tc1_end=_assignment(model, "tc1rc", path),
        tc2_end=_assignment(model, "tc2rc", path, default=0.0),
    )


def capacitor_model(name=kit.KIT):
    models = kit.model_dir(name)
    area = _spreads(models / "cornerCAP.lib", "cap", "cap_carea")

    path = models / "capacitors_mod.lib"
    line = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*)\)", _read(path), re.MULTILINE | re.IGNORECASE)
    if not line:
        raise kit.KitError(f"{path} has no .model cmim_core line")
    core = line.group(1)
    if not re.search(r"\bCJ\s*=\s*cap_carea\b", core, re.IGNORECASE):
        raise kit.KitError(f"{path}: cmim_core's CJ is not cap_carea")
    # the subcircuit passes w and l in um with scale=1, so CJ is per um^2 and CJSW per um
    return CapacitorModel(
        area_f_um2=area,
        sidewall_f_um=_assignment(core, "CJSW", path),
        tc1=_assignment(core, "TC1", path),
        tc2=_assignment(core, "TC2", path),
        tnom=_assignment(core, "TNOM", path),
    )


def _size(entry, key, table, path):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ScalingError(f"{path}: [{table}] {key} = {value!r} is not a positive number")
    return float(value)


def _toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise ScalingError(f"the {what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ScalingError(f"{path} can't be read: {error}") from error


def load_units(path=DESIGN):
    data = _toml(path, "parameter file")
    for table in ("rppd_unit", "cmim_unit"):
        if not isinstance(data.get(table), dict):
            raise ScalingError(f"{path} has no [{table}] table")
    return Units(
        rppd_w_um=_size(data["rppd_unit"], "w_um", "rppd_unit", path),
        rppd_l_um=_size(data["rppd_unit"], "l_um", "rppd_unit", path),
        cmim_w_um=_size(data["cmim_unit"], "w_um", "cmim_unit", path),
        cmim_l_um=_size(data["cmim_unit"], "l_um", "cmim_unit", path),
    )


def load_corners(path=LIMITS):
    """The corners of the locked specification, with their passive spreads."""
    data = _toml(path, "specification")
    corners = []
    for entry in data.get("corner", []):
        name = entry.get("name")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        temp = entry.get("temp")
        if not isinstance(name, str) or not name:
            raise ScalingError(f"{path}: a corner has no name")
        if res not in SPREADS or cap not in SPREADS:
            raise ScalingError(f"{path}: corner {name} has res = {res!r}, cap = {cap!r}, not one of {SPREADS}")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise ScalingError(f"{path}: corner {name} has no temperature")
        corners.append(Corner(name, res, cap, float(temp)))
    if not corners:
        raise ScalingError(f"{path} holds no [[corner]]")
    return corners


def load_spec(name, path=LIMITS):
    """One [[spec]] row of the locked specification, by name."""
    data = _toml(path, "specification")
    rows = [entry for entry in data.get("spec", []) if entry.get("name") == name]
    if len(rows) != 1:
        raise ScalingError(f"{path} holds {len(rows)} [[spec]] rows named {name!r}, not one")
    return rows[0]


def unit_values(units, resistor, capacitor, res="typ", cap="typ", temp=TNOM_C):
    return (resistor.value(units.rppd_w_um, units.rppd_l_um, res, temp),
            capacitor.value(units.cmim_w_um, units.cmim_l_um, cap, temp))


def counts(net, r_unit, c_unit):
    """Whole units for every element, rounded to the nearest count."""
    result = {}
    for name in RESISTORS + CAPACITORS:
        unit = r_unit if name in RESISTORS else c_unit
        ratio = getattr(net, name) / unit
        count = 2 * round(ratio / 2) if name in HALVED else round(ratio)
        if count < 2:
            raise ScalingError(f"{name} = {getattr(net, name):.4g} is less than two units of {unit:.4g}")
        result[name] = int(count)
    return result


def built(count_of, r_unit, c_unit):
    """The network that whole units give: resistors in series, capacitors in parallel."""
    return Network(**{name: count_of[name] * (r_unit if name in RESISTORS else c_unit)
                      for name in RESISTORS + CAPACITORS})


def extremes(values):
    """The corners with the least and the greatest value, from a name-to-value dict."""
    if not values:
        raise ScalingError("no corner values to compare")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ScalingError(f"corner {name} has no finite value: {value!r}")
    low = min(values, key=lambda name: values[name])
    high = max(values, key=lambda name: values[name])
    return low, high


@dataclass(frozen=True)
class AtCorner:
    """The drawn network at one corner, with that corner's unit values."""

    corner: Corner
    net: Network
    r_unit: float
    c_unit: float


@dataclass(frozen=True)
class Drawn:
    """Whole units at the typical corner, and what they give at each corner."""

    counts: dict
    r_unit: float
    c_unit: float
    typical: Network
    corners: dict  # corner name: AtCorner


def drawn(net, name=kit.KIT, units_path=DESIGN, limits_path=LIMITS):
    """Count whole units at the typical corner and take them to every corner."""
    resistor, capacitor = resistor_model(name), capacitor_model(name)
    units = load_units(units_path)
    r_unit, c_unit = unit_values(units, resistor, capacitor)
    count_of = counts(net, r_unit, c_unit)
    corners = {}
    for corner in load_corners(limits_path):
        r, c = unit_values(units, resistor, capacitor, corner.res, corner.cap, corner.temp)
        corners[corner.name] = AtCorner(corner, built(count_of, r, c), r, c)
    return Drawn(count_of, r_unit, c_unit, built(count_of, r_unit, c_unit), corners)

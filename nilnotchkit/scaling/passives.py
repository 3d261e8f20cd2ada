"""Unit passives from the kit's models"""

import math
import re
import tomllib
from dataclasses import dataclass, replace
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

# the unit table of each capacitor of the biquad in design/primitives.toml
CAPACITOR_UNITS = {"CA": "cmim_array_unit", "CB": "cmim_array_unit", "C1": "cmim_c1_unit"}

# A drawn capacitor may lie at most this far from the engine's value, so that the
# rounding of CA, CB and C1 moves f0, Q and f_notch by at most about a quarter of a
# percent each.
CAPACITOR_TOLERANCE = 0.005
SIDE_GRID_UM = 0.1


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
    # (w, l) in um of each capacitor table of CAPACITOR_UNITS
    capacitors: dict

    def size(self, name):
        """The (w, l) in um of the unit that element name is drawn in."""
        if name in RESISTORS:
            return self.rppd_w_um, self.rppd_l_um
        return self.capacitors[CAPACITOR_UNITS[name]]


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
    tables = ("rppd_unit", "cmim_unit", *sorted(set(CAPACITOR_UNITS.values())))
    for table in tables:
        if not isinstance(data.get(table), dict):
            raise ScalingError(f"{path} has no [{table}] table")
    return Units(
        rppd_w_um=_size(data["rppd_unit"], "w_um", "rppd_unit", path),
        rppd_l_um=_size(data["rppd_unit"], "l_um", "rppd_unit", path),
        cmim_w_um=_size(data["cmim_unit"], "w_um", "cmim_unit", path),
        cmim_l_um=_size(data["cmim_unit"], "l_um", "cmim_unit", path),
        capacitors={table: (_size(data[table], "w_um", table, path), _size(data[table], "l_um", table, path))
                    for table in sorted(set(CAPACITOR_UNITS.values()))},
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
    """The rppd unit and the small cap_cmim unit that the OTA's and bias cell's counts use."""
    return (resistor.value(units.rppd_w_um, units.rppd_l_um, res, temp),
            capacitor.value(units.cmim_w_um, units.cmim_l_um, cap, temp))


def element_units(units, resistor, capacitor, res="typ", cap="typ", temp=TNOM_C):
    """The value of the unit that each element of the biquad is drawn in."""
    values = {}
    for name in RESISTORS + CAPACITORS:
        w, l = units.size(name)
        values[name] = resistor.value(w, l, res, temp) if name in RESISTORS else capacitor.value(w, l, cap, temp)
    return values


def counts(net, unit_of):
    """Whole units for every element, rounded to the nearest count.

    unit_of gives each element's unit value. A capacitor whose drawn value lies more
    than CAPACITOR_TOLERANCE from the engine's is refused.
    """
    result = {}
    for name in RESISTORS + CAPACITORS:
        unit = unit_of[name]
        value = getattr(net, name)
        ratio = value / unit
        count = 2 * round(ratio / 2) if name in HALVED else round(ratio)
        if count < 2:
            raise ScalingError(f"{name} = {value:.4g} is less than two units of {unit:.4g}")
        error = count * unit / value - 1
        if name in CAPACITORS and abs(error) > CAPACITOR_TOLERANCE:
            raise ScalingError(f"{name} drawn as {count} units of {unit * 1e15:.2f} fF lies {100 * error:+.2f} % "
                               f"from the engine's {value * 1e12:.4f} pF, outside the quantisation tolerance "
                               f"of {100 * CAPACITOR_TOLERANCE:g} %")
        result[name] = int(count)
    return result


def built(count_of, unit_of):
    """The network that whole units give: resistors in series, capacitors in parallel."""
    return Network(**{name: count_of[name] * unit_of[name] for name in RESISTORS + CAPACITORS})


def largest_side(values, capacitor, tolerance=CAPACITOR_TOLERANCE, grid=SIDE_GRID_UM, low=None, high=60.0):
    """The largest square unit side on the grid that keeps every value within tolerance.

    values are capacitances in F, drawn from one unit; the search runs down the grid from
    high to low (the small cmim unit's side by default) and returns the side and its counts.
    """
    if not values:
        raise ScalingError("no capacitor to size a unit for")
    low = load_units().cmim_w_um if low is None else low
    for k in range(math.floor(high / grid + 1e-9), math.ceil(low / grid - 1e-9) - 1, -1):
        side = round(k * grid, 6)
        unit = capacitor.value(side, side)
        found = {}
        for name, value in values.items():
            count = round(value / unit)
            if count < 2 or abs(count * unit / value - 1) > tolerance:
                break
            found[name] = count
        else:
            return side, found
    raise ScalingError(f"no square unit from {low:g} to {high:g} um keeps {', '.join(values)} "
                       f"within {100 * tolerance:g} %")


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
    unit_of: dict  # element name: its unit's value at this corner


@dataclass(frozen=True)
class Drawn:
    """Whole units at the typical corner, and what they give at each corner."""

    counts: dict
    unit_of: dict  # element name: its unit's value at the typical corner
    typical: Network
    corners: dict  # corner name: AtCorner
    units: Units

    @property
    def r_unit(self):
        return self.unit_of["R1"]


def engine_units(net, capacitor, units):
    """units with each capacitor table at the largest side that keeps its elements within tolerance."""
    tables = {}
    for table in sorted(set(CAPACITOR_UNITS.values())):
        values = {name: getattr(net, name) for name, owner in CAPACITOR_UNITS.items() if owner == table}
        side, _ = largest_side(values, capacitor, low=units.cmim_w_um)
        tables[table] = (side, side)
    return replace(units, capacitors=tables)


def drawn(net, name=kit.KIT, units_path=DESIGN, limits_path=LIMITS, given=False):
    """Count whole units at the typical corner and take them to every corner.

    The capacitor units are the engine's own choice for net, or with given those of
    units_path, which must keep every capacitor within the tolerance.
    """
    resistor, capacitor = resistor_model(name), capacitor_model(name)
    units = load_units(units_path)
    if not given:
        units = engine_units(net, capacitor, units)
    unit_of = element_units(units, resistor, capacitor)
    count_of = counts(net, unit_of)
    corners = {}
    for corner in load_corners(limits_path):
        at = element_units(units, resistor, capacitor, corner.res, corner.cap, corner.temp)
        corners[corner.name] = AtCorner(corner, built(count_of, at), at)
    return Drawn(count_of, unit_of, built(count_of, unit_of), corners, units)


def write_units(path, units):
    """Set each capacitor table of the parameter file at path to the sides in units."""
    path = Path(path)
    text = path.read_text()
    for table, (w, l) in units.capacitors.items():
        pattern = rf"(^\[{table}\]\s*\nw_um = )[^\n]*(\nl_um = )[^\n]*"
        text, found = re.subn(pattern, rf"\g<1>{w:g}\g<2>{l:g}", text, flags=re.M)
        if found != 1:
            raise ScalingError(f"{path} has no [{table}] table of w_um and l_um lines")
    path.write_text(text)
    return path

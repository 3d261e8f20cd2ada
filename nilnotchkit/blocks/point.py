"""The design point"""

import math
import tomllib
from pathlib import Path

from nilnotchkit.primitives import params

ROOT = Path(__file__).resolve().parents[2]
POINT = ROOT / "design" / "notch.toml"
PRIMITIVES = ROOT / "design" / "primitives.toml"
UNITS = ("rppd_unit", "rppd_long_unit", "cmim_unit", "cmim_array_unit", "cmim_c1_unit")


class PointError(ValueError):
    pass


def load(path=POINT):
    path = Path(path)
    if not path.is_file():
        raise PointError(f"the design point {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PointError(f"{path} can't be read: {error}") from error


def table(point, name):
    value = point.get(name)
    if not isinstance(value, dict):
        raise PointError(f"the design point has no [{name}] table")
    return value


def number(entry, key, where, low=0.0, high=math.inf):
    """A finite number above low and at most high."""
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PointError(f"[{where}] {key} = {value!r} is not a number")
    if not low < value <= high:
        raise PointError(f"[{where}] {key} = {value!r} lies outside ({low}, {high}]")
    return float(value)


def count(entry, key, where, least=1):
    """A whole number of units or fingers, at least least."""
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise PointError(f"[{where}] {key} = {value!r} is not a whole number of at least {least}")
    return value


def device(entry, key, where):
    """A transistor's size: {w_um, l_um, ng}, with w counting every finger."""
    size = entry.get(key)
    if not isinstance(size, dict):
        raise PointError(f"[{where}] {key} is not a table of w_um, l_um and ng")
    name = f"{where}.{key}"
    w = number(size, "w_um", name)
    l = number(size, "l_um", name)
    ng = count(size, "ng", name)
    if l < 0.13:
        raise PointError(f"[{name}] l_um = {l} is below the kit's 0.13 um")
    if w / ng < 0.15:
        raise PointError(f"[{name}] one finger is {w / ng:.3g} um wide, below the kit's 0.15 um")
    return w, l, ng


def pair_size(name, path=PRIMITIVES):
    """A diffpair primitive as a device size: every finger of one half."""
    try:
        pairs, _ = params.load(path)
    except params.ParameterError as error:
        raise PointError(str(error)) from error
    for pair in pairs:
        if pair.name == name:
            return pair.finger_w * pair.fingers_per_half, pair.l, pair.fingers_per_half
    raise PointError(f"{path} has no {name} diffpair")


def same_size(size, pair, where, key, name):
    """Refuse a device that is not drawn as its primitive."""
    if any(abs(a - b) > 1e-9 for a, b in zip(size, pair)):
        raise PointError(f"[{where}] {key} = {size} differs from {name} {pair}")


def units(path=PRIMITIVES):
    """The (w, l) in um of each passive unit that the primitives draw."""
    data = load(path)
    sizes = {}
    for name in UNITS:
        entry = table(data, name)
        sizes[name] = (number(entry, "w_um", name), number(entry, "l_um", name))
    return sizes

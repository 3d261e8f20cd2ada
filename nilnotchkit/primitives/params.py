"""Primitive parameter sets"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

DESIGN = Path(__file__).resolve().parents[2] / "design" / "primitives.toml"

# limits of sg13_lv_nmos and of the kit's PCell (um)
MIN_WIDTH = 0.15
MIN_LENGTH = 0.13
CONTACT_WIDTH = 0.30
FINGER_GRID = 0.01
DRAWING_GRID = 0.005


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class DiffPair:
    name: str
    finger_w: float
    l: float
    units_per_half: int
    ring_width: float
    ring_clearance: float
    role: str

    @property
    def fingers_per_half(self):
        return 2 * self.units_per_half

    @property
    def half_area(self):
        return self.finger_w * self.l * self.fingers_per_half


@dataclass(frozen=True)
class Ring:
    name: str
    device_w: float
    device_l: float
    ring_width: float
    ring_clearance: float
    kind: str = "psub"


class PatternRows:
    """A pattern of one letter an element, rows joined by '/'."""

    @property
    def rows(self):
        return self.pattern.split("/")

    @property
    def letters(self):
        return sorted(set(self.pattern) - {"/"})

    def count(self, letter):
        return self.pattern.count(letter)


def check_rows(name, array, elements):
    """The pattern's letters must be the elements' and its rows of one length."""
    if set(array.letters) != set(elements):
        raise ParameterError(f"{name}: the pattern's letters and the elements differ")
    if len({len(row) for row in array.rows}) != 1:
        raise ParameterError(f"{name}: the rows differ in length")


def array_netlist(array, elements, title, writer, grid, line):
    """An array's subcircuit: one line a unit in reading order, from line(key, row,
    column, number), where number counts the units of that key so far."""
    body = RING_NETS["psub"]
    counts = ", ".join(f"{elements[letter]} {array.count(letter)}" for letter in array.letters)
    lines = [f"* {array.name}: {title}, pattern {array.pattern}, {counts}",
             f"* written from design/primitives.toml by {writer}",
             f".subckt {array.name} {' '.join(array.ports())} {body}"]
    numbers = {}
    for r, row in enumerate(grid):
        for c, key in enumerate(row):
            numbers[key] = numbers.get(key, 0) + 1
            lines.append(line(key, r, c, numbers[key]))
    return "\n".join(lines + [".ends", ""])


# the kinds of ring, the device that each one encloses and the net of its taps, which
# is the body of the cells inside it
RING_KINDS = {"psub": "nmos", "nwell": "pmos"}
RING_NETS = {"psub": "B", "nwell": "W"}
REFERENCE = "A"


@dataclass(frozen=True)
class Mirror:
    """An interdigitated current mirror of two-finger units in one row.

    pattern gives the unit order along the row without the end dummies: A is the
    reference and each other letter one output.
    """
    name: str
    device: str
    finger_w: float
    l: float
    pattern: str
    ring_width: float
    ring_clearance: float
    role: str

    @property
    def letters(self):
        return sorted(set(self.pattern))

    @property
    def outputs(self):
        return [letter for letter in self.letters if letter != REFERENCE]

    def units(self, letter):
        return self.pattern.count(letter)

    def ratio(self, letter):
        return self.units(letter) // self.units(REFERENCE)

    @property
    def ring(self):
        return next(kind for kind, device in RING_KINDS.items() if device == self.device)


def _number(entry, key, name):
    if key not in entry:
        raise ParameterError(f"{name}: '{key}' is missing")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name}: {key} = {value!r} is not a number")
    if value <= 0:
        raise ParameterError(f"{name}: {key} = {value} must be above zero")
    return float(value)


def _count(entry, key, name):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name}: {key} = {value!r} is not a whole number")
    if value <= 0:
        raise ParameterError(f"{name}: {key} = {value} must be above zero")
    return value


def _on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def check_finger(width, name, key="finger_w_um"):
    """Refuse a finger width that the PCell would draw without contacts."""
    if width < MIN_WIDTH - 1e-9:
        raise ParameterError(f"{name}: {key} = {width} is below the kit's {MIN_WIDTH} um")
    if not _on_grid(width, DRAWING_GRID):
        raise ParameterError(f"{name}: {key} = {width} is off the {DRAWING_GRID} um drawing grid")
    if width < CONTACT_WIDTH - 1e-9 and not _on_grid(width, FINGER_GRID):
        raise ParameterError(
            f"{name}: {key} = {width} is under {CONTACT_WIDTH} um and off the {FINGER_GRID * 1000:.0f} nm "
            f"grid, where the nmos PCell draws no contacts")
    return width


def check_length(length, name, key="l_um"):
    if length < MIN_LENGTH - 1e-9:
        raise ParameterError(f"{name}: {key} = {length} is below the kit's {MIN_LENGTH} um")
    if not _on_grid(length, DRAWING_GRID):
        raise ParameterError(f"{name}: {key} = {length} is off the {DRAWING_GRID} um drawing grid")
    return length


def check_ring(width, clearance, name):
    if width < CONTACT_WIDTH - 1e-9:
        raise ParameterError(f"{name}: ring_width_um = {width} is under {CONTACT_WIDTH} um, too narrow for a contact")
    for key, value in (("ring_width_um", width), ("ring_clearance_um", clearance)):
        if not _on_grid(value, DRAWING_GRID):
            raise ParameterError(f"{name}: {key} = {value} is off the {DRAWING_GRID} um drawing grid")


def _name(entry, kind):
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise ParameterError(f"a {kind} entry has no name: {entry!r}")
    return name


def diffpair(entry):
    name = _name(entry, "diffpair")
    pair = DiffPair(
        name=name,
        finger_w=check_finger(_number(entry, "finger_w_um", name), name),
        l=check_length(_number(entry, "l_um", name), name),
        units_per_half=_count(entry, "units_per_half", name),
        ring_width=_number(entry, "ring_width_um", name),
        ring_clearance=_number(entry, "ring_clearance_um", name),
        role=str(entry.get("role", "")),
    )
    # ABBA needs an even number of units in each half
    if pair.units_per_half % 2:
        raise ParameterError(f"{name}: units_per_half = {pair.units_per_half} must be even for a common centroid")
    check_ring(pair.ring_width, pair.ring_clearance, name)
    return pair


def ring(entry, kind="psub"):
    if kind not in RING_KINDS:
        raise ParameterError(f"ring kind {kind!r} is not one of {', '.join(RING_KINDS)}")
    name = _name(entry, f"ring_{kind}")
    item = Ring(
        name=name,
        device_w=check_finger(_number(entry, "device_w_um", name), name, "device_w_um"),
        device_l=check_length(_number(entry, "device_l_um", name), name, "device_l_um"),
        ring_width=_number(entry, "ring_width_um", name),
        ring_clearance=_number(entry, "ring_clearance_um", name),
        kind=kind,
    )
    check_ring(item.ring_width, item.ring_clearance, name)
    return item


def check_pattern(pattern, name):
    """Refuse a unit order whose outputs are not whole multiples of the reference or
    whose centroids are off the reference's."""
    if not isinstance(pattern, str) or not pattern or not all("A" <= c <= "Z" for c in pattern):
        raise ParameterError(f"{name}: pattern = {pattern!r} must be capital letters, A the reference")
    if REFERENCE not in pattern:
        raise ParameterError(f"{name}: pattern = {pattern!r} has no reference unit A")
    letters = sorted(set(pattern))
    if len(letters) < 2:
        raise ParameterError(f"{name}: pattern = {pattern!r} has no output")
    counts = {letter: pattern.count(letter) for letter in letters}
    sums = {letter: sum(i for i, c in enumerate(pattern) if c == letter) for letter in letters}
    reference = counts[REFERENCE]
    for letter in letters:
        if counts[letter] % reference:
            raise ParameterError(f"{name}: output {letter} has {counts[letter]} units, "
                                 f"not a whole multiple of the reference's {reference}")
        # the centroids sums / counts compared in whole numbers
        if sums[letter] * reference != sums[REFERENCE] * counts[letter]:
            raise ParameterError(f"{name}: output {letter}'s centroid sits at unit {sums[letter] / counts[letter]:g}, "
                                 f"off the reference's {sums[REFERENCE] / reference:g}")
    return pattern


def mirror(entry):
    name = _name(entry, "mirror")
    device = entry.get("device")
    if device not in RING_KINDS.values():
        raise ParameterError(f"{name}: device = {device!r} is not one of {', '.join(RING_KINDS.values())}")
    item = Mirror(
        name=name,
        device=device,
        finger_w=check_finger(_number(entry, "finger_w_um", name), name),
        l=check_length(_number(entry, "l_um", name), name),
        pattern=check_pattern(entry.get("pattern"), name),
        ring_width=_number(entry, "ring_width_um", name),
        ring_clearance=_number(entry, "ring_clearance_um", name),
        role=str(entry.get("role", "")),
    )
    check_ring(item.ring_width, item.ring_clearance, name)
    return item


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"the parameter file {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path} can't be read: {error}") from error


def _load_all(path):
    """The pairs, the rings of both kinds (p-substrate rings first) and the mirrors."""
    data = _read(path)
    pairs = [diffpair(e) for e in data.get("diffpair", [])]
    rings = [ring(e, kind) for kind in RING_KINDS for e in data.get(f"ring_{kind}", [])]
    if not pairs or not rings:
        raise ParameterError(f"{path} must hold [[diffpair]] and [[ring_psub]] entries")
    mirrors = [mirror(e) for e in data.get("mirror", [])]
    names = [p.name for p in pairs] + [r.name for r in rings] + [m.name for m in mirrors]
    if len(set(names)) != len(names):
        raise ParameterError(f"{path} repeats a cell name: {names}")
    return pairs, rings, mirrors


def load(path=DESIGN):
    """The pairs and the rings of both kinds, p-substrate rings first."""
    pairs, rings, _ = _load_all(path)
    return pairs, rings


def load_mirrors(path=DESIGN):
    """The mirrors, each checked, their names distinct from every other cell's."""
    return _load_all(path)[2]

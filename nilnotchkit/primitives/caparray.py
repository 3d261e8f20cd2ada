"""Common-centroid cap_cmim unit array"""

import tomllib
from dataclasses import dataclass

import klayout.db as db

from nilnotchkit import kit
from nilnotchkit.primitives import draw, params
from nilnotchkit.primitives.draw import (DUMMY, METAL4, METAL4_TEXT, METAL5, TOPMETAL1, TOPMETAL2, TOPMETAL2_TEXT,
                                         TOPVIA1, TOPVIA2, VIA3, VIA4, Canvas, snap)
from nilnotchkit.primitives.guardring import psub_ring

# Metal5 gap between units, the top plate lines' offset from a unit's middle, the bottom
# plate lines' inset from its edges, and their widths. The Metal4 lines run near the
# units' edges, clear of the TopMetal2 lines, so that no line of a top plate lies over
# a line of its own bottom plate.
METAL5_GAP = 1.0
LINE_OFFSET = 2.0
BOTTOM_LINE_INSET = 0.5
TOP_LINE_WIDTH = 2.0
BOTTOM_LINE_WIDTH = 1.0
TOPVIA2_SIZE = 0.9
VIA4_PITCH = 0.45
TRUNK_CLEARANCE = 3.0


@dataclass(frozen=True)
class CapArray(params.PatternRows):
    """Two capacitors of square cap_cmim units, one letter each, rows joined by '/'."""
    name: str
    pattern: str
    capacitors: dict
    unit: float
    ring_width: float
    ring_clearance: float

    def ports(self):
        return [f"{self.capacitors[letter]}_{plate}" for letter in self.letters for plate in ("T", "B")]


def load(path=params.DESIGN):
    data = tomllib.loads(path.read_text())
    arrays = []
    for entry in data.get("caparray", []):
        unit = data[entry["unit"]]
        if unit["w_um"] != unit["l_um"]:
            raise params.ParameterError(f"{entry['name']}: the unit {entry['unit']} is not square")
        array = CapArray(entry["name"], entry["pattern"], dict(entry["capacitors"]), unit["w_um"],
                         entry["ring_width_um"], entry["ring_clearance_um"])
        check(array)
        arrays.append(array)
    return arrays


def check(array):
    if len(array.capacitors) != 2:
        raise params.ParameterError(f"{array.name}: an array holds two capacitors")
    params.check_rows(array.name, array, array.capacitors)


def grid(array):
    """The keys of every row, bottom first, inside a ring of dummy units."""
    width = len(array.rows[0]) + 2
    return [[DUMMY] * width] + [[DUMMY] + list(row) + [DUMMY] for row in array.rows] + [[DUMMY] * width]


def _via_row(canvas, layer, x, y, count):
    first = x - (count - 1) * VIA4_PITCH / 2
    for k in range(count):
        cx = first + k * VIA4_PITCH
        half = draw.VIA_SIZE / 2
        canvas.box(layer, cx - half, y - half, cx + half, y + half)


def draw_caparray(array):
    """Units in a grid inside a ring of dummy units and a p-substrate ring.

    Each active row carries one TopMetal2 line for each capacitor's top plates and one
    Metal4 line for its bottom plates, with a via on each unit of that capacitor. The
    first capacitor's lines run from its trunks on the left across the whole row, and
    the second's from its trunks on the right, so that both lines of a kind are as long
    and cross the same units. The dummies' Metal5 plates form one frame tied to the ring.
    """
    canvas = Canvas(array.name)
    library = kit.load_pcells()
    size = f"{array.unit:.3f}u"
    cell = canvas.layout.create_cell("cmim", library.name(), {"w": size, "l": size})
    if cell is None:
        raise RuntimeError(f"the kit's cmim PCell refused a unit of {array.unit} um")
    u = array.unit
    enclosure = -cell.dbbox().left
    pitch = snap(u + 2 * enclosure + METAL5_GAP)
    rows = grid(array)
    columns = len(rows[0])
    first_letter, second_letter = array.letters

    for r, row in enumerate(rows):
        for c, _ in enumerate(row):
            canvas.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(c * pitch, r * pitch))))

    # trunks beyond the dummies' plates, the first capacitor's on the left
    left_trunk = -enclosure - TRUNK_CLEARANCE
    right_trunk = (columns - 1) * pitch + u + enclosure + TRUNK_CLEARANCE
    trunk_x = {first_letter: left_trunk, second_letter: right_trunk}
    active_left = pitch - enclosure
    active_right = (columns - 2) * pitch + u + enclosure
    line_y, bottom_y = {}, {}
    for r in range(1, len(rows) - 1):
        base = r * pitch + u / 2
        line_y[(r, first_letter)] = base - LINE_OFFSET
        line_y[(r, second_letter)] = base + LINE_OFFSET
        bottom_y[(r, first_letter)] = r * pitch + BOTTOM_LINE_INSET
        bottom_y[(r, second_letter)] = r * pitch + u - BOTTOM_LINE_INSET

    for (r, letter), y in line_y.items():
        if letter == first_letter:
            left, right = left_trunk, active_right
        else:
            left, right = active_left, right_trunk
        low = bottom_y[(r, letter)]
        canvas.box(TOPMETAL2, left, y - TOP_LINE_WIDTH / 2, right, y + TOP_LINE_WIDTH / 2)
        canvas.box(METAL4, left, low - BOTTOM_LINE_WIDTH / 2, right, low + BOTTOM_LINE_WIDTH / 2)
        for c, key in enumerate(rows[r]):
            if key != letter:
                continue
            x = c * pitch + u / 2
            half = TOPVIA2_SIZE / 2
            canvas.box(TOPVIA2, x - half, y - half, x + half, y + half)
            _via_row(canvas, VIA4, x, low, 5)

    for letter, x in trunk_x.items():
        ys = [y for (_, key), y in line_y.items() if key == letter]
        lows = [y for (_, key), y in bottom_y.items() if key == letter]
        bottom, top = min(ys) - TOP_LINE_WIDTH / 2, max(ys) + TOP_LINE_WIDTH / 2
        canvas.box(TOPMETAL2, x - TOP_LINE_WIDTH / 2, bottom, x + TOP_LINE_WIDTH / 2, top)
        low_bottom, low_top = min(lows) - BOTTOM_LINE_WIDTH / 2, max(lows) + BOTTOM_LINE_WIDTH / 2
        canvas.box(METAL4, x - BOTTOM_LINE_WIDTH / 2, low_bottom, x + BOTTOM_LINE_WIDTH / 2, low_top)
        name = array.capacitors[letter]
        canvas.label(TOPMETAL2_TEXT, f"{name}_T", x, (bottom + top) / 2)
        canvas.label(METAL4_TEXT, f"{name}_B", x, (low_bottom + low_top) / 2)

    # the dummies' bottom plates joined into one Metal5 frame
    last_row, last_column = len(rows) - 1, columns - 1
    for r in (0, last_row):
        canvas.box(METAL5, -enclosure, r * pitch - enclosure, last_column * pitch + u + enclosure, r * pitch + u + enclosure)
    for c in (0, last_column):
        canvas.box(METAL5, c * pitch - enclosure, -enclosure, c * pitch + u + enclosure, last_row * pitch + u + enclosure)

    # each dummy's top plate out past its own plate edge to the frame, by TopVia1
    strap_half = 1.0
    reach = enclosure + 1.6
    for r, row in enumerate(rows):
        for c, key in enumerate(row):
            if key != DUMMY:
                continue
            x0, y0 = c * pitch, r * pitch
            cx, cy = x0 + u / 2, y0 + u / 2
            if r == 0:
                strap, via = (cx - strap_half, y0 - reach, cx + strap_half, y0 + 1.0), (cx, y0 - reach + 0.7)
            elif r == last_row:
                strap, via = (cx - strap_half, y0 + u - 1.0, cx + strap_half, y0 + u + reach), (cx, y0 + u + reach - 0.7)
            elif c == 0:
                strap, via = (x0 - reach, cy - strap_half, x0 + 1.0, cy + strap_half), (x0 - reach + 0.7, cy)
            else:
                strap, via = (x0 + u - 1.0, cy - strap_half, x0 + u + reach, cy + strap_half), (x0 + u + reach - 0.7, cy)
            canvas.box(TOPMETAL1, *strap)
            canvas.box(TOPVIA1, via[0] - 0.21, via[1] - 0.21, via[0] + 0.21, via[1] + 0.21)
            canvas.box(METAL5, via[0] - 0.6, via[1] - 0.6, via[0] + 0.6, via[1] + 0.6)
            canvas.box(METAL5, min(strap[0], x0 - enclosure), min(strap[1], y0 - enclosure),
                       max(strap[2], x0 + u + enclosure), max(strap[3], y0 + u + enclosure))

    # the frame down to Metal1 in the middle of the bottom-left dummy, then to the ring
    x, y = u / 2, u / 2
    _via_row(canvas, VIA4, x, y, 1)
    for layer in (METAL4, draw.METAL3, draw.METAL2):
        canvas.box(layer, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    for layer in (VIA3, draw.VIA2, draw.VIA1):
        _via_row(canvas, layer, x, y, 1)
    content = canvas.bbox()
    box = (content.left, content.bottom, content.right, content.top)
    psub_ring(canvas, box, array.ring_clearance, array.ring_width, params.RING_NETS["psub"])
    canvas.box(draw.METAL1, box[0] - array.ring_clearance, y - 0.3, x + 0.3, y + 0.3)
    return canvas


def netlist(array):
    """One cap_cmim a unit in reading order, the dummies' plates both on the ring."""
    body = params.RING_NETS["psub"]
    size = f"w={array.unit:g}u l={array.unit:g}u"

    def line(key, row, column, number):
        if key == DUMMY:
            return f"XDUMMY{number} {body} {body} cap_cmim {size}"
        name = array.capacitors[key]
        return f"X{name}_{number} {name}_T {name}_B cap_cmim {size}"
    return params.array_netlist(array, array.capacitors, "common-centroid cap_cmim units",
                                "nilnotchkit.primitives.caparray", grid(array), line)

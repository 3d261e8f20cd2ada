"""Drawing helpers for SG13G2"""

import klayout.db as db

from nilnotchkit import kit

# GDS layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_TEXT = (134, 25)

# rules used by the writers (um)
CONT_SIZE = 0.16
CONT_SPACE = 0.20
CONT_IN_ACTIV = 0.07
CONT_IN_POLY = 0.07
CONT_POLY_TO_ACTIV = 0.14
METAL1_SPACE = 0.18
METAL1_ENDCAP = 0.05
VIA_SIZE = 0.19
VIA1_IN_METAL1 = 0.01
VIA_ENDCAP = 0.05
METAL2_WIDTH = 0.20
BUS_WIDTH = 0.40
PSD_OVER_ACTIV = 0.10
STRAP_MIN_LENGTH = 0.40


GRID = 0.005

# a row of two-finger units: the gap between units, how far below the row the diffusion
# columns' feet reach, the pitch of the buses, and the key of a dummy unit
UNIT_GAP = 0.5
FOOT_DEPTH = 0.6
BUS_PITCH = 0.7
DUMMY = "dummy"


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """A layout with one top cell, drawn in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = kit.TECHNOLOGY
        self.top = self.layout.create_cell(name)
        self._layers = {}

    def layer(self, spec):
        if spec not in self._layers:
            self._layers[spec] = self.layout.layer(*spec)
        return self._layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        left, right = sorted(snap(v) for v in (x1, x2))
        bottom, top = sorted(snap(v) for v in (y1, y2))
        self.top.shapes(self.layer(spec)).insert(db.DBox(left, bottom, right, top))

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(spec)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def nmos(self, w, l, ng, x, y):
        """Place an sg13_lv_nmos PCell with its Activ's lower left corner at (x, y)."""
        return self.mos("nmos", w, l, ng, x, y)

    def mos(self, kind, w, l, ng, x, y):
        """Place an nmos or pmos PCell the same way; the pmos draws its own pSD and n-well."""
        library = kit.load_pcells()
        params = {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": str(ng)}
        cell = self.layout.create_cell(kind, library.name(), params)
        if cell is None:
            raise RuntimeError(f"the kit's {kind} PCell refused w={w} l={l} ng={ng}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return Device(self, cell, x, y, w, ng)

    def bbox(self):
        return self.top.dbbox()

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


class Device:
    """Where a placed MOS PCell has its diffusion columns and gate fingers."""

    def __init__(self, canvas, cell, x, y, w, ng):
        layout = canvas.layout
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL1))).merged()
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY))).merged()
        activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV))).merged()
        dbu = layout.dbu

        # read the columns back rather than trust the PCell's arithmetic
        self.columns = sorted((b.left + b.right) * dbu / 2 + x for b in (p.bbox() for p in metal.each()))
        self.fingers = sorted(((b.left * dbu + x, b.right * dbu + x) for b in (p.bbox() for p in poly.each())))
        box = activ.bbox()
        self.left = box.left * dbu + x
        self.right = box.right * dbu + x
        self.bottom = y
        self.top = y + box.height() * dbu
        self.poly_top = max(p.bbox().top for p in poly.each()) * dbu + y
        self.poly_bottom = min(p.bbox().bottom for p in poly.each()) * dbu + y
        if len(self.columns) != ng + 1 or len(self.fingers) != ng:
            raise RuntimeError(
                f"the MOS PCell drew {len(self.columns)} contact columns and {len(self.fingers)} "
                f"gates for ng={ng}: a finger width under 0.3 um off the 10 nm grid draws no contacts")
        self.canvas = canvas

    @property
    def centre(self):
        return (self.left + self.right) / 2

    def gate_strap(self):
        """Join every gate finger above the diffusion and contact it to Metal1.

        Returns the Metal1 strap as (left, bottom, right, top).
        """
        canvas = self.canvas
        # clear the diffusion columns' Metal1 and the poly endcaps below the contacts
        contact_bottom = max(self.top + METAL1_SPACE + METAL1_ENDCAP + 0.05,
                             self.poly_top + CONT_IN_POLY, self.top + CONT_POLY_TO_ACTIV)
        contact_top = contact_bottom + CONT_SIZE

        # poly pad over each finger, wide enough for its contact
        pads = []
        for left, right in self.fingers:
            middle = (left + right) / 2
            half = max((right - left) / 2, CONT_SIZE / 2 + CONT_IN_POLY)
            pads.append((middle - half, middle + half))
        pad_left = min(p[0] for p in pads)
        pad_right = max(p[1] for p in pads)
        canvas.box(GATPOLY, pad_left, self.poly_top, pad_right, contact_top + CONT_IN_POLY)
        for left, right in pads:
            canvas.box(GATPOLY, left, self.poly_top - 0.01, right, contact_top + CONT_IN_POLY)

        # one contact per finger, all joined on Metal1
        for left, right in self.fingers:
            middle = (left + right) / 2
            canvas.box(CONT, middle - CONT_SIZE / 2, contact_bottom, middle + CONT_SIZE / 2, contact_top)
        first = (self.fingers[0][0] + self.fingers[0][1]) / 2
        last = (self.fingers[-1][0] + self.fingers[-1][1]) / 2
        strap = (first - CONT_SIZE / 2 - METAL1_ENDCAP, contact_bottom - METAL1_ENDCAP,
                 last + CONT_SIZE / 2 + METAL1_ENDCAP, contact_top + METAL1_ENDCAP)
        # lengthen a short strap to the Metal1 minimum area and a Via1's endcaps
        if strap[2] - strap[0] < STRAP_MIN_LENGTH:
            middle = (strap[0] + strap[2]) / 2
            half = STRAP_MIN_LENGTH / 2
            strap = (middle - half, strap[1], middle + half, strap[3])
        canvas.box(METAL1, *strap)
        return strap

    def column_foot(self, column, depth):
        """Extend a diffusion column's Metal1 below the device; returns the foot's centre."""
        half = VIA_SIZE / 2 + VIA1_IN_METAL1
        self.canvas.box(METAL1, column - half, self.bottom + 0.01, column + half, self.bottom - depth)
        return column, self.bottom - depth + VIA_SIZE / 2 + VIA_ENDCAP


def place_row(canvas, kind, keys, w, l):
    """A row of two-finger units of kind (nmos or pmos) from x = 0, one a key, each w um
    wide in all; returns the row as (key, device) and each unit's gate strap."""
    row = []
    x = 0.0
    for key in keys:
        device = canvas.mos(kind, w, l, 2, x, 0.0)
        row.append((key, device))
        x = snap(device.right + UNIT_GAP)
    return row, [device.gate_strap() for _, device in row]


def via1(canvas, x, y):
    half = VIA_SIZE / 2
    canvas.box(VIA1, x - half, y - half, x + half, y + half)
    canvas.box(METAL1, x - half - VIA1_IN_METAL1, y - half - VIA_ENDCAP, x + half + VIA1_IN_METAL1, y + half + VIA_ENDCAP)
    canvas.box(METAL2, x - METAL2_WIDTH / 2, y - half - VIA_ENDCAP, x + METAL2_WIDTH / 2, y + half + VIA_ENDCAP)


def via2(canvas, x, y):
    half = VIA_SIZE / 2
    canvas.box(VIA2, x - half, y - half, x + half, y + half)
    canvas.box(METAL2, x - METAL2_WIDTH / 2, y - half - VIA_ENDCAP, x + METAL2_WIDTH / 2, y + half + VIA_ENDCAP)


def stub(canvas, x, y1, y2):
    """A vertical Metal2 line."""
    canvas.box(METAL2, x - METAL2_WIDTH / 2, y1, x + METAL2_WIDTH / 2, y2)


def bus(canvas, y, x1, x2, width=BUS_WIDTH):
    """A horizontal Metal3 line."""
    canvas.box(METAL3, x1, y - width / 2, x2, y + width / 2)

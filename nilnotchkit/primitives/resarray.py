"""Interleaved rppd segment array"""

import tomllib
from dataclasses import dataclass

import klayout.db as db

from nilnotchkit import kit
from nilnotchkit.primitives import draw, params
from nilnotchkit.primitives.draw import DUMMY, Canvas, bus, snap
from nilnotchkit.primitives.guardring import psub_ring

# gap between the PCells' outlines in a row, and between a row's pads and a track
SEGMENT_GAP = 0.8
TRACK_OFFSET = 0.8
TRACK_SPACE = 0.6
PORT_HALF_LENGTH = 0.6

# Four Via1 and four Via2 on every pad's stub, because a single via of each added about
# 20 ohm to each end of a 500 ohm segment after extraction, and two added 10 ohm.
VIAS = 4
VIA_PITCH = 0.41
STUB_WIDTH = (VIAS - 1) * VIA_PITCH + draw.VIA_SIZE + 2 * 0.05
TRACK_WIDTH = 0.6
TRACK_PITCH = 0.9

BOTTOM, TOP = "bottom", "top"


@dataclass(frozen=True)
class ResArray(params.PatternRows):
    """Resistors of rppd segments, one letter a resistor, rows joined by '/'."""
    name: str
    pattern: str
    resistors: dict
    w: float
    l: float
    ring_width: float
    ring_clearance: float

    def ports(self):
        return [f"{self.resistors[letter]}_{end}" for letter in self.letters for end in (1, 2)]


def load(path=params.DESIGN):
    data = tomllib.loads(path.read_text())
    unit = data["rppd_unit"]
    arrays = []
    for entry in data.get("resarray", []):
        array = ResArray(entry["name"], entry["pattern"], dict(entry["resistors"]), unit["w_um"], unit["l_um"],
                         entry["ring_width_um"], entry["ring_clearance_um"])
        check(array)
        arrays.append(array)
    return arrays


def check(array):
    params.check_rows(array.name, array, array.resistors)
    links(array)


def grid(array):
    """The keys of every row, bottom first: a dummy at each end of a row, and a row of
    dummies below and above a block of more than one row."""
    rows = [[DUMMY] + list(row) + [DUMMY] for row in array.rows]
    if len(rows) > 1:
        rows = [[DUMMY] * len(rows[0])] + rows + [[DUMMY] * len(rows[0])]
    return rows


def units(array):
    """The keys in reading order, row by row from the bottom."""
    return [key for row in grid(array) for key in row]


def chains(array):
    """Each letter's segments in the order its serpentine visits them, as (row, column)."""
    found = {letter: [] for letter in array.letters}
    for r, row in enumerate(grid(array)):
        for c, key in enumerate(row):
            if key != DUMMY:
                found[key].append((r, c))
    return found


def links(array):
    """Every used pad's net: ((row, column), side) to a net name.

    A resistor enters its first segment at the bottom and joins its segments top to top
    and bottom to bottom in turn; from the last segment of a row it goes up to the first
    of the next row, through the channel between them.
    """
    nets = {}
    for letter, segments in chains(array).items():
        name = array.resistors[letter]
        nets[(segments[0], BOTTOM)] = f"{name}_1"
        exit_side = TOP
        for k in range(len(segments) - 1):
            here, there = segments[k], segments[k + 1]
            net = f"{name}_n{k + 1}"
            if there[0] == here[0]:
                nets[(here, exit_side)] = net
                nets[(there, exit_side)] = net
                exit_side = BOTTOM if exit_side == TOP else TOP
            else:
                # a serpentine leaves a row at the top only after an odd count of segments
                if exit_side != TOP:
                    raise params.ParameterError(
                        f"{array.name}: {name} has an even count of segments in row {here[0]}, "
                        "so it cannot leave that row at the top")
                nets[(here, TOP)] = net
                nets[(there, BOTTOM)] = net
                exit_side = TOP
        nets[(segments[-1], exit_side)] = f"{name}_2"
    return nets


def channel_of(row, side):
    """Channel k lies below row k; a top pad faces the channel above its row."""
    return row + 1 if side == TOP else row


def _tracks(spans):
    """Greedy interval colouring: the track of each (net, left, right)."""
    ends, found = [], {}
    for net, left, right in sorted(spans, key=lambda span: span[1]):
        for k, end in enumerate(ends):
            if left > end + TRACK_SPACE:
                ends[k] = right
                found[net] = k
                break
        else:
            ends.append(right)
            found[net] = len(ends) - 1
    return found


def _banded_tracks(intervals, sides):
    """Tracks of one channel: nets of the row below lowest, nets that cross the channel
    next, nets of the row above highest, so that a column's stub from below and its stub
    from above meet only where a net crosses the channel."""
    found, base = {}, 0
    for band in ({TOP}, {TOP, BOTTOM}, {BOTTOM}):
        chosen = [interval for interval in intervals if sides[interval[0]] == band]
        placed = _tracks(chosen)
        for net, track in placed.items():
            found[net] = base + track
        base += max(placed.values(), default=-1) + 1
    return found


def _vias(canvas, via, metals, x, y):
    """A row of VIAS vias across x, with the endcaps of each metal around them."""
    half = draw.VIA_SIZE / 2
    first = x - (VIAS - 1) * VIA_PITCH / 2
    for k in range(VIAS):
        cx = first + k * VIA_PITCH
        canvas.box(via, cx - half, y - half, cx + half, y + half)
    for metal in metals:
        canvas.box(metal, x - STUB_WIDTH / 2, y - half - draw.VIA_ENDCAP, x + STUB_WIDTH / 2, y + half + draw.VIA_ENDCAP)


def draw_resarray(array):
    canvas = Canvas(array.name)
    library = kit.load_pcells()
    cell = canvas.layout.create_cell("rppd", library.name(), {"w": f"{array.w:.3f}u", "l": f"{array.l:.3f}u"})
    if cell is None:
        raise RuntimeError(f"the kit's rppd PCell refused w={array.w} l={array.l}")
    dbu = canvas.layout.dbu
    outline = cell.dbbox()
    metal = db.Region(cell.begin_shapes_rec(canvas.layer(draw.METAL1))).merged()
    pads = sorted((p.bbox().to_dtype(dbu) for p in metal.each()), key=lambda box: box.bottom)
    if len(pads) != 2:
        raise RuntimeError(f"the rppd PCell drew {len(pads)} Metal1 pads, not 2")
    pad = dict(zip((BOTTOM, TOP), pads))
    pitch = snap(outline.width() + SEGMENT_GAP)
    middle = (outline.left + outline.right) / 2
    rows = grid(array)
    nets = links(array)

    # group each channel's pads by net; a pad's stub runs up the middle of its column
    def stub_x(column):
        return column * pitch + middle

    channels = {}
    for ((r, c), side), net in nets.items():
        channels.setdefault(channel_of(r, side), {}).setdefault(net, []).append(((r, c), side))
    tracks, spans = {}, {}
    for k, by_net in channels.items():
        intervals = []
        for net, members in by_net.items():
            at = [stub_x(c) for (_, c), _ in members]
            left, right = min(at), max(at)
            if len(at) == 1:
                left, right = left - PORT_HALF_LENGTH, right + PORT_HALF_LENGTH
            else:
                left, right = left - 0.3, right + 0.3
            intervals.append((net, left, right))
            spans[net] = (left, right)
        tracks[k] = _banded_tracks(intervals, {net: {side for _, side in members} for net, members in by_net.items()})

    # row heights: each channel as tall as its tracks
    def height(k):
        used = max(tracks.get(k, {}).values(), default=-1) + 1
        return 2 * TRACK_OFFSET + max(used - 1, 0) * TRACK_PITCH
    row_y = [0.0]
    for r in range(1, len(rows)):
        row_y.append(snap(row_y[-1] + pad[TOP].top - pad[BOTTOM].bottom + height(r)))

    for r, row in enumerate(rows):
        for c, _ in enumerate(row):
            canvas.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(c * pitch, row_y[r]))))

    # stubs, vias and a Metal3 track a net; two nets' stubs in one column must not meet
    stubs = {}
    for k, by_net in channels.items():
        below = row_y[k - 1] + pad[TOP].top if k > 0 else None
        for net, members in by_net.items():
            if k > 0:
                y = below + TRACK_OFFSET + tracks[k][net] * TRACK_PITCH
            else:
                y = row_y[0] + pad[BOTTOM].bottom - TRACK_OFFSET - tracks[k][net] * TRACK_PITCH
            for (r, c), side in members:
                x = stub_x(c)
                pad_y = row_y[r] + (pad[side].bottom + pad[side].top) / 2
                _vias(canvas, draw.VIA1, (draw.METAL1, draw.METAL2), x, pad_y)
                end = y + (TRACK_WIDTH / 2 if y > pad_y else -TRACK_WIDTH / 2)
                low, high = sorted((pad_y, end))
                for other_low, other_high, other in stubs.get(c, []):
                    if other != net and low < other_high + 0.3 and other_low < high + 0.3:
                        raise RuntimeError(f"{array.name}: the stubs of {net} and {other} meet in column {c}")
                stubs.setdefault(c, []).append((low, high, net))
                canvas.box(draw.METAL2, x - STUB_WIDTH / 2, pad_y, x + STUB_WIDTH / 2, end)
                _vias(canvas, draw.VIA2, (draw.METAL3,), x, y)
            bus(canvas, y, *spans[net], width=TRACK_WIDTH)
            if "_n" not in net:
                canvas.label(draw.METAL3_TEXT, net, sum(spans[net]) / 2, y)

    # the ring, and every dummy's pads joined to it on Metal1
    content = canvas.bbox()
    box = (content.left, content.bottom, content.right, content.top)
    psub_ring(canvas, box, array.ring_clearance, array.ring_width, params.RING_NETS["psub"])
    left_edge, right_edge = box[0] - array.ring_clearance, box[2] + array.ring_clearance
    for r, row in enumerate(rows):
        for side in (BOTTOM, TOP):
            y1, y2 = row_y[r] + pad[side].bottom, row_y[r] + pad[side].top
            if all(key == DUMMY for key in row):
                canvas.box(draw.METAL1, left_edge, y1, right_edge, y2)
            else:
                canvas.box(draw.METAL1, left_edge, y1, pad[side].right, y2)
                canvas.box(draw.METAL1, (len(row) - 1) * pitch + pad[side].left, y1, right_edge, y2)
    return canvas


def netlist(array):
    """One rppd a segment, in reading order, so that LVS matches segment for segment."""
    body = params.RING_NETS["psub"]
    size = f"w={array.w:g}u l={array.l:g}u"
    nets = links(array)

    def line(key, row, column, number):
        if key == DUMMY:
            return f"XDUMMY{number} {body} {body} {body} rppd {size}"
        name = array.resistors[key]
        return f"X{name}_{number} {nets[((row, column), BOTTOM)]} {nets[((row, column), TOP)]} {body} rppd {size}"
    return params.array_netlist(array, array.resistors, "interleaved rppd segments",
                                "nilnotchkit.primitives.resarray", grid(array), line)

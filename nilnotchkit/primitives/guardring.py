"""P-substrate and n-well guard rings"""

import math

from nilnotchkit.primitives import draw, params
from nilnotchkit.primitives.draw import CONT_IN_ACTIV, CONT_SIZE, CONT_SPACE


# n-well over the ntap ring's outer edge: the kit's ntap1 PCell draws 0.24 um, and the
# pmos PCell 0.31 um over its Activ
NWELL_OVER_ACTIV = 0.31


def psub_ring(canvas, content, clearance, width, net="B"):
    """Draw a closed ptap ring around content, a (left, bottom, right, top) box.

    The ring's Activ starts clearance um outside content and is width um wide.
    Returns the outer edge of its pSD.
    """
    left, bottom, right, top = _tap_ring(canvas, content, clearance, width, net)
    pad = draw.PSD_OVER_ACTIV
    outer = (left - width - pad, bottom - width - pad, right + width + pad, top + width + pad)
    canvas.box(draw.PSD, outer[0], outer[1], outer[2], bottom + pad)
    canvas.box(draw.PSD, outer[0], top - pad, outer[2], outer[3])
    canvas.box(draw.PSD, outer[0], outer[1], left + pad, outer[3])
    canvas.box(draw.PSD, right - pad, outer[1], outer[2], outer[3])
    return outer


def nwell_ring(canvas, content, clearance, width, net="W"):
    """Draw a closed ntap ring around content in one n-well that covers the ring and
    everything inside it.

    The ntap is Activ outside pSD. Returns the outer edge of the n-well.
    """
    left, bottom, right, top = _tap_ring(canvas, content, clearance, width, net)
    pad = NWELL_OVER_ACTIV
    outer = (left - width - pad, bottom - width - pad, right + width + pad, top + width + pad)
    canvas.box(draw.NWELL, *outer)
    return outer


def _tap_ring(canvas, content, clearance, width, net):
    """The ring's Activ, Metal1, contacts and label; returns its inner edge."""
    left = content[0] - clearance
    bottom = content[1] - clearance
    right = content[2] + clearance
    top = content[3] + clearance

    # diffusion and metal, as four sides
    sides = [
        (left - width, top, right + width, top + width),
        (left - width, bottom - width, right + width, bottom),
        (left - width, bottom, left, top),
        (right, bottom, right + width, top),
    ]
    for side in sides:
        canvas.box(draw.ACTIV, *side)
        canvas.box(draw.METAL1, *side)

    # contacts in rows along each side, corners on the horizontal sides
    rows = max(1, math.floor((width - 2 * CONT_IN_ACTIV + CONT_SPACE) / (CONT_SIZE + CONT_SPACE)))
    for row in range(rows):
        offset = CONT_IN_ACTIV + row * (CONT_SIZE + CONT_SPACE)
        _contact_line(canvas, left - width + CONT_IN_ACTIV, right + width - CONT_IN_ACTIV,
                      top + offset, horizontal=True)
        _contact_line(canvas, left - width + CONT_IN_ACTIV, right + width - CONT_IN_ACTIV,
                      bottom - width + offset, horizontal=True)
        _contact_line(canvas, bottom + CONT_SPACE, top - CONT_SPACE,
                      left - width + offset, horizontal=False)
        _contact_line(canvas, bottom + CONT_SPACE, top - CONT_SPACE,
                      right + offset, horizontal=False)

    canvas.label(draw.METAL1_TEXT, net, left - width / 2, (bottom + top) / 2)
    return left, bottom, right, top


def _contact_line(canvas, start, end, position, horizontal):
    pitch = CONT_SIZE + CONT_SPACE
    count = math.floor((end - start + CONT_SPACE) / pitch)
    if count < 1:
        return
    # centre the row on its side
    used = count * pitch - CONT_SPACE
    first = start + (end - start - used) / 2
    for k in range(count):
        a = round(first + k * pitch, 3)
        if horizontal:
            canvas.box(draw.CONT, a, position, a + CONT_SIZE, position + CONT_SIZE)
        else:
            canvas.box(draw.CONT, position, a, position + CONT_SIZE, a + CONT_SIZE)


RINGS = {"psub": psub_ring, "nwell": nwell_ring}


def enclose_row(canvas, row, straps, kind, clearance, width):
    """Tie a row's dummy units to a ring of the kind, drawn around all that is drawn.

    row is the units in order as (kind, device), with a dummy at each end, and straps
    their gate straps. Each dummy's columns get a foot and a Metal1 tie below the row,
    and its gate strap and tie run out to the ring at its end of the row.
    """
    tie_bottom = -draw.FOOT_DEPTH
    tie_top = tie_bottom + 0.25
    for key, device in row:
        if key == draw.DUMMY:
            for column in device.columns:
                device.column_foot(column, draw.FOOT_DEPTH)
            canvas.box(draw.METAL1, device.columns[0] - 0.105, tie_bottom, device.columns[-1] + 0.105, tie_top)

    content = canvas.bbox()
    box = (content.left, content.bottom, content.right, content.top)
    RINGS[kind](canvas, box, clearance, width, params.RING_NETS[kind])

    ends = ((row[0][1], straps[0], box[0] - clearance), (row[-1][1], straps[-1], box[2] + clearance))
    for device, strap, edge in ends:
        canvas.box(draw.METAL1, edge, strap[1], device.centre, strap[3])
        canvas.box(draw.METAL1, edge, tie_bottom, device.centre, tie_top)


def draw_ring_cell(ring):
    """A ring around one small device of its kind (nmos in a p-substrate ring, pmos in
    an n-well ring), so that LVS has a device to match."""
    canvas = draw.Canvas(ring.name)
    device = canvas.mos(params.RING_KINDS[ring.kind], ring.device_w, ring.device_l, 1, 0.0, 0.0)
    strap = device.gate_strap()
    source, drain = device.columns

    # give each column a foot for the Metal1 minimum area, and label it there
    for text, column in (("S", source), ("D", drain)):
        x, y = device.column_foot(column, 0.4)
        canvas.label(draw.METAL1_TEXT, text, x, y)
    canvas.label(draw.METAL1_TEXT, "G", (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2)

    content = canvas.bbox()
    RINGS[ring.kind](canvas, (content.left, content.bottom, content.right, content.top), ring.ring_clearance,
                     ring.ring_width, params.RING_NETS[ring.kind])
    return canvas

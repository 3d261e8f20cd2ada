"""P-substrate guard ring"""

import math

from nilnotchkit.primitives import draw
from nilnotchkit.primitives.draw import CONT_IN_ACTIV, CONT_SIZE, CONT_SPACE


def psub_ring(canvas, content, clearance, width, net="B"):
    """Draw a closed ptap ring around content, a (left, bottom, right, top) box.

    The ring's Activ starts clearance um outside content and is width um wide.
    Returns the outer edge of its pSD.
    """
    left = content[0] - clearance
    bottom = content[1] - clearance
    right = content[2] + clearance
    top = content[3] + clearance

    # diffusion, implant and metal, as four sides
    sides = [
        (left - width, top, right + width, top + width),
        (left - width, bottom - width, right + width, bottom),
        (left - width, bottom, left, top),
        (right, bottom, right + width, top),
    ]
    for side in sides:
        canvas.box(draw.ACTIV, *side)
        canvas.box(draw.METAL1, *side)
    pad = draw.PSD_OVER_ACTIV
    outer = (left - width - pad, bottom - width - pad, right + width + pad, top + width + pad)
    canvas.box(draw.PSD, outer[0], outer[1], outer[2], bottom + pad)
    canvas.box(draw.PSD, outer[0], top - pad, outer[2], outer[3])
    canvas.box(draw.PSD, outer[0], outer[1], left + pad, outer[3])
    canvas.box(draw.PSD, right - pad, outer[1], outer[2], outer[3])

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
    return outer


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


def draw_ring_cell(ring):
    """A ring around one small nmos, so that LVS has a device to match."""
    canvas = draw.Canvas(ring.name)
    device = canvas.nmos(ring.device_w, ring.device_l, 1, 0.0, 0.0)
    strap = device.gate_strap()
    source, drain = device.columns

    # give each column a foot for the Metal1 minimum area, and label it there
    for text, column in (("S", source), ("D", drain)):
        x, y = device.column_foot(column, 0.4)
        canvas.label(draw.METAL1_TEXT, text, x, y)
    canvas.label(draw.METAL1_TEXT, "G", (strap[0] + strap[2]) / 2, (strap[1] + strap[3]) / 2)

    content = canvas.bbox()
    psub_ring(canvas, (content.left, content.bottom, content.right, content.top), ring.ring_clearance, ring.ring_width)
    return canvas

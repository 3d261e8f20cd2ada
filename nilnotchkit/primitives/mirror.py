"""Interdigitated current mirror"""

import klayout.db as db

from nilnotchkit.primitives import draw
from nilnotchkit.primitives.draw import BUS_PITCH, BUS_WIDTH, DUMMY, FOOT_DEPTH, Canvas, bus, place_row, stub, via1, via2
from nilnotchkit.primitives.guardring import enclose_row

# The source bus carries every unit's current to the S label in the middle of the row.
# At the bus width of the pairs (0.4 um) its drop took about 1 % off mirror_n_sink's
# outer outputs against the central reference after RC extraction (4.31 % at ss_hot
# against 5.20 % on the schematic), so it is drawn wide.
SOURCE_BUS_WIDTH = 3.0


def units(mirror):
    """Unit order along the row: the parameter set's pattern with a dummy at each end."""
    return [DUMMY] + list(mirror.pattern) + [DUMMY]


def drain_port(letter):
    return f"D{letter}"


def draw_mirror(mirror):
    """One row of two-finger units (source, drain, source) of one size.

    Every unit's gate joins one gate bus, its two sources the source bus and its drain
    the bus of its letter, each by the same foot, Via1 and Metal2 stub. The row sits in
    the ring of its device's kind, and the dummies are tied to the ring.
    """
    canvas = Canvas(mirror.name)
    row, straps = place_row(canvas, mirror.device, units(mirror), 2 * mirror.finger_w, mirror.l)

    # one pSD over a pmos row, because the PCells' own pSD stop 0.14 um apart
    if mirror.device == "pmos":
        implant = db.Region(canvas.top.begin_shapes_rec(canvas.layer(draw.PSD))).bbox()
        dbu = canvas.layout.dbu
        canvas.box(draw.PSD, implant.left * dbu, implant.bottom * dbu, implant.right * dbu, implant.top * dbu)

    strap_top = max(s[3] for s in straps)
    strap_middle = (straps[0][1] + straps[0][3]) / 2

    # the gate bus above the row; below it the source bus, then a drain bus a letter
    gate_bus = strap_top + 0.6
    foot_via = -FOOT_DEPTH + draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    source_bus = foot_via - BUS_PITCH - (SOURCE_BUS_WIDTH - BUS_WIDTH) / 2
    first_drain = source_bus - SOURCE_BUS_WIDTH / 2 - (BUS_PITCH - BUS_WIDTH) - BUS_WIDTH / 2
    drain_bus = {letter: first_drain - k * BUS_PITCH for k, letter in enumerate(mirror.letters)}

    active = [(letter, device) for letter, device in row if letter != DUMMY]
    for letter, device in active:
        source_left, drain, source_right = device.columns
        via1(canvas, device.centre, strap_middle)
        stub(canvas, device.centre, strap_middle, gate_bus + BUS_WIDTH / 2)
        via2(canvas, device.centre, gate_bus)

        for column in (source_left, drain, source_right):
            device.column_foot(column, FOOT_DEPTH)
            via1(canvas, column, foot_via)
        stub(canvas, drain, foot_via, drain_bus[letter] - BUS_WIDTH / 2)
        via2(canvas, drain, drain_bus[letter])
        for column in (source_left, source_right):
            stub(canvas, column, foot_via, source_bus)
            via2(canvas, column, source_bus)

    first = active[0][1].columns[0] - 0.3
    last = active[-1][1].columns[-1] + 0.3
    for y in (gate_bus, *drain_bus.values()):
        bus(canvas, y, first, last)
    bus(canvas, source_bus, first, last, SOURCE_BUS_WIDTH)

    # dummies tied to the ring of the device's kind, drawn around the row
    enclose_row(canvas, row, straps, mirror.ring, mirror.ring_clearance, mirror.ring_width)

    middle = (first + last) / 2
    canvas.label(draw.METAL3_TEXT, "G", middle, gate_bus)
    canvas.label(draw.METAL3_TEXT, "S", middle, source_bus)
    for letter, y in drain_bus.items():
        canvas.label(draw.METAL3_TEXT, drain_port(letter), middle, y)
    return canvas

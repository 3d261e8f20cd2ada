"""Common-centroid nmos pair"""

from nilnotchkit.primitives import draw
from nilnotchkit.primitives.draw import BUS_PITCH, BUS_WIDTH, DUMMY, FOOT_DEPTH, Canvas, bus, place_row, stub, via1, via2
from nilnotchkit.primitives.guardring import enclose_row


def pattern(units_per_half):
    """Unit order along the row: dummies at the ends, ABBA groups between."""
    return [DUMMY] + ["A", "B", "B", "A"] * (units_per_half // 2) + [DUMMY]


def draw_pair(pair):
    canvas = Canvas(pair.name)
    units, straps = place_row(canvas, "nmos", pattern(pair.units_per_half), 2 * pair.finger_w, pair.l)
    strap_top = max(s[3] for s in straps)
    strap_middle = (straps[0][1] + straps[0][3]) / 2

    # bus heights: gates above the row, sources and drains below
    gate_bus = {"A": strap_top + 0.6, "B": strap_top + 0.6 + BUS_PITCH}
    foot_via = -FOOT_DEPTH + draw.VIA_SIZE / 2 + draw.VIA_ENDCAP
    source_bus = foot_via - BUS_PITCH
    drain_bus = {"A": source_bus - BUS_PITCH, "B": source_bus - 2 * BUS_PITCH}
    gate_end = gate_bus["B"] + BUS_WIDTH / 2
    drain_end = drain_bus["B"] - BUS_WIDTH / 2

    active = [(kind, device) for kind, device in units if kind != DUMMY]
    for kind, device in active:
        source_left, drain, source_right = device.columns

        # gate: strap, Via1, stub to the upper bus, Via2 on its own half's bus
        via1(canvas, device.centre, strap_middle)
        stub(canvas, device.centre, strap_middle, gate_end)
        via2(canvas, device.centre, gate_bus[kind])

        # drain and sources: foot, Via1, stub down to the buses
        for column in (source_left, drain, source_right):
            device.column_foot(column, FOOT_DEPTH)
            via1(canvas, column, foot_via)
        stub(canvas, drain, foot_via, drain_end)
        via2(canvas, drain, drain_bus[kind])
        for column in (source_left, source_right):
            stub(canvas, column, foot_via, source_bus - BUS_WIDTH / 2)
            via2(canvas, column, source_bus)

    first = active[0][1].columns[0] - 0.3
    last = active[-1][1].columns[-1] + 0.3
    for y in (gate_bus["A"], gate_bus["B"], source_bus, drain_bus["A"], drain_bus["B"]):
        bus(canvas, y, first, last)

    # dummies tied to a p-substrate ring, drawn around the row
    enclose_row(canvas, units, straps, "psub", pair.ring_clearance, pair.ring_width)

    # labels on the buses, at their middles
    middle = (first + last) / 2
    for text, y in (("G1", gate_bus["A"]), ("G2", gate_bus["B"]), ("S", source_bus),
                    ("D1", drain_bus["A"]), ("D2", drain_bus["B"])):
        canvas.label(draw.METAL3_TEXT, text, middle, y)
    return canvas

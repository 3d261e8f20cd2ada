"""Primitive layouts"""

from collections import defaultdict

import klayout.db as db
import pytest

from nilnotchkit.primitives import draw
from nilnotchkit.primitives.diffpair import draw_pair
from nilnotchkit.primitives.guardring import draw_ring_cell


def shapes(canvas, spec):
    return db.Region(canvas.top.begin_shapes_rec(canvas.layout.layer(*spec))).merged()


def labels(canvas, spec):
    found = {}
    for shape in canvas.top.shapes(canvas.layout.layer(*spec)).each():
        if shape.is_text():
            found[shape.text_string] = shape.text_dpos
    return found


def bus_vias(canvas):
    """Via2 centres (um) grouped by the height of the bus that they land on."""
    groups = defaultdict(list)
    dbu = canvas.layout.dbu
    for polygon in shapes(canvas, draw.VIA2).each():
        box = polygon.bbox()
        groups[round(box.center().y * dbu, 3)].append(box.center().x * dbu)
    return groups


@pytest.mark.parametrize("index", [0, 1, 2])
def test_pair_halves_share_a_centroid(design, index):
    pair = design[0][index]
    print(f"drawing {pair.name}")
    canvas = draw_pair(pair)
    names = labels(canvas, draw.METAL3_TEXT)
    vias = bus_vias(canvas)

    # each labelled bus carries its own half's vias
    def on(port):
        return vias[round(names[port].y, 3)]

    for first, second in (("G1", "G2"), ("D1", "D2")):
        assert len(on(first)) == len(on(second)) == pair.units_per_half
        centre = sum(on(first)) / len(on(first))
        assert centre == pytest.approx(sum(on(second)) / len(on(second)), abs=0.005)
    assert len(on("S")) == 4 * pair.units_per_half


@pytest.mark.parametrize("index", [0, 1, 2])
def test_pair_ports_are_labelled(design, index):
    canvas = draw_pair(design[0][index])
    assert set(labels(canvas, draw.METAL3_TEXT)) == {"G1", "G2", "D1", "D2", "S"}
    assert set(labels(canvas, draw.METAL1_TEXT)) == {"B"}


@pytest.mark.parametrize("index", range(6))
def test_ring_is_closed_around_its_device(design, index):
    ring = design[1][index]
    canvas = draw_ring_cell(ring)
    assert set(labels(canvas, draw.METAL1_TEXT)) == {"D", "G", "S", "B" if ring.kind == "psub" else "W"}

    # the ring's diffusion is the one piece with a hole, and the device sits in the hole
    pieces = [p for p in shapes(canvas, draw.ACTIV).each() if p.holes() > 0]
    assert len(pieces) == 1
    hole = db.Polygon(list(pieces[0].each_point_hole(0)))
    device = [p for p in shapes(canvas, draw.ACTIV).each() if p.holes() == 0]
    assert len(device) == 1
    assert hole.bbox() & device[0].bbox() == device[0].bbox()


def test_ring_diffusion_is_implanted(design):
    canvas = draw_ring_cell(design[1][0])
    ring = db.Region([p for p in shapes(canvas, draw.ACTIV).each() if p.holes() > 0])
    assert (ring - shapes(canvas, draw.PSD)).is_empty()


@pytest.mark.parametrize("index", [0, 1, 2])
def test_pair_sits_in_a_closed_ring(design, index):
    canvas = draw_pair(design[0][index])
    activ = shapes(canvas, draw.ACTIV)
    rings = [p for p in activ.each() if p.holes() > 0]
    assert len(rings) == 1
    hole = db.Polygon(list(rings[0].each_point_hole(0))).bbox()

    # every unit's diffusion and every bus lies inside the ring
    inside = db.Region(hole)
    assert (activ - db.Region(rings[0]) - inside).is_empty()
    assert (shapes(canvas, draw.METAL3) - inside).is_empty()

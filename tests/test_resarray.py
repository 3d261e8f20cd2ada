"""Interleaved rppd segment arrays: parameters, netlists and layouts"""

from statistics import mean

import klayout.db as db
import pytest

from nilnotchkit.primitives import draw, params, resarray


@pytest.fixture(scope="module")
def arrays():
    return resarray.load()


def centroids(array):
    """Each letter's centroid as (column, row) in segment pitches."""
    places = [(c, r, key) for r, row in enumerate(resarray.grid(array)) for c, key in enumerate(row)]
    return {letter: (mean(c for c, _, key in places if key == letter), mean(r for _, r, key in places if key == letter))
            for letter in array.letters}


def middle(array):
    rows = resarray.grid(array)
    return (len(rows[0]) - 1) / 2, (len(rows) - 1) / 2


def test_the_notch_sets_are_listed(arrays):
    found = {array.name: array for array in arrays}
    assert set(found) == {"resarray_r1", "resarray_r34", "resarray_bias"}
    bias = found["resarray_bias"]
    assert [bias.count(letter) for letter in "ABC"] == [35, 115, 115]
    assert bias.resistors == {"A": "R2", "B": "R3L", "C": "R3R"}
    r1 = found["resarray_r1"]
    assert (r1.pattern.count("A"), r1.pattern.count("B")) == (10, 10)
    r34 = found["resarray_r34"]
    assert r34.resistors == {"A": "R3", "B": "R4"}
    assert (r34.pattern.count("A"), r34.pattern.count("B")) == (21, 27)


# R3L and R3R of the bias block take each other's mirror positions and sit 0.13 of a
# pitch either side of the middle, R3 and R4 lie 0.024 and 0.019 of a pitch off it, and
# every other resistor sits on it
OFF_MIDDLE = {("resarray_bias", "B"): 0.131, ("resarray_bias", "C"): 0.131,
              ("resarray_r34", "A"): 0.024, ("resarray_r34", "B"): 0.019}


def test_every_resistor_of_a_set_shares_the_centroid(arrays):
    for array in arrays:
        x0, y0 = middle(array)
        for letter, (x, y) in centroids(array).items():
            print(f"{array.name} {array.resistors[letter]}: centroid ({x:.3f}, {y:.3f}) against ({x0}, {y0})", flush=True)
            assert abs(x - x0) <= OFF_MIDDLE.get((array.name, letter), 0) + 1e-9, (array.name, letter)
            assert y == pytest.approx(y0), (array.name, letter)


def test_a_one_sided_pattern_moves_the_centroid(arrays):
    r34 = next(array for array in arrays if array.name == "resarray_r34")
    one_sided = resarray.ResArray(**{**r34.__dict__, "pattern": "A" * 21 + "B" * 27})
    found = centroids(one_sided)
    assert found["A"][0] < 12 and found["B"][0] > 34


@pytest.mark.parametrize("pattern, message", [("AAB/ABB", "even count of segments in row 1"),
                                              ("AB/ABA", "rows differ in length"),
                                              ("AB/BA", None)])
def test_block_patterns_are_checked(arrays, pattern, message):
    r1 = next(array for array in arrays if array.name == "resarray_r1")
    block = resarray.ResArray(**{**r1.__dict__, "pattern": pattern})
    if message:
        with pytest.raises(params.ParameterError, match=message):
            resarray.check(block)
    else:
        resarray.check(block)
        assert len(resarray.grid(block)) == 4


def test_letters_and_resistors_must_agree(tmp_path):
    text = params.DESIGN.read_text().replace('resistors = { A = "R3", B = "R4" }', 'resistors = { A = "R3", C = "R4" }')
    design = tmp_path / "primitives.toml"
    design.write_text(text)
    with pytest.raises(params.ParameterError, match="resarray_r34: the pattern.s letters and the elements differ"):
        resarray.load(design)


def test_each_resistor_is_one_serpentine(arrays):
    for array in arrays:
        nets = resarray.links(array)
        for letter, segments in resarray.chains(array).items():
            name = array.resistors[letter]
            pads = [(segment, side) for segment in segments for side in (resarray.BOTTOM, resarray.TOP)]
            assert all(pad in nets for pad in pads)
            # every inner net joins exactly two pads, and the two ports one pad each
            counts = {}
            for pad in pads:
                counts[nets[pad]] = counts.get(nets[pad], 0) + 1
            assert counts.pop(f"{name}_1") == 1 and counts.pop(f"{name}_2") == 1
            assert set(counts.values()) == {2} and len(counts) == len(segments) - 1
        # the dummies carry no net of a resistor, and a net's pads face one channel
        rows = resarray.grid(array)
        assert all(rows[r][c] != resarray.DUMMY for (r, c), _ in nets)
        for net in set(nets.values()):
            assert len({resarray.channel_of(r, side) for ((r, _), side), name in nets.items() if name == net}) == 1


def test_netlist_has_one_rppd_a_segment_and_two_dummies(arrays):
    for array in arrays:
        lines = [line for line in resarray.netlist(array).splitlines() if line.startswith("X")]
        assert len(lines) == len(resarray.units(array))
        dummies = resarray.units(array).count(resarray.DUMMY)
        assert lines[0].startswith("XDUMMY1 B B B rppd") and lines[-1].startswith(f"XDUMMY{dummies} B B B rppd")
        for letter in array.letters:
            name = array.resistors[letter]
            mine = [line for line in lines if line.startswith(f"X{name}_")]
            assert len(mine) == array.count(letter)
        assert all(line.endswith(f"rppd w={array.w:g}u l={array.l:g}u") for line in lines)
        header = next(line for line in resarray.netlist(array).splitlines() if line.startswith(".subckt"))
        assert header.split()[2:] == array.ports() + ["B"]


def test_layout_holds_the_segments_and_the_port_labels(arrays):
    for array in arrays:
        print(f"drawing {array.name}", flush=True)
        canvas = resarray.draw_resarray(array)
        layout = canvas.layout
        segments = [inst for inst in canvas.top.each_inst() if inst.cell.name.startswith("rppd")]
        assert len(segments) == len(resarray.units(array))
        xs = sorted({round(inst.dcplx_trans.disp.x, 3) for inst in segments})
        pitches = {round(b - a, 3) for a, b in zip(xs, xs[1:])}
        assert len(pitches) == 1 and len(xs) == len(resarray.grid(array)[0])
        texts = {shape.text.string for shape in canvas.top.shapes(layout.layer(*draw.METAL3_TEXT)).each()}
        assert texts == set(array.ports())
        ring = {shape.text.string for shape in canvas.top.shapes(layout.layer(*draw.METAL1_TEXT)).each()}
        assert ring == {"B"}
        # the ring encloses every segment
        activ = db.Region(canvas.top.shapes(layout.layer(*draw.ACTIV))).merged()
        assert activ.count() == 1 and activ.holes() is not None
        hole = activ.holes().bbox().to_dtype(layout.dbu)
        for inst in segments:
            box = inst.dbbox()
            assert hole.contains(box.p1) and hole.contains(box.p2), (array.name, box)

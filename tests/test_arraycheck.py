"""Centroids and dummies of the drawn rppd and cap_cmim arrays"""

import pytest

from nilnotchkit.checks import arrays
from nilnotchkit.primitives import caparray, resarray


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("arrays")
    paths = {}
    for array in resarray.load():
        paths[array.name] = folder / f"{array.name}.gds"
        resarray.draw_resarray(array).write(paths[array.name])
    for array in caparray.load():
        paths[array.name] = folder / f"{array.name}.gds"
        caparray.draw_caparray(array).write(paths[array.name])
    return paths


def test_the_committed_arrays_pass(drawn):
    print("checking the committed arrays", flush=True)
    assert arrays.main([str(path) for path in drawn.values()]) == 0
    assert arrays.check_caps(drawn["caparray_ab"]) == {"low": 0, "high": 0}
    assert arrays.check_caps(drawn["caparray_c1"])["low"] == pytest.approx(1 / 6)
    assert arrays.check_resistors(drawn["resarray_bias"]) == 7


def test_one_sided_cap_array_fails(patched_module, tmp_path):
    bad = patched_module(tmp_path, "caparray_one_side.patch", "nilnotchkit/primitives/caparray.py", "caparray_one_side")
    for array in bad.load():
        path = tmp_path / f"{array.name}.gds"
        bad.draw_caparray(array).write(path)
        print(f"checking {array.name} drawn in letter order", flush=True)
        with pytest.raises(arrays.ArrayError, match="centroid"):
            arrays.check_caps(path)


def test_resistor_rows_without_dummies_fail(patched_module, tmp_path):
    bad = patched_module(tmp_path, "resarray_no_dummies.patch", "nilnotchkit/primitives/resarray.py", "resarray_no_dummies")
    array = next(item for item in bad.load() if item.name == "resarray_r1")
    path = tmp_path / "resarray_r1.gds"
    bad.draw_resarray(array).write(path)
    with pytest.raises(arrays.ArrayError, match="wired, not a dummy"):
        arrays.check_resistors(path)
    assert arrays.main([str(path)]) == 1


def fake_caps(monkeypatch, units):
    monkeypatch.setattr(arrays, "cap_letters", lambda path: ("fake", units))


def ring(inner):
    """A 5 by 5 array: a border of dummies around the inner 3 by 3 kinds, row by row."""
    units = [(c, r, None) for c in range(5) for r in range(5) if c in (0, 4) or r in (0, 4)]
    for r, row in enumerate(inner, 1):
        for c, kind in enumerate(row, 1):
            units.append((c, r, kind))
    return units


def shifted(dx, dy):
    """Ten low units whose centroid lies (dx, dy) from the middle, ten high units on it,
    and a dummy at two corners of a 41 by 41 grid."""
    units = [(0, 0, None), (40, 40, None)]
    units += [(20, 20, "low")] * 9 + [(20 + 10 * dx, 20 + 10 * dy, "low")] + [(20, 20, "high")] * 10
    return units


@pytest.mark.parametrize("dx, dy, passes", [(0.19, 0, True), (0.21, 0, False), (0, 0.19, True), (0, 0.21, False),
                                            (0.1, 0.25, False), (0.25, 0.1, False), (0.1, 0.15, True),
                                            (0.15, 0.1, True)])
def test_centroid_tolerance_at_its_edge_in_each_direction(monkeypatch, dx, dy, passes):
    fake_caps(monkeypatch, shifted(dx, dy))
    if passes:
        assert arrays.check_caps("fake")["low"] == pytest.approx(max(dx, dy))
    else:
        with pytest.raises(arrays.ArrayError, match="centroid of the low line"):
            arrays.check_caps("fake")


def test_a_wired_border_unit_fails(monkeypatch):
    fake_caps(monkeypatch, ring([["low", "high", "low"], ["high", "low", "high"], ["low", "high", "low"]])
              + [(0, 2, "high")])
    with pytest.raises(arrays.ArrayError, match="border but not a dummy"):
        arrays.check_caps("fake")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(arrays.ArrayError, match="missing"):
        arrays.check_caps(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(arrays.ArrayError, match="not a readable GDS"):
        arrays.check_resistors(garbled)
    assert arrays.main([str(garbled)]) == 1

"""Centroids and dummies of the drawn rppd and cap_cmim arrays"""

import argparse
import sys
from pathlib import Path
from statistics import mean

from nilnotchkit.checks import gds
from nilnotchkit.primitives import draw

# how far a capacitor's centroid may lie from the array's middle, in unit pitches; the
# committed patterns put C1P and C1N a sixth of a pitch either side
CENTROID_TOLERANCE = 0.2


class ArrayError(ValueError):
    pass


def _read(path):
    return gds.read(path, ArrayError)


def _units(layout, top, prefix):
    units = [inst.dbbox() for inst in top.each_inst() if inst.cell.name.startswith(prefix)]
    if not units:
        raise ArrayError(f"{top.name} places no {prefix} unit")
    return units


def _grid(units):
    xs = sorted({round(box.left, 3) for box in units})
    ys = sorted({round(box.bottom, 3) for box in units})
    return ({x: k for k, x in enumerate(xs)}, {y: k for k, y in enumerate(ys)})


def cap_letters(path):
    """Each cmim unit as (column, row, plate line): 'low' or 'high' for the TopVia2 on it
    below or above its middle, None for a unit with none (a dummy)."""
    layout, top = _read(path)
    units = _units(layout, top, "cmim")
    vias = [box.to_dtype(layout.dbu) for box in
            (shape.bbox() for shape in top.shapes(layout.layer(*draw.TOPVIA2)).each())]
    columns, rows = _grid(units)
    found = []
    for box in units:
        middle = (box.bottom + box.top) / 2
        inside = [via for via in vias if box.contains(via.center())]
        kinds = {"low" if via.center().y < middle else "high" for via in inside}
        if len(kinds) > 1:
            raise ArrayError(f"{top.name}: a unit carries the top plate lines of both capacitors")
        found.append((columns[round(box.left, 3)], rows[round(box.bottom, 3)], kinds.pop() if kinds else None))
    return top.name, found


def check_caps(path):
    """Fail unless the border units are dummies and both capacitors share the middle."""
    name, units = cap_letters(path)
    last_column = max(c for c, _, _ in units)
    last_row = max(r for _, r, _ in units)
    for c, r, kind in units:
        if kind and (c in (0, last_column) or r in (0, last_row)):
            raise ArrayError(f"{name}: the unit at column {c}, row {r} is on the border but not a dummy")
    middle = (last_column / 2, last_row / 2)
    offsets = {}
    for kind in ("low", "high"):
        members = [(c, r) for c, r, k in units if k == kind]
        if not members:
            raise ArrayError(f"{name}: no unit carries the {kind} plate line")
        offset = max(abs(mean(c for c, _ in members) - middle[0]), abs(mean(r for _, r in members) - middle[1]))
        if offset > CENTROID_TOLERANCE:
            raise ArrayError(f"{name}: the centroid of the {kind} line's units lies {offset:.3f} of a pitch "
                             f"from the middle, more than {CENTROID_TOLERANCE}")
        offsets[kind] = offset
    return offsets


def check_resistors(path):
    """Fail unless every row of segments starts and ends with a dummy, a segment with no
    Via1 on its pads."""
    layout, top = _read(path)
    units = _units(layout, top, "rppd")
    vias = [box.to_dtype(layout.dbu) for box in
            (shape.bbox() for shape in top.shapes(layout.layer(*draw.VIA1)).each())]
    rows = {}
    for box in units:
        rows.setdefault(round(box.bottom, 3), []).append(box)
    for y, row in sorted(rows.items()):
        row.sort(key=lambda box: box.left)
        for box in (row[0], row[-1]):
            if any(box.contains(via.center()) for via in vias):
                raise ArrayError(f"{top.name}: the row at y = {y} um ends in a segment that is wired, not a dummy")
    return len(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arrays")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        name = Path(path).stem
        try:
            if name.startswith("caparray"):
                offsets = check_caps(path)
                print(f"{name}: border all dummies; centroid offsets " +
                      ", ".join(f"{kind} {value:.3f}" for kind, value in offsets.items()) + " of a pitch")
            elif name.startswith("resarray"):
                print(f"{name}: {check_resistors(path)} rows, each between two dummies")
            else:
                raise ArrayError(f"{path} is not an array")
        except ArrayError as error:
            print(f"error: {error}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

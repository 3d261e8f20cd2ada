"""Guard rings around the matched devices of a cell"""

import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from nilnotchkit.checks import gds

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)
POLYRES = (128, 0)

# the ring each device needs, and the layer of its own area that the ring's hole must hold
NEEDS = {"nmos": ("ptap", ACTIV), "pmos": ("ntap", ACTIV), "cmim": ("ptap", MIM), "rppd": ("ptap", POLYRES)}

# share of a ring's diffusion that its implant or well must cover
COVER = 0.99


class RingError(ValueError):
    pass


def read(path):
    return gds.read(path, RingError)


def region(layout, top, spec):
    return db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()


def rings(layout, top):
    """Each closed ring of diffusion as (kind, hole), kind 'ptap', 'ntap' or 'other'."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    found = []
    for polygon in activ.each():
        if polygon.holes() == 0:
            continue
        ring = db.Region(polygon)
        area = ring.area()
        in_psd = (ring & psd).area() / area
        in_nwell = (ring & nwell).area() / area
        if in_psd >= COVER and in_nwell == 0:
            kind = "ptap"
        elif in_nwell >= COVER and in_psd == 0:
            kind = "ntap"
        else:
            kind = "other"
        for k in range(polygon.holes()):
            found.append((kind, db.Region(db.Polygon(list(polygon.each_point_hole(k))))))
    return found


def devices(layout, top):
    """Each placed device cell as (kind, name, area), its area in the top cell's frame."""
    found = []
    it = top.begin_instances_rec()
    while not it.at_end():
        cell = it.inst_cell()
        kind = cell.name.split("$")[0]
        if kind in NEEDS:
            spec = NEEDS[kind][1]
            own = db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()
            trans = it.trans() * it.inst_trans()
            found.append((kind, cell.name, own.transformed(trans)))
        it.next()
    return found


def check(path):
    """Fail unless every device sits in the hole of a closed ring of the kind it needs.

    Returns the count of devices checked.
    """
    layout, top = read(path)
    placed = devices(layout, top)
    if not placed:
        raise RingError(f"{top.name}: no pair, mirror or array device to check")
    found = rings(layout, top)
    for kind, name, area in placed:
        needed = NEEDS[kind][0]
        if area.is_empty():
            raise RingError(f"{top.name}: {name} draws nothing on the layer of its own area")
        if not any(ring_kind == needed and (area - hole).is_empty() for ring_kind, hole in found):
            box = area.bbox().to_dtype(layout.dbu)
            raise RingError(f"{top.name}: the {kind} at ({box.left:.2f}, {box.bottom:.2f}) lies in no closed {needed} ring")
    return len(placed)


def cells(config):
    """The cells of a signoff configuration's [library] and where their GDS lie."""
    data = tomllib.loads(Path(config).read_text())
    library = data["library"]
    return [(name, library["layout"].replace("{cell}", name)) for name in library["cells"]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guardring")
    parser.add_argument("config", help="a signoff configuration whose [library] lists the cells")
    args = parser.parse_args(argv)
    failed = False
    try:
        listed = cells(args.config)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {args.config}: no [library] cells to check ({error})")
        return 1
    for name, path in listed:
        try:
            print(f"{name}: {check(path)} devices, each in a closed ring of its kind")
        except RingError as error:
            print(f"error: {error}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""Primitive layouts and netlists"""

from pathlib import Path

from nilnotchkit.primitives import caparray, netlist, params, resarray
from nilnotchkit.primitives.diffpair import draw_pair
from nilnotchkit.primitives.guardring import draw_ring_cell
from nilnotchkit.primitives.mirror import draw_mirror


def build(root, design=params.DESIGN):
    root = Path(root)
    gds = root / "build" / "gds"
    netlists = root / "build" / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    pairs, rings = params.load(design)
    mirrors = params.load_mirrors(design)

    # layouts and schematics come from the same parameters by separate writers
    for pair in pairs:
        print(f"drawing {pair.name}", flush=True)
        draw_pair(pair).write(gds / f"{pair.name}.gds")
        (netlists / f"{pair.name}.spice").write_text(netlist.pair_netlist(pair))
    for ring in rings:
        print(f"drawing {ring.name}", flush=True)
        draw_ring_cell(ring).write(gds / f"{ring.name}.gds")
        (netlists / f"{ring.name}.spice").write_text(netlist.ring_netlist(ring))
    for mirror in mirrors:
        print(f"drawing {mirror.name}", flush=True)
        draw_mirror(mirror).write(gds / f"{mirror.name}.gds")
        (netlists / f"{mirror.name}.spice").write_text(netlist.mirror_netlist(mirror))
    arrays = resarray.load(design)
    for array in arrays:
        print(f"drawing {array.name}", flush=True)
        resarray.draw_resarray(array).write(gds / f"{array.name}.gds")
        (netlists / f"{array.name}.spice").write_text(resarray.netlist(array))
    capacitors = caparray.load(design)
    for array in capacitors:
        print(f"drawing {array.name}", flush=True)
        caparray.draw_caparray(array).write(gds / f"{array.name}.gds")
        (netlists / f"{array.name}.spice").write_text(caparray.netlist(array))
    return ([p.name for p in pairs] + [r.name for r in rings] + [m.name for m in mirrors] + [a.name for a in arrays]
            + [c.name for c in capacitors])

"""Latch-up tie distance and wide-metal spacing margins of a cell"""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

from nilnotchkit import kit
from nilnotchkit.checks import guardring
from nilnotchkit.checks.guardring import ACTIV, NWELL, PSD

RULES = Path("tech") / "drc" / "rule_decks" / "sg13g2_tech_default.json"

# each metal's layer and the kit's rules for the space beside its wide lines
WIDE = {
    "Metal1": ((8, 0), ("M1_e", "M1_f")),
    "Metal2": ((10, 0), ("Mn_e", "Mn_f")),
    "Metal3": ((30, 0), ("Mn_e", "Mn_f")),
    "Metal4": ((50, 0), ("Mn_e", "Mn_f")),
    "Metal5": ((67, 0), ("Mn_e", "Mn_f")),
    "TopMetal2": ((134, 0), ("TM2_bR",)),
}

# how far beyond a rule's space a neighbour of a wide line is still measured, and the
# grid on which the N+ diffusion is sampled for its farthest point from a tie (um)
WINDOW = 10.0
SAMPLE_STEP = 0.25


class RuleError(ValueError):
    pass


def kit_rules(name=kit.KIT):
    """The kit's DRC rule values, from the file that its rule deck reads."""
    path = kit.klayout_dir(name) / RULES
    if not path.is_file():
        raise RuleError(f"the kit's rule values {path} are missing")
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (json.JSONDecodeError, KeyError) as error:
        raise RuleError(f"{path} holds no drc_rules ({error})") from None


def rule(rules, key):
    try:
        return float(rules[key])
    except (KeyError, TypeError, ValueError):
        raise RuleError(f"the kit's rules give no number for {key}") from None


def _samples(polygon, dbu):
    """The polygon's corners and a grid of points inside it, in um."""
    box = polygon.bbox()
    points = [(p.x * dbu, p.y * dbu) for p in polygon.each_point_hull()]
    step = max(1, int(round(SAMPLE_STEP / dbu)))
    for x in range(box.left, box.right + 1, step):
        for y in range(box.bottom, box.top + 1, step):
            if polygon.inside(db.Point(x, y)):
                points.append((x * dbu, y * dbu))
    return np.array(points)


def _edges(region, dbu):
    return np.array([(e.p1.x * dbu, e.p1.y * dbu, e.p2.x * dbu, e.p2.y * dbu) for e in region.edges().each()])


def _distances(points, edges):
    """Each point's distance to the nearest of the edges."""
    a, b = edges[:, :2], edges[:, 2:]
    ab = b - a
    length2 = np.maximum((ab * ab).sum(axis=1), 1e-18)
    ap = points[:, None, :] - a[None, :, :]
    t = np.clip((ap * ab[None, :, :]).sum(axis=2) / length2[None, :], 0, 1)
    nearest = a[None, :, :] + t[:, :, None] * ab[None, :, :]
    return np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)


def lu_b(layout, top, rules):
    """(margin, worst distance) of the N+ diffusion outside n-well to the nearest
    substrate tie, taken at every point of the diffusion; None with no N+ diffusion."""
    limit = rule(rules, "LU_b")
    activ = guardring.region(layout, top, ACTIV)
    psd = guardring.region(layout, top, PSD)
    nwell = guardring.region(layout, top, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise RuleError(f"{top.name}: N+ diffusion outside n-well and no substrate tie")
    dbu = layout.dbu
    edges = _edges(ties, dbu)
    worst = max(float(_distances(_samples(polygon, dbu), edges).max()) for polygon in nplus.each())
    return limit - worst, worst


def wide_spacing(layout, top, rules):
    """(margin, layer, rule) of the least space beside a wide line against its rule, over
    the metals; None where no wide line has a neighbour within the window."""
    dbu = layout.dbu
    least = None
    for layer, (spec, keys) in WIDE.items():
        metal = guardring.region(layout, top, spec)
        if metal.is_empty():
            continue
        for key in keys:
            space, width, run = rule(rules, key), rule(rules, f"{key}_w"), rule(rules, f"{key}_cr")
            half = int(round(width / 2 / dbu))
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            # every space with its run, kept where one side is an edge of a wide line
            pairs = metal.space_check(int(round((space + WINDOW) / dbu)), False, db.Region.Projection,
                                      None, int(round((run + 0.001) / dbu)), None)
            grown = wide.sized(1)
            for pair in pairs.each():
                if all((db.Edges([edge]) & grown).is_empty() for edge in (pair.first, pair.second)):
                    continue
                margin = pair.distance() * dbu - space
                if least is None or margin < least[0]:
                    least = (margin, layer, key.replace("_", "."))
    return least


def measure(path, rules):
    layout, top = guardring.read(path)
    return top.name, lu_b(layout, top, rules), wide_spacing(layout, top, rules)


def least_margin(latchup, spacing):
    """The lesser of the two margins that were measured, None where neither was."""
    margins = [item[0] for item in (latchup, spacing) if item is not None]
    return min(margins) if margins else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rules")
    parser.add_argument("config", help="a signoff configuration whose [library] lists the cells")
    args = parser.parse_args(argv)
    try:
        rules = kit_rules()
        listed = guardring.cells(args.config)
    except (kit.KitError, RuleError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}")
        return 1
    failed = False
    for name, path in listed:
        try:
            cell, latchup, spacing = measure(path, rules)
        except (guardring.RingError, RuleError) as error:
            print(f"error: {error}")
            failed = True
            continue
        parts = []
        parts.append("no N+ diffusion" if latchup is None else
                     f"LU.b margin {latchup[0]:.2f} um (farthest N+ point {latchup[1]:.2f} um from a tie)")
        parts.append("no wide line with a neighbour" if spacing is None else
                     f"wide spacing margin {spacing[0]:.3f} um ({spacing[1]}, {spacing[2]})")
        least = least_margin(latchup, spacing)
        print(f"{cell}: " + "; ".join(parts) + ("" if least is None else f"; least margin {least:.3f} um"))
        if least is not None and least < 0:
            print(f"error: {cell}: a margin is negative")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

"""The full corner product"""

import itertools
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "notch.limits.toml"
PROCESSES = ("tt", "ff", "ss")
SPREADS = ("typ", "bcs", "wcs")
TEMPS = (-40, 27, 125)
SUPPLIES = (1.08, 1.2, 1.32)


def _key(entry):
    return (entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"),
            float(entry["temp"]), float(entry["vdd"]))


def product(limits=LIMITS):
    """Every combination of the ranges that no corner of the specification already is."""
    given = {_key(entry) for entry in tomllib.loads(Path(limits).read_text())["corner"]}
    corners = []
    for process, res, cap, temp, vdd in itertools.product(PROCESSES, SPREADS, SPREADS, TEMPS, SUPPLIES):
        entry = {"process": process, "res": res, "cap": cap, "temp": temp, "vdd": vdd}
        if _key(entry) in given:
            continue
        temp_name = f"m{-temp}" if temp < 0 else f"{temp}"
        supply_name = f"{vdd:.2f}".replace(".", "v")
        entry["name"] = f"{process}_r{res}_c{cap}_{temp_name}_{supply_name}"
        corners.append(entry)
    return corners


def config(limits=LIMITS):
    """A configuration that adds the product's corners to signoff/notch.toml."""
    corners = product(limits)
    lines = [
        "# The full corner product of mos, res, cap, temperature and supply, added to the",
        "# seven corners of signoff/notch.toml, for `make corners`.",
        "# Written by nilnotchkit.blocks.corners; rebuild it with `make corners`, never by hand.",
        "",
        'include = "signoff/notch.toml"',
        'name = "notch-corners"',
    ]
    for entry in corners:
        lines += ["", "[[corner]]"]
        lines += [f'{key} = "{entry[key]}"' for key in ("name", "process", "res", "cap")]
        lines += [f"vdd = {entry['vdd']}", f"temp = {entry['temp']}"]
    return "\n".join(lines) + "\n", len(corners)


def write(path, limits=LIMITS):
    text, count = config(limits)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, count

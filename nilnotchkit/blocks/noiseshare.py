"""Noise shares of the notch's devices"""

import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

SHARES_FILE = "shares.txt"
TOTAL = "bench_total_v2"
LARGEST = 6

# the per-device sum may differ from the bench's own integral by the coarser summary sweep
ACCOUNTED_TOLERANCE_PCT = 5.0

# element groups of the notch, by instance path below the DUT
GROUPS = (
    ("oa1", re.compile(r"xoa1\.")),
    ("oa2", re.compile(r"xoa2\.")),
    ("r1", re.compile(r"xr1[ab][pn](_\d+)?$")),
    ("r2", re.compile(r"xr2[pn](_\d+)?$")),
    ("r3", re.compile(r"xr3[pn](_\d+)?$")),
    ("r4", re.compile(r"xr4[pn](_\d+)?$")),
)
RESISTORS = ("r1", "r2", "r3", "r4")

FLICKER = re.compile(r"_flicker$|1/f noise$|_1overf$")

_LINE = re.compile(r"^onoise_total_([a-z])\.(\S+)\.([^.]+?)\s*=\s*(\S+)\s*$")
_TOTAL_LINE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")


class ShareError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ShareError(f"{where}: no number in {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise ShareError(f"{where}: {text} is not a noise figure")
    return value


def read(path):
    """The bench's integrated total and each device's noise power.

    A device's power is the sum of its sources' squared integrals, because ngspice's own
    total of an OSDI device is not the sum of its sources. An instance that lists no
    source counts with its total.
    """
    path = Path(path)
    if not path.is_file():
        raise ShareError(f"the noise summary {path} is missing")
    listed, bench = defaultdict(dict), None
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}:{line_number}"
        if not line.strip() or line.startswith("inoise_total"):
            continue
        match = _LINE.match(line)
        if match:
            _, device, source, text = match.groups()
            if source in listed[device]:
                # PSP lists two sources as flicker, one of them always zero
                listed[device][source] += number(text, where) ** 2
            else:
                listed[device][source] = number(text, where) ** 2
            continue
        match = _TOTAL_LINE.match(line)
        if match and match.group(1) == TOTAL:
            if bench is not None:
                raise ShareError(f"{where}: {TOTAL} is printed twice")
            bench = number(match.group(2), where)
            continue
        if match and match.group(1) == "onoise_total":
            continue
        raise ShareError(f"{where}: unparsed line {line.strip()!r}")
    if bench is None or bench <= 0:
        raise ShareError(f"{path}: no {TOTAL}")
    if not listed:
        raise ShareError(f"{path}: no device noise")
    power = {device: device_power(sources) for device, sources in listed.items()}
    flicker = {device: sum(value for name, value in sources.items() if FLICKER.search(name))
               for device, sources in listed.items()}
    return bench, power, flicker


def device_power(sources):
    """The sum over a device's instances of their sources, or of their totals where they list none.

    An instance's sources are named after it (nsg13_lv_pmos_flicker of nsg13_lv_pmos).
    """
    instances = {}
    for name in sorted(sources, key=len):
        owner = max((total for total in instances if name.startswith(total + "_")), key=len, default=None)
        if owner is None:
            instances[name] = []
        else:
            instances[owner].append(sources[name])
    return sum(sum(parts) if parts else sources[total] for total, parts in instances.items())


def element(device):
    """A unit array's element: xdut.xr2p_3 is xdut.xr2p."""
    return re.sub(r"_\d+$", "", device)


def group(device):
    below = device.removeprefix("xdut.")
    for name, pattern in GROUPS:
        if pattern.match(below) if name.startswith("oa") else pattern.fullmatch(below):
            return name
    return "rest"


def shares(bench, power, flicker):
    """Every figure that the bench prints, as percentages of the bench's total."""
    groups, flicker_groups = defaultdict(float), defaultdict(float)
    for device, value in power.items():
        groups[group(device)] += value
        flicker_groups[group(device)] += flicker.get(device, 0.0)
    if not groups["oa1"] or not groups["oa2"]:
        raise ShareError("the summary names no device of OA1 or OA2")
    if not all(groups[name] for name in RESISTORS):
        raise ShareError("the summary misses one of R1 to R4")
    accounted = sum(power.values())
    figures = {f"{name}_share_pct": 100 * groups[name] / bench for name in ("oa1", "oa2", *RESISTORS)}
    resistors = sum(groups[name] for name in RESISTORS)
    figures["resistor_share_pct"] = 100 * resistors / bench
    for name in ("oa1", "oa2"):
        figures[f"{name}_flicker_pct"] = 100 * flicker_groups[name] / bench
    figures["rest_share_pct"] = 100 * groups["rest"] / bench
    figures["accounted_pct"] = 100 * accounted / bench
    figures["ota_to_resistor"] = (groups["oa1"] + groups["oa2"]) / resistors
    if abs(figures["accounted_pct"] - 100) > ACCOUNTED_TOLERANCE_PCT:
        raise ShareError(f"the devices add up to {figures['accounted_pct']:.2f} % of the bench's total")
    elements = defaultdict(float)
    for device, value in power.items():
        elements[element(device)] += value
    largest = sorted(elements.items(), key=lambda item: (-item[1], item[0]))[:LARGEST]
    return figures, [(display(name), 100 * value / bench) for name, value in largest]


def display(device):
    """xdut.xoa1.xm3 as OA1.M3, xdut.xr2p as R2P."""
    return ".".join(part.removeprefix("x").upper() for part in device.split(".")[1:])


def main(folder):
    figures, largest = shares(*read(Path(folder) / SHARES_FILE))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for rank, (name, value) in enumerate(largest, 1):
        print(f"largest_{rank}_pct = {value:.6g}")
        print(f"largest {rank}: {name} {value:.3f} %")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except ShareError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

"""Largest voltages across the sg13_lv devices of a transient"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# terminal pairs as (first, second, kind): d g s b are 0 1 2 3
PAIRS = ((0, 2, "ds"), (1, 0, "gd"), (1, 2, "gs"), (1, 3, "gb"), (0, 3, "db"), (2, 3, "sb"))


class ScanError(RuntimeError):
    pass


@dataclass(frozen=True)
class Worst:
    volts: float
    device: str
    pair: str
    time_s: float


def read_raw(path):
    """The vector names and the values of an ngspice binary raw file of one real plot."""
    path = Path(path)
    if not path.is_file():
        raise ScanError(f"the raw file {path} is missing")
    data = path.read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise ScanError(f"{path} is not an ngspice binary raw file")
    header = data[:mark].decode(errors="replace")
    counts = [re.search(rf"^No\. {key}:\s*(\d+)", header, re.M) for key in ("Variables", "Points")]
    if not all(counts) or "Flags: real" not in header:
        raise ScanError(f"{path}: the header gives no real plot with its counts")
    variables, points = (int(match.group(1)) for match in counts)
    listed = header.split("\nVariables:\n", 1)[-1].splitlines()
    if len(listed) < variables:
        raise ScanError(f"{path}: the header lists {len(listed)} of {variables} vectors")
    names = []
    for line in listed[:variables]:
        fields = line.split()
        if len(fields) < 3:
            raise ScanError(f"{path}: a vector line reads {line!r}")
        names.append(fields[1].lower())
    body = data[mark + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points:
        raise ScanError(f"{path}: {len(body)} bytes of values, not {8 * variables * points}")
    return names, np.frombuffer(body, dtype=np.float64).reshape(points, variables)


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines if line.strip() and not line.lstrip().startswith("*")]


def devices(text):
    """Every sg13_lv device of a deck, flattened: (instance path, model, its four nets)."""
    cells, top, body = {}, [], None
    for words in _logical_lines(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = cells.setdefault(words[1].lower(), ([w.lower() for w in words[2:]], []))[1]
        elif keyword == ".ends":
            body = None
        elif keyword.startswith("x"):
            (top if body is None else body).append(words)
    found = []

    def walk(instances, prefix, nets):
        for words in instances:
            args = [w.lower() for w in words[1:] if "=" not in w]
            cell, pins = args[-1], args[:-1]
            node = lambda net: "0" if net == "0" else nets.get(net, prefix + net)
            if cell in MODELS:
                if len(pins) != 4:
                    raise ScanError(f"{prefix}{words[0].lower()} has {len(pins)} terminals, not 4")
                found.append((prefix + words[0].lower(), cell, [node(net) for net in pins]))
            elif cell in cells:
                ports, inner = cells[cell]
                if len(ports) != len(pins):
                    raise ScanError(f"{prefix}{words[0].lower()} gives {len(pins)} nets to {cell}'s {len(ports)} ports")
                walk(inner, f"{prefix}{words[0].lower()}.", dict(zip(ports, map(node, pins))))

    walk(top, "", {})
    if not found:
        raise ScanError("the deck holds no sg13_lv device")
    return found


def worst(names, values, found):
    """The largest drain-source voltage and the largest of every other pair, each a Worst."""
    index = {name[2:-1] if name.startswith("v(") else name: k for k, name in enumerate(names)}
    if "time" not in index:
        raise ScanError("the raw file has no time vector")
    zero = np.zeros(values.shape[0])

    def wave(net):
        if net == "0":
            return zero
        if net not in index:
            raise ScanError(f"the raw file has no voltage of {net}")
        return values[:, index[net]]

    best = {"ds": Worst(-1.0, "", "", 0.0), "other": Worst(-1.0, "", "", 0.0)}
    for name, _, nets in found:
        waves = [wave(net) for net in nets]
        for first, second, pair in PAIRS:
            across = np.abs(waves[first] - waves[second])
            k = int(np.argmax(across))
            kind = "ds" if pair == "ds" else "other"
            if across[k] > best[kind].volts:
                best[kind] = Worst(float(across[k]), name, pair, float(values[k, index["time"]]))
    return best["ds"], best["other"]


def scan(raw, deck):
    """The largest drain-source and other voltages of the devices of a deck's text in its raw file."""
    names, values = read_raw(raw)
    return worst(names, values, devices(deck))

"""Schematic netlists of the primitives"""

from nilnotchkit.primitives import mirror as mirror_cell
from nilnotchkit.primitives.diffpair import DUMMY, pattern
from nilnotchkit.primitives.params import RING_KINDS, RING_NETS

MODEL = "sg13_lv_nmos"
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def pair_netlist(pair):
    size = f"w={_um(2 * pair.finger_w)} l={_um(pair.l)} ng=2"
    lines = [
        f"* {pair.name}: common-centroid nmos pair with dummies",
        "* written from design/primitives.toml by nilnotchkit.primitives.netlist",
        f".subckt {pair.name} D1 D2 G1 G2 S B",
    ]
    counts = {"A": 0, "B": 0, DUMMY: 0}
    for kind in pattern(pair.units_per_half):
        counts[kind] += 1
        if kind == DUMMY:
            lines.append(f"XDUMMY{counts[kind]} B B B B {MODEL} {size}")
        else:
            half = "1" if kind == "A" else "2"
            lines.append(f"X{kind}{counts[kind]} D{half} G{half} S B {MODEL} {size}")
    lines += [".ends", ""]
    return "\n".join(lines)


def ring_netlist(ring):
    device = RING_KINDS[ring.kind]
    body = RING_NETS[ring.kind]
    where = {"psub": "p-substrate", "nwell": "n-well"}[ring.kind]
    return "\n".join([
        f"* {ring.name}: {where} guard ring around one {device}",
        "* written from design/primitives.toml by nilnotchkit.primitives.netlist",
        f".subckt {ring.name} D G S {body}",
        f"XM1 D G S {body} {MODELS[device]} w={_um(ring.device_w)} l={_um(ring.device_l)} ng=1",
        ".ends",
        "",
    ])


def mirror_ports(mirror):
    body = RING_NETS[mirror.ring]
    return [mirror_cell.drain_port(letter) for letter in mirror.letters] + ["G", "S", body]


def mirror_netlist(mirror):
    """One instance a unit, in the row's order, so that LVS matches unit for unit."""
    model = MODELS[mirror.device]
    body = mirror_ports(mirror)[-1]
    size = f"w={_um(2 * mirror.finger_w)} l={_um(mirror.l)} ng=2"
    ratios = ", ".join(f"{letter} {mirror.ratio(letter)}" for letter in mirror.outputs)
    lines = [
        f"* {mirror.name}: interdigitated {mirror.device} mirror, pattern {mirror.pattern}, "
        f"outputs to reference A: {ratios}",
        "* written from design/primitives.toml by nilnotchkit.primitives.netlist",
        f".subckt {mirror.name} {' '.join(mirror_ports(mirror))}",
    ]
    counts = {}
    for letter in mirror_cell.units(mirror):
        counts[letter] = counts.get(letter, 0) + 1
        if letter == DUMMY:
            lines.append(f"XDUMMY{counts[letter]} {body} {body} {body} {body} {model} {size}")
        else:
            drain = mirror_cell.drain_port(letter)
            lines.append(f"X{letter}{counts[letter]} {drain} G S {body} {model} {size}")
    lines += [".ends", ""]
    return "\n".join(lines)

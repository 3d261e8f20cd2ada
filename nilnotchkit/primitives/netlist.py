"""Schematic netlists of the primitives"""

from nilnotchkit.primitives.diffpair import DUMMY, pattern

MODEL = "sg13_lv_nmos"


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
    return "\n".join([
        f"* {ring.name}: p-substrate guard ring around one nmos",
        "* written from design/primitives.toml by nilnotchkit.primitives.netlist",
        f".subckt {ring.name} D G S B",
        f"XM1 D G S B {MODEL} w={_um(ring.device_w)} l={_um(ring.device_l)} ng=1",
        ".ends",
        "",
    ])

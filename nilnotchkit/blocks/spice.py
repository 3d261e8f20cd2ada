"""SPICE lines of kit devices"""

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def mos(name, drain, gate, source, bulk, model, size):
    w, l, ng = size
    return f"X{name} {drain} {gate} {source} {bulk} {model} w={um(w)} l={um(l)} ng={ng}"


def resistor(name, plus, minus, bulk, units, unit):
    """units rppd segments in series from plus to minus."""
    w, l = unit
    nodes = [plus] + [f"{name}_{k}" for k in range(1, units)] + [minus]
    return [f"X{name}_{k + 1} {nodes[k]} {nodes[k + 1]} {bulk} rppd w={um(w)} l={um(l)}" for k in range(units)]


def serpentine(name, plus, minus, bulk, units, unit):
    """units rppd segments drawn as one kit rppd with units - 1 bends, from plus to minus.

    The kit's model counts each bend's resistance, so the value lies a little above
    units segments in series; for a bias resistor whose value only sets a corner.
    """
    w, l = unit
    return [f"X{name} {plus} {minus} {bulk} rppd w={um(w)} l={um(l)} b={units - 1}"]


def capacitor(name, plus, minus, units, unit):
    """units cap_cmim cells in parallel, top plate on plus."""
    w, l = unit
    return [f"X{name}_{k} {plus} {minus} cap_cmim w={um(w)} l={um(l)}" for k in range(1, units + 1)]

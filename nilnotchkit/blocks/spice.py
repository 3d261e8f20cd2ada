"""SPICE lines of kit devices"""

import math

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


def square_side(value_f, area_f_um2, sidewall_f_um, grid_um=0.01):
    """The side in um, on the grid, of the square cap_cmim nearest value_f.

    The kit's cap_cmim is area_f_um2 w l plus sidewall_f_um 2 (w + l).
    """
    if value_f <= 0 or area_f_um2 <= 0:
        raise ValueError(f"no square cap_cmim gives {value_f!r} F")
    side = (-4 * sidewall_f_um + math.sqrt(16 * sidewall_f_um ** 2 + 4 * area_f_um2 * value_f)) / (2 * area_f_um2)
    return round(side / grid_um) * grid_um


def lumped_capacitor(name, plus, minus, units, unit, capacitor):
    """One square cap_cmim, top plate on plus, of the value of units cells of unit (w, l).

    capacitor is the kit's cap_cmim model (nilnotchkit.scaling.passives.capacitor_model).
    """
    w, l = unit
    value = units * capacitor.value(w, l)
    side = square_side(value, capacitor.area_f_um2["typ"], capacitor.sidewall_f_um)
    return [f"X{name} {plus} {minus} cap_cmim w={um(side)} l={um(side)}"]

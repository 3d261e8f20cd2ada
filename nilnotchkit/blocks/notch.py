"""Band-notch biquad netlist"""

from pathlib import Path

from nilnotchkit.blocks import point, spice
from nilnotchkit.scaling import passives
from nilnotchkit.blocks.spice import NMOS, PMOS

PORTS = "VDD VSS PD INP INN OUTP OUTN VOCM"
SIDES = ("P", "N")
OTHER = {"P": "N", "N": "P"}


def element_sizes(unit_sizes):
    """The (w, l) of the unit that each element of the biquad is drawn in."""
    sizes = {name: unit_sizes["rppd_unit"] for name in ("R1", "R2", "R3", "R4")}
    sizes.update({name: unit_sizes[table] for name, table in passives.CAPACITOR_UNITS.items()})
    return sizes


def biquad(tag, nodes, counts, sizes, bulk):
    """Each element of one half of the biquad, whole units, R1 in two halves, R3 crossed.

    nodes maps vin, sum1, vo1, vo1_crossed, sum2 and vout to the half's nets; tag names
    the half's elements, and sizes gives each element's unit (w, l).
    """
    half = counts["R1"] // 2
    mid = f"R1{tag}_MID"
    lines = []
    lines += spice.resistor(f"R1A{tag}", nodes["vin"], mid, bulk, half, sizes["R1"])
    lines += spice.resistor(f"R1B{tag}", mid, nodes["sum1"], bulk, counts["R1"] - half, sizes["R1"])
    lines += spice.resistor(f"R2{tag}", nodes["vout"], nodes["sum1"], bulk, counts["R2"], sizes["R2"])
    lines += spice.capacitor(f"CA{tag}", nodes["sum1"], nodes["vo1"], counts["CA"], sizes["CA"])
    lines += spice.resistor(f"R3{tag}", nodes["vo1_crossed"], nodes["sum2"], bulk, counts["R3"], sizes["R3"])
    lines += spice.capacitor(f"CB{tag}", nodes["sum2"], nodes["vout"], counts["CB"], sizes["CB"])
    lines += spice.resistor(f"R4{tag}", nodes["sum2"], nodes["vout"], bulk, counts["R4"], sizes["R4"])
    lines += spice.capacitor(f"C1{tag}", nodes["sum2"], nodes["vin"], counts["C1"], sizes["C1"])
    return lines


def read_vocm(design):
    """The divider's ratio, its whole long rppd units and its switch sizes."""
    entry = point.table(design, "vocm")
    ratio = point.number(entry, "ratio", "vocm", high=1.0)
    units = point.count(entry, "divider_units", "vocm", least=2)
    lower = round(ratio * units)
    if abs(lower - ratio * units) > 1e-9 or not 0 < lower < units:
        raise point.PointError(f"[vocm] ratio = {ratio} is not a whole share of {units} divider units")
    sizes = {key: point.device(entry, key, "vocm") for key in ("switch_p", "switch_n")}
    return ratio, units - lower, lower, sizes


def netlist(design, counts, unit_sizes=None):
    unit_sizes = unit_sizes or point.units()
    long_unit, elements = unit_sizes["rppd_long_unit"], element_sizes(unit_sizes)
    ratio, upper, lower, sizes = read_vocm(design)
    lines = [
        "* notch: fully differential active-RC band-notch biquad with power-down",
        "* written from design/notch.toml and the scaling engine's whole units by nilnotchkit.blocks.notch",
        "* element units per side: " + ", ".join(f"{name} {counts[name]}" for name in counts),
        f".subckt notch {PORTS}",
        "",
        "* bias generator, one output for each OTA",
        "Xbias VDD VSS PD IB1 IB2 bias",
        "",
        "* OA1 and OA2 with their CM loops strapped",
        "Xoa1 VDD VSS PD IB1 S1P S1N O1P O1N VREF CM1 CM1 ota",
        "Xoa2 VDD VSS PD IB2 S2P S2N OUTP OUTN VREF CM2 CM2 ota",
        "",
    ]

    # draw each half; the half of OUTP sums at the OTAs' INN inputs
    for side in SIDES:
        other = OTHER[side]
        nodes = {"vin": f"IN{side}", "sum1": f"S1{other}", "vo1": f"O1{side}",
                 "vo1_crossed": f"O1{other}", "sum2": f"S2{other}", "vout": f"OUT{side}"}
        lines.append(f"* half of OUT{side}; R3 comes from O1{other}, the one crossing")
        lines += biquad(side, nodes, counts, elements, "VSS")
        lines.append("")

    # gate both dividers, and hold their outputs at VSS in power-down
    lines += [
        f"* dividers of {lower} in {upper + lower} long rppd units ({ratio:g} x VDD): VREF, the",
        "* CMFB reference that nothing outside loads, and the VOCM pin's own copy",
    ]
    for node in ("VREF", "VOCM"):
        lines += [
            spice.mos(f"MT{node}", f"T{node}", "PD", "VDD", "VDD", PMOS, sizes["switch_p"]),
            *spice.resistor(f"RT{node}", f"T{node}", node, "VSS", upper, long_unit),
            *spice.resistor(f"RB{node}", node, "VSS", "VSS", lower, long_unit),
            spice.mos(f"MP{node}", node, "PD", "VSS", "VSS", NMOS, sizes["switch_n"]),
        ]
    lines += [".ends", ""]
    return "\n".join(lines)


def write(root, counts):
    root = Path(root)
    design = point.load(root / "design" / "notch.toml")
    path = root / "build" / "netlists" / "notch.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(design, counts, point.units(root / "design" / "primitives.toml")))
    return path

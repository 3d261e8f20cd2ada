"""Bias generator netlist"""

from pathlib import Path

from nilnotchkit.blocks import point, spice
from nilnotchkit.scaling import passives
from nilnotchkit.blocks.spice import NMOS, PMOS

PORTS = "VDD VSS PD IBIAS1 IBIAS2"
PRIMITIVES = point.PRIMITIVES
PAIR_PRIMITIVE = "pair_bias"

DEVICES = ("source", "diode", "pair", "cascode", "load", "sense", "sense_mirror", "sense_load", "inject",
           "switch_n", "switch_p", "inverter_n", "inverter_p")
COUNTS = ("ptat_units", "ctat_units", "degeneration_units", "gate_cap_units", "edge_units")


def pair_size(path=PRIMITIVES):
    """pair_bias as a device size: every finger of one half."""
    return point.pair_size(PAIR_PRIMITIVE, path)


def read(design, pair):
    """The [bias] table, every size and count checked."""
    entry = point.table(design, "bias")
    sizes = {key: point.device(entry, key, "bias") for key in DEVICES}
    counts = {key: point.count(entry, key, "bias") for key in COUNTS}

    # one diode of ratio times the other's width sets the PTAT voltage
    counts["ratio"] = point.count(entry, "ratio", "bias", least=2)

    # the error amplifier's input pair is drawn as the pair_bias primitive
    point.same_size(sizes["pair"], pair, "bias", "pair", PAIR_PRIMITIVE)
    return sizes, counts


def netlist(design, unit_sizes=None, pair=None):
    sizes, counts = read(design, pair or pair_size())
    unit_sizes = unit_sizes or point.units()
    resistor, capacitor = unit_sizes["rppd_unit"], unit_sizes["cmim_unit"]
    long_unit = unit_sizes["rppd_long_unit"]
    width, length, fingers = sizes["diode"]
    sizes["diode_wide"] = (width * counts["ratio"], length, fingers * counts["ratio"])
    m = lambda name, d, g, s, b, key: spice.mos(name, d, g, s, b, PMOS if b == "VDD" else NMOS, sizes[key])
    lines = [
        "* bias: rppd-referenced bias generator with start-up and power-down",
        "* written from design/notch.toml by nilnotchkit.blocks.bias",
        f".subckt bias {PORTS}",
        "",
        "* core: the amplifier holds LEFT and RIGHT equal, so both diodes carry the same",
        "* current, R2 takes their Vgs difference and each R3 the Vgs of MD1",
        m("MS1", "LEFT", "GATE", "VDD", "VDD", "source"),
        m("MS2", "RIGHT", "GATE", "VDD", "VDD", "source"),
        m("MD1", "LEFT", "LEFT", "VSS", "VSS", "diode"),
        m("MD2", "PTAT", "PTAT", "VSS", "VSS", "diode_wide"),
        *spice.resistor("R2", "RIGHT", "PTAT", "VSS", counts["ptat_units"], resistor),
        *spice.resistor("R3L", "LEFT", "VSS", "VSS", counts["ctat_units"], resistor),
        *spice.resistor("R3R", "RIGHT", "VSS", "VSS", counts["ctat_units"], resistor),
        "",
        "* outputs",
        m("MO1", "IBIAS1", "GATE", "VDD", "VDD", "source"),
        m("MO2", "IBIAS2", "GATE", "VDD", "VDD", "source"),
        "",
        "* error amplifier: a pseudo-differential pair, because LEFT sits too low for a tail.",
        "* The degeneration bounds each half's current, so that at high current the mirror",
        "* still wins and GATE rises instead of latching low.",
        m("MA1", "CASR", "RIGHT", "DEGR", "VSS", "pair"),
        m("MA2", "CASL", "LEFT", "DEGL", "VSS", "pair"),
        *spice.resistor("RDR", "DEGR", "VSS", "VSS", counts["degeneration_units"], resistor),
        *spice.resistor("RDL", "DEGL", "VSS", "VSS", counts["degeneration_units"], resistor),
        "* The cascodes hold both pair drains one Vgs below MIRROR, because the pair's DIBL in",
        "* weak inversion turns the GATE to MIRROR difference into an offset of about 25 uV/mV.",
        m("MC1", "MIRROR", "MIRROR", "CASR", "VSS", "cascode"),
        m("MC2", "GATE", "MIRROR", "CASL", "VSS", "cascode"),
        m("MA3", "MIRROR", "MIRROR", "VDD", "VDD", "load"),
        m("MA4", "GATE", "MIRROR", "VDD", "VDD", "load"),
        *spice.lumped_capacitor("CG", "GATE", "VDD", counts["gate_cap_units"], capacitor, passives.capacitor_model()),
        "",
        "* start-up: MU1 copies the diode current and MU2 the total, so SENSE stays high",
        "* and MU4 pulls GATE down while the resistors carry nearly all of the current.",
        "* MU4 and MU5 are stacked, because a single injector leaks tens of nA into GATE at",
        "* ff_hot with SENSE near VSS, and the amplifier takes that up as offset.",
        m("MU1", "SENSE", "LEFT", "VSS", "VSS", "sense"),
        m("MU2", "SENSE", "GATE", "VDD", "VDD", "sense_mirror"),
        m("MU3", "SENSE", "PDS", "VDD", "VDD", "sense_load"),
        m("MU4", "GATE", "SENSE", "STACK", "VSS", "inject"),
        m("MU5", "STACK", "SENSE", "VSS", "VSS", "inject"),
        "",
        "* power-down: GATE and MIRROR to VDD, SENSE to VSS, sense load off (DR7)",
        m("MINVP", "PDB", "PD", "VDD", "VDD", "inverter_p"),
        m("MINVN", "PDB", "PD", "VSS", "VSS", "inverter_n"),
        m("MPG", "GATE", "PDB", "VDD", "VDD", "switch_p"),
        m("MPM", "MIRROR", "PDB", "VDD", "VDD", "switch_p"),
        "* The sense load and SENSE's pull-down take PD through a long rppd, so that the",
        "* load's channel charge comes through the pull-down and a fast PD edge cannot pull",
        "* SENSE below VSS.",
        *spice.serpentine("RPD", "PD", "PDS", "VSS", counts["edge_units"], long_unit),
        m("MPS", "SENSE", "PDS", "VSS", "VSS", "switch_n"),
        ".ends",
        "",
    ]
    return "\n".join(lines)


def write(root):
    root = Path(root)
    design = point.load(root / "design" / "notch.toml")
    primitives = root / "design" / "primitives.toml"
    path = root / "build" / "netlists" / "bias.spice"
    text = netlist(design, point.units(primitives), pair_size(primitives))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path

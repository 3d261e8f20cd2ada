"""OTA schematic netlist"""

from pathlib import Path

from nilnotchkit.blocks import point, spice
from nilnotchkit.scaling import passives
from nilnotchkit.blocks.spice import NMOS, PMOS

PORTS = "VDD VSS PD IBIAS INP INN OUTP OUTN VOCM CMO CMC"

# devices in the signal path and the common-mode loop, whose saturation margin the ota
# bench prints
SIGNAL_PATH = {
    "MT": NMOS, "M1": NMOS, "M2": NMOS, "M3": PMOS, "M4": PMOS,
    "M5P": PMOS, "M5N": PMOS, "M7P": NMOS, "M7N": NMOS,
    "MCT": NMOS, "MC1": NMOS, "MC2": NMOS, "MC3": PMOS, "MC4": PMOS,
}

DEVICES = ("bias_diode", "tail", "input", "load", "driver",
           "cmfb_tail", "cmfb_input", "cmfb_load",
           "wake_sense", "wake_load", "wake_sink", "switch_n", "switch_p",
           "alive_sense", "alive_load", "alive_inverter_n", "alive_inverter_p")
LONG_RESISTORS = ("rsense_units", "edge_units")
RESISTORS = ("rzero_units", "rdegen_units")
CAPACITORS = ("miller_units", "sense_cap_units")

# the two output stages and what each one's own table holds
STAGES = {
    "class_a": {"devices": ("sink",), "counts": ()},
    "class_ab": {"devices": ("sink", "hold_n", "hold_p", "hold_sink", "hold_pullup",
                             "timer_inverter_n", "timer_inverter_p", "hold_inverter_n", "hold_inverter_p"),
                 "counts": ("couple_units", "sink_bias_units", "hold_cap_units")},
}

# devices drawn as diffpair primitives
PAIRS = {"input": "pair_ota", "cmfb_input": "pair_cmfb"}


def stage(design):
    """The output stage that the design point names, and its own table."""
    entry = point.table(design, "ota")
    name = entry.get("output_stage")
    if name not in STAGES:
        raise point.PointError(f"[ota] output_stage = {name!r} is not one of {', '.join(STAGES)}")
    own = entry.get(name)
    if not isinstance(own, dict):
        raise point.PointError(f"the design point has no [ota.{name}] table")
    return name, own


def read(design, pairs=None):
    """The [ota] table and its output stage's, every size checked, the pairs against their primitives."""
    entry = point.table(design, "ota")
    name, own = stage(design)
    where = f"ota.{name}"
    sizes = {key: point.device(entry, key, "ota") for key in DEVICES}
    sizes.update({key: point.device(own, key, where) for key in STAGES[name]["devices"]})
    pairs = pairs or {key: point.pair_size(name) for key, name in PAIRS.items()}
    for key, pair in PAIRS.items():
        point.same_size(sizes[key], pairs[key], "ota", key, pair)
    counts = {key: point.count(entry, key, "ota") for key in LONG_RESISTORS + RESISTORS + CAPACITORS}
    counts.update({key: point.count(own, key, where) for key in STAGES[name]["counts"]})
    return sizes, counts


def output_stage(name, counts, m, long_unit, cap, model):
    """The sinks of the second stage: mirrors of IBIAS, or class-AB sinks coupled to the drivers."""
    if name == "class_a":
        return [
            m("M7P", "OUTP", "IBIAS", "VSS", "VSS", "sink"),
            m("M7N", "OUTN", "IBIAS", "VSS", "VSS", "sink"),
        ]
    lines = [
        "* Each sink's gate follows its driver's gate through CK, and RK holds its DC at",
        "* the IBIAS diode, so the sink idles at its mirror ratio and pulls its peak on demand",
        m("M7P", "OUTP", "SGP", "VSS", "VSS", "sink"),
        m("M7N", "OUTN", "SGN", "VSS", "VSS", "sink"),
        *spice.lumped_capacitor("CKP", "SGP", "D1", counts["couple_units"], cap, model),
        *spice.lumped_capacitor("CKN", "SGN", "D2", counts["couple_units"], cap, model),
        *spice.serpentine("RKP", "IBIAS", "SGP", "VSS", counts["sink_bias_units"], long_unit),
        *spice.serpentine("RKN", "IBIAS", "SGN", "VSS", counts["sink_bias_units"], long_unit),
        "",
        "* A switch across each RK holds the sink gate at IBIAS while HOLD is high: in",
        "* power-down and for a fixed time after the PD edge or a VDD ramp, so that CK",
        "* takes its quiescent charge at once instead of through RK (DR19)",
        m("MKNP", "IBIAS", "HOLD", "SGP", "VSS", "hold_n"),
        m("MKPP", "IBIAS", "HOLDB", "SGP", "VDD", "hold_p"),
        m("MKNN", "IBIAS", "HOLD", "SGN", "VSS", "hold_n"),
        m("MKPN", "IBIAS", "HOLDB", "SGN", "VDD", "hold_p"),
        "",
        "* The timer node HT sits at VDD in power-down and follows VDD through CH on a ramp.",
        "* A small mirror of IBIAS then discharges CH, and two inverters square the edge:",
        "* with a slow HOLD edge the switches let go of the sink gates before the first",
        "* stage has settled (design review CA2)",
        m("MHU", "HT", "PDB", "VDD", "VDD", "hold_pullup"),
        *spice.lumped_capacitor("CH", "HT", "VDD", counts["hold_cap_units"], cap, model),
        m("MHD", "HT", "IBIAS", "VSS", "VSS", "hold_sink"),
        m("MHTP", "HOLDB", "HT", "VDD", "VDD", "timer_inverter_p"),
        m("MHTN", "HOLDB", "HT", "VSS", "VSS", "timer_inverter_n"),
        m("MHIP", "HOLD", "HOLDB", "VDD", "VDD", "hold_inverter_p"),
        m("MHIN", "HOLD", "HOLDB", "VSS", "VSS", "hold_inverter_n"),
    ]
    return lines


def netlist(design, unit_sizes=None, pairs=None):
    sizes, counts = read(design, pairs)
    name, _ = stage(design)
    unit_sizes = unit_sizes or point.units()
    wide, long_unit, cap = unit_sizes["rppd_unit"], unit_sizes["rppd_long_unit"], unit_sizes["cmim_unit"]
    model = passives.capacitor_model()
    m = lambda name, d, g, s, b, key: spice.mos(name, d, g, s, b, PMOS if b == "VDD" else NMOS, sizes[key])
    lines = [
        "* ota: fully differential two-stage Miller OTA with CMFB and power-down",
        "* written from design/notch.toml by nilnotchkit.blocks.ota",
        f".subckt ota {PORTS}",
        "",
        "* bias mirror",
        m("MB0", "IBIAS", "IBIAS", "VSS", "VSS", "bias_diode"),
        m("MT", "TAIL", "IBIAS", "VSS", "VSS", "tail"),
        "",
        "* first stage; CMC sets the loads, so the CM loop runs through both stages",
        m("M1", "D1", "INP", "TAIL", "VSS", "input"),
        m("M2", "D2", "INN", "TAIL", "VSS", "input"),
        m("M3", "D1", "CMC", "VDD", "VDD", "load"),
        m("M4", "D2", "CMC", "VDD", "VDD", "load"),
        "",
        f"* second stage, {name.replace('_', '-')} output",
        m("M5P", "OUTP", "D1", "VDD", "VDD", "driver"),
        m("M5N", "OUTN", "D2", "VDD", "VDD", "driver"),
        *output_stage(name, counts, m, long_unit, cap, model),
        "",
        "* Miller compensation with nulling resistors",
        *spice.resistor("RZP", "OUTP", "ZP", "VSS", counts["rzero_units"], wide),
        *spice.lumped_capacitor("CCP", "D1", "ZP", counts["miller_units"], cap, model),
        *spice.resistor("RZN", "OUTN", "ZN", "VSS", counts["rzero_units"], wide),
        *spice.lumped_capacitor("CCN", "D2", "ZN", counts["miller_units"], cap, model),
        "",
        "* common-mode sense",
        *spice.resistor("RSP", "OUTP", "CMS", "VSS", counts["rsense_units"], long_unit),
        *spice.resistor("RSN", "OUTN", "CMS", "VSS", counts["rsense_units"], long_unit),
        *spice.lumped_capacitor("CSP", "OUTP", "CMS", counts["sense_cap_units"], cap, model),
        *spice.lumped_capacitor("CSN", "OUTN", "CMS", counts["sense_cap_units"], cap, model),
        "",
        "* CMFB amplifier, degenerated; the loads mirror the sense side's diode, so CMO",
        "* rises when the output common mode is low",
        m("MCT", "CTAIL", "IBIAS", "VSS", "VSS", "cmfb_tail"),
        *spice.resistor("RDS", "CSS", "CTAIL", "VSS", counts["rdegen_units"], wide),
        *spice.resistor("RDR", "CSR", "CTAIL", "VSS", counts["rdegen_units"], wide),
        m("MC1", "CMO", "CMS", "CSS", "VSS", "cmfb_input"),
        m("MC2", "CD2", "VOCM", "CSR", "VSS", "cmfb_input"),
        m("MC3", "CMO", "CMO", "VDD", "VDD", "cmfb_load"),
        m("MC4", "CD2", "CD2", "VDD", "VDD", "cmfb_load"),
        "",
        "* wake-up: with the outputs near 0 V both input pairs are off, so WK steers the",
        "* tail current into the first stage and the drivers lift the outputs (DR15). The",
        "* wake sinks draw from the tail so that D1 and D2 fall no faster than IBIAS can",
        "* follow, because CK carries that fall through the hold switches onto the IBIAS line.",
        m("MW1", "WK", "CMS", "VSS", "VSS", "wake_sense"),
        m("MW2", "WK", "PDS", "VDD", "VDD", "wake_load"),
        m("MW3", "D1", "WK", "TAIL", "VSS", "wake_sink"),
        m("MW4", "D2", "WK", "TAIL", "VSS", "wake_sink"),
        "",
        "* power-down: bias line and outputs to VSS, first stage and CMFB loads to VDD.",
        "* The tails are left to float behind their off mirrors, because a tail pulled to",
        "* VSS under drains pulled to VDD lets a pair conduct whenever its gates sit at the",
        "* common mode.",
        m("MINVP", "PDB", "PD", "VDD", "VDD", "switch_p"),
        m("MINVN", "PDB", "PD", "VSS", "VSS", "switch_n"),
        m("MPDB", "IBIAS", "PD", "VSS", "VSS", "switch_n"),
        m("MPDOP", "OUTP", "PD", "VSS", "VSS", "switch_n"),
        m("MPDON", "OUTN", "PD", "VSS", "VSS", "switch_n"),
        "",
        "* WK's load and its pull-down switch take PD through a long rppd. The load's",
        "* channel charge, drawn as it turns on, then comes through the switch, which is",
        "* still on, and not from WK, which a fast PD edge would pull below VSS.",
        *spice.serpentine("RPD", "PD", "PDS", "VSS", counts["edge_units"], long_unit),
        m("MPDW", "WK", "PDS", "VSS", "VSS", "switch_n"),
        "",
        "* The pull-ups hold D1, D2 and the CMFB's nodes at VDD until IBIAS is up (ALIVE).",
        "* At the PD edge the load pulls the outputs toward VOCM, and through the Miller",
        "* capacitors that step would lift an undriven D1 or D2 above VDD.",
        m("MAL1", "ALB", "IBIAS", "VSS", "VSS", "alive_sense"),
        m("MAL2", "ALB", "VSS", "VDD", "VDD", "alive_load"),
        m("MAIP", "ALIVE", "ALB", "VDD", "VDD", "alive_inverter_p"),
        m("MAIN", "ALIVE", "ALB", "VSS", "VSS", "alive_inverter_n"),
        m("MPUD1", "D1", "ALIVE", "VDD", "VDD", "switch_p"),
        m("MPUD2", "D2", "ALIVE", "VDD", "VDD", "switch_p"),
        m("MPUCO", "CMO", "ALIVE", "VDD", "VDD", "switch_p"),
        m("MPUCC", "CMC", "ALIVE", "VDD", "VDD", "switch_p"),
        m("MPUC2", "CD2", "ALIVE", "VDD", "VDD", "switch_p"),
        ".ends",
        "",
    ]
    return "\n".join(lines)


def write(root):
    root = Path(root)
    design = point.load(root / "design" / "notch.toml")
    path = root / "build" / "netlists" / "ota.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    primitives = root / "design" / "primitives.toml"
    pairs = {key: point.pair_size(name, primitives) for key, name in PAIRS.items()}
    path.write_text(netlist(design, point.units(primitives), pairs))
    return path

"""Scaling summary and doc/scaling.md"""

import math
from pathlib import Path

from nilnotchkit import kit
from nilnotchkit.scaling import engine, histogram, passives
from nilnotchkit.scaling.network import (CAPACITORS, FULL_SCALE_V, RESISTORS, band, dc_gain, f0, f3db,
                                         f_notch, output_currents, peak, q, responses)

# the notch bench looks for its minimum inside this window (first design review, DR1)
DEPTH_WINDOW_HZ = (5e6, 20e6)
SHARE_FREQS_HZ = {"1mhz": 1e6, "3mhz": 3e6}

# the scaling review, section Design Examples, Table 1, columns 3 and 4
TABLE1_BEFORE = {"R1": 10e3, "R2": 10e3, "R3": 10e3, "R4": 10e3, "CA": 5.033e-12, "CB": 5.033e-12, "C1": 0.5033e-12}
TABLE1_AFTER = {"R1": 11e3, "R2": 10e3, "R3": 7.937e3, "R4": 10e3, "CA": 6.3416e-12, "CB": 5.033e-12, "C1": 0.4575e-12}
TABLE1_NORMALISED = {"R1": "1 Ω", "R2": "1 Ω", "R3": "1 Ω", "R4": "1 Ω", "CA": "1 F", "CB": "1 F", "C1": "0.1 F"}


def _values(net):
    """Element values in ohm and pF, keyed as the command line prints them."""
    result = {f"{name}_ohm": getattr(net, name) for name in RESISTORS}
    result.update({f"{name}_pF": getattr(net, name) * 1e12 for name in CAPACITORS})
    return result


def swing_shares(net):
    """Each OTA's swing at 1 and 3 MHz over its designed peak, with CA as drawn and halved."""
    freqs = band()
    vout, vo1 = responses(net, freqs)
    designed = {"oa1": peak(freqs, vo1)[0], "oa2": peak(freqs, vout)[0]}
    shares = {}
    for case, factor in (("ca_designed", 1.0), ("ca_halved", 0.5)):
        changed = net.admittances_times(CA=factor)
        points = list(SHARE_FREQS_HZ.values())
        out, first = responses(changed, points)
        shares[case] = {}
        for k, label in enumerate(SHARE_FREQS_HZ):
            shares[case][f"oa1_{label}"] = float(abs(first[k]) / designed["oa1"])
            shares[case][f"oa2_{label}"] = float(abs(out[k]) / designed["oa2"])
    return shares


def window_room(values_hz, window=DEPTH_WINDOW_HZ):
    """How far the lowest and highest notch lie inside the window, as ratios."""
    low, high = min(values_hz), max(values_hz)
    return {"low": low / window[0], "high": window[1] / high}


def largest_units(net, name=kit.KIT):
    """The largest square unit side within the tolerance for CA with CB, and for C1."""
    capacitor = passives.capacitor_model(name)
    shared, shared_counts = passives.largest_side({"CA": net.CA, "CB": net.CB}, capacitor)
    own, own_counts = passives.largest_side({"C1": net.C1}, capacitor)
    return {"cmim_array_unit_um": shared, "array_counts": shared_counts,
            "cmim_c1_unit_um": own, "c1_counts": own_counts}


def design_point(units_path=passives.DESIGN, name=kit.KIT):
    """The design point's capacitor units and counts, and the cap_cmim devices of its notch."""
    from nilnotchkit.blocks import benches, bias, ota, point

    root = Path(units_path).resolve().parents[1]
    design = point.load(root / "design" / "notch.toml")
    y1, y2 = benches.factors(design)
    drawn = benches.drawn(root)
    chosen = largest_units(engine.design(y1, y2)[0], name)
    sizes = point.units(root / "design" / "primitives.toml")
    each = {cell: sum(1 for line in text.splitlines() if " cap_cmim " in line)
            for cell, text in (("ota", ota.netlist(design, sizes)), ("bias", bias.netlist(design, sizes)))}
    biquad = 2 * sum(drawn.counts[element] for element in CAPACITORS)
    sides = drawn.units.capacitors
    return {
        "y1": y1, "y2": y2,
        "cmim_array_unit_um": sides["cmim_array_unit"][0],
        "cmim_c1_unit_um": sides["cmim_c1_unit"][0],
        "counts": {element: drawn.counts[element] for element in CAPACITORS},
        "engine_choice": chosen,
        "mim_units": {"biquad": biquad, "ota": each["ota"], "bias": each["bias"],
                      "notch": biquad + 2 * each["ota"] + each["bias"]},
    }


def summary(y1=1.0, y2=1.0, name=kit.KIT, units_path=passives.DESIGN, limits_path=passives.LIMITS):
    base = engine.unscaled()
    before = engine.swings(base)
    review, x = engine.review_rule(base)
    net, _ = engine.design(y1, y2, base)

    # peak output currents over the band, the stated load on OA2
    freqs = band()
    oa1, oa2_network, oa2 = output_currents(net, freqs)
    i1, f_i1 = peak(freqs, oa1)
    i2n, f_i2n = peak(freqs, oa2_network)
    i2, f_i2 = peak(freqs, oa2)

    # whole units at the typical corner, and the drawn notch at each corner
    units = passives.drawn(net, name, units_path, limits_path)
    unit_of, count_of, drawn = units.unit_of, units.counts, units.typical
    drawn_peaks = engine.swings(drawn)
    corners = {name: f_notch(at.net) / 1e6 for name, at in units.corners.items()}
    lowest, highest = passives.extremes(corners)

    result = {
        "y1": float(y1), "y2": float(y2),
        "C_pF": engine.capacitor() * 1e12,
        "f0_hz": f0(base),
        "f3db_hz": f3db(base),
        "f_notch_hz": f_notch(net),
        "q": q(net),
        **before,
        "x": x,
        **_values(net),
        "dc_gain": dc_gain(net),
        "i_peak_oa1_ua": i1 * 1e6, "f_i_peak_oa1_hz": f_i1,
        "i_peak_oa2_ua": i2 * 1e6, "f_i_peak_oa2_hz": f_i2,
        "i_peak_oa2_network_ua": i2n * 1e6, "f_i_peak_oa2_network_hz": f_i2n,
        "review_rule": _values(review),
        "quantised": {
            "rppd_unit_ohm": unit_of["R1"],
            "cmim_array_unit_fF": unit_of["CA"] * 1e15,
            "cmim_c1_unit_fF": unit_of["C1"] * 1e15,
            "tolerance_pct": 100 * passives.CAPACITOR_TOLERANCE,
            "counts": count_of,
            "largest_units": largest_units(net, name),
            "design_point": design_point(units_path, name),
            **_values(drawn),
            "f_notch_hz": f_notch(drawn),
            "f_notch_shift_pct": 100 * (f_notch(drawn) / f_notch(net) - 1),
            "dc_gain": dc_gain(drawn),
            "dc_gain_shift_db": 20 * math.log10(dc_gain(drawn) / dc_gain(net)),
            "peak_vout": drawn_peaks["peak_vout"],
            "peak_vo1": drawn_peaks["peak_vo1"],
        },
        "f_notch_corners_mhz": corners,
        "f_notch_lowest": lowest,
        "f_notch_highest": highest,
        "window_room": window_room([value * 1e6 for value in corners.values()]),
        "swing_share": swing_shares(net),
    }
    return result


def histogram_check(folder):
    """The histogram of an ngspice transient at OA1's peak, beside the sweep there."""
    base = engine.unscaled()
    before = engine.swings(base)
    freq = before["f_peak_vo1_hz"]
    measured = histogram.run(base, freq, folder)
    vout, vo1 = responses(base, [freq])
    return {
        "freq_hz": freq,
        "points": measured["points"],
        "histogram_vo1_v": measured["peak_vo1_v"],
        "sweep_vo1_v": FULL_SCALE_V * float(abs(vo1[0])),
        "histogram_vout_v": measured["peak_vout_v"],
        "sweep_vout_v": FULL_SCALE_V * float(abs(vout[0])),
    }


def _quantity(name, value):
    if name in RESISTORS:
        return f"{value / 1e3:.4f} kΩ"
    return f"{value * 1e12:.4f} pF"


def _percent(ours, theirs):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"{round(100 * (ours / theirs - 1), 2) + 0.0:+.2f} %"


def render(result, check):
    review = result["review_rule"]
    quantised = result["quantised"]
    largest, point_units = quantised["largest_units"], quantised["design_point"]
    mim = point_units["mim_units"]
    shares = result["swing_share"]
    lines = [
        "<!-- Generated by `make doc` (nilnotchkit scaling --doc doc/scaling.md) from the output of",
        "     `nilnotchkit scaling --json` and one ngspice transient. Edit the generator, not this file. -->",
        "",
        "# Scaling of the notch biquad",
        "",
        "The notch is the fully differential active-RC biquad of the design example in \"Scaling for",
        "Optimum Dynamic Range and Noise-Power Tradeoff\" (the scaling review, section Design Examples),",
        "H(s) = (0.1s^2 + 1)/(s^2 + s + 1) with the notch at 10 MHz. The scaling engine",
        "(`nilnotchkit.scaling`) takes the normalised values to a 10 kΩ level, scales OA1's swing by the",
        "DR rule, restores unity DC gain and applies the impedance factors y1 and y2. You can print every",
        "figure below with `nilnotchkit scaling --json`.",
        "",
        f"This page was made at y1 = {result['y1']:g} and y2 = {result['y2']:g}, with ideal OTAs and a",
        "full-scale input of 0.8 Vpp differential. It compares the engine with the review, and none of",
        "its differences is a pass mark.",
        "",
        "## Element values against Table 1",
        "",
        "The review's column is its Table 1 (section Design Examples). The engine's columns come from",
        "the same rule, with the peaks that its own frequency sweep finds.",
        "",
        "| element | normalised | before scaling, review | before scaling, engine | after scaling, review | after scaling, engine | difference after scaling |",
        "|---|---|---|---|---|---|---|",
    ]
    c = result["C_pF"] * 1e-12
    before = {"R1": 10e3, "R2": 10e3, "R3": 10e3, "R4": 10e3, "CA": c, "CB": c, "C1": 0.1 * c}
    for name in RESISTORS + CAPACITORS:
        key = f"{name}_ohm" if name in RESISTORS else f"{name}_pF"
        ours = review[key] if name in RESISTORS else review[key] * 1e-12
        lines.append(
            f"| {name} | {TABLE1_NORMALISED[name]} | {_quantity(name, TABLE1_BEFORE[name])} | "
            f"{_quantity(name, before[name])} | {_quantity(name, TABLE1_AFTER[name])} | "
            f"{_quantity(name, ours)} | {_percent(ours, TABLE1_AFTER[name])} |")
    lines += [
        "",
        "### Where the differences come from",
        "",
        f"- C before scaling is {result['C_pF']:.4f} pF from equation (6), which the review rounds to 5.033 pF.",
        "  Equation (5) writes the notch as 1/(RC), but with these normalised values it lies at",
        "  √10/(RC); equation (6) carries the √10, and the engine uses it.",
        f"- R1 and C1: the review divides H(s) by 1.1, the rounded output peak. The sweep gives",
        f"  {result['peak_vout']:.4f}, so R1 is {review['R1_ohm'] / 1e3:.4f} kΩ and C1 {review['C1_pF']:.4f} pF.",
        f"- R3 and CA: Table 1 scales them by 1.26. Neither its own rounded peaks (1.4/1.1 = 1.273) nor",
        f"  the sweep ({result['peak_vo1']:.4f}/{result['peak_vout']:.4f} = {result['x']:.4f}) give",
        "  that factor, and it alone makes the difference of about 1.5 % in both elements.",
        "- R2, R4 and CB are not scaled by the review's rule, and they agree.",
        "- The scaling review calls the crossed resistor R4 in its Figure 3 and R3 in Table 1. The",
        "  project uses Table 1's names.",
        "",
        "## Swings, edges and the DR factor",
        "",
        "The sweep runs from DC to 20 MHz in 100 Hz steps with a unit input and ideal OTAs.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| peak of \\|Vout\\| before scaling | {result['peak_vout']:.4f} at {result['f_peak_vout_hz'] / 1e6:.4f} MHz |",
        f"| peak of \\|Vo1\\| before scaling | {result['peak_vo1']:.4f} at {result['f_peak_vo1_hz'] / 1e6:.4f} MHz |",
        f"| x, applied to OA1 (CA times x, R3 over x) | {result['x']:.4f} |",
        f"| f0 | {result['f0_hz'] / 1e6:.4f} MHz |",
        f"| -3 dB edge | {result['f3db_hz'] / 1e6:.4f} MHz |",
        f"| f_notch | {result['f_notch_hz'] / 1e6:.4f} MHz |",
        "",
        "### Second method: the swing histogram",
        "",
        "The engine writes a study netlist of the biquad whose OTAs are ideal controlled sources, and",
        f"ngspice runs a full-scale sine at OA1's peak ({check['freq_hz'] / 1e6:.4f} MHz) for 20 periods",
        f"to settle and 10 to record ({check['points']} points). A histogram with 1 mV bins of each",
        "differential output gives its limits, and half their distance is the peak.",
        "",
        "| node | histogram | sweep | difference |",
        "|---|---|---|---|",
        f"| Vo1 | {check['histogram_vo1_v'] * 1e3:.1f} mV | {check['sweep_vo1_v'] * 1e3:.1f} mV | "
        f"{_percent(check['histogram_vo1_v'], check['sweep_vo1_v'])} |",
        f"| Vout | {check['histogram_vout_v'] * 1e3:.1f} mV | {check['sweep_vout_v'] * 1e3:.1f} mV | "
        f"{_percent(check['histogram_vout_v'], check['sweep_vout_v'])} |",
        "",
        "## Design values",
        "",
        "The project keeps the required H(s), so the DC gain is unity. G1 and C1 are raised again by",
        f"OA2's peak, {result['peak_vout']:.4f} (second review, case 3), and both OTAs then peak at that",
        "multiple of the input, 0.22 V per side. The impedance factors multiply every admittance at",
        "OA1's input (R1, R2, CA) by y1 and at OA2's (R3, R4, CB, C1) by y2.",
        "",
        f"Each resistor is a series string of rppd units of {quantised['rppd_unit_ohm']:.2f} Ω. CA and CB",
        f"are parallel sets of cap_cmim array units of {quantised['cmim_array_unit_fF']:.2f} fF, and C1 of its",
        f"own units of {quantised['cmim_c1_unit_fF']:.2f} fF, all at the typical corner and 27 C from the",
        "kit's models and the rppd unit of design/primitives.toml. R1 and R2 are drawn in two equal",
        "halves, so their counts are even.",
        "",
        f"Each capacitor unit is the largest square, on a {passives.SIDE_GRID_UM:g} µm grid, that keeps its elements",
        f"within the engine's quantisation tolerance of {quantised['tolerance_pct']:g} %, and the engine refuses a",
        "unit that leaves a capacitor outside it (design review DR28). The design point draws its units",
        "from design/primitives.toml, which holds the engine's choice at its own y1 and y2.",
        "",
        f"| unit | elements | side here | counts here | side at y1 = {point_units['y1']:g}, y2 = {point_units['y2']:g} "
        "| counts there |",
        "|---|---|---|---|---|---|",
        f"| array | CA, CB | {largest['cmim_array_unit_um']:g} µm | "
        + ", ".join(f"{k} {v}" for k, v in largest["array_counts"].items())
        + f" | {point_units['cmim_array_unit_um']:g} µm | CA {point_units['counts']['CA']}, CB {point_units['counts']['CB']} |",
        f"| C1 | C1 | {largest['cmim_c1_unit_um']:g} µm | "
        + ", ".join(f"{k} {v}" for k, v in largest["c1_counts"].items())
        + f" | {point_units['cmim_c1_unit_um']:g} µm | C1 {point_units['counts']['C1']} |",
        "",
        f"At the design point the notch holds {mim['notch']} cap_cmim devices: {mim['biquad']} units in the",
        f"biquad, {mim['ota']} in each OTA and {mim['bias']} in the bias cell, where each capacitor is one",
        "device sized for the design point's count of small units.",
        "",
        "| element | value | units | drawn value | rounding |",
        "|---|---|---|---|---|",
    ]
    for name in RESISTORS + CAPACITORS:
        key = f"{name}_ohm" if name in RESISTORS else f"{name}_pF"
        scale = 1.0 if name in RESISTORS else 1e-12
        lines.append(
            f"| {name} | {_quantity(name, result[key] * scale)} | {quantised['counts'][name]} | "
            f"{_quantity(name, quantised[key] * scale)} | {_percent(quantised[key], result[key])} |")
    lines += [
        "",
        f"Rounding moves f_notch by {quantised['f_notch_shift_pct']:+.2f} % to "
        f"{quantised['f_notch_hz'] / 1e6:.3f} MHz and the DC gain by {quantised['dc_gain_shift_db']:+.3f} dB",
        f"(H(0) = {quantised['dc_gain']:.4f}). The drawn values peak at {quantised['peak_vout']:.4f} at the",
        f"output and {quantised['peak_vo1']:.4f} at OA1.",
        "",
        "## f_notch at the corners",
        "",
        "The drawn counts are taken to each corner of the specification with the kit's rppd sheet",
        "resistance, end resistance and temperature coefficients and its cap_cmim area capacitance",
        "and temperature coefficients, read from the model files. The notch bench looks for its",
        "minimum between 5 and 20 MHz (first design review, DR1).",
        "",
        "| corner | f_notch |",
        "|---|---|",
    ]
    for corner, value in result["f_notch_corners_mhz"].items():
        lines.append(f"| {corner} | {value:.3f} MHz |")
    room = result["window_room"]
    lines += [
        "",
        f"The lowest notch ({result['f_notch_lowest']}) lies {room['low']:.2f} times above the window's",
        f"lower edge and the highest ({result['f_notch_highest']}) {room['high']:.2f} times below its upper",
        "edge.",
        "",
        "## Swing at 1 MHz and 3 MHz",
        "",
        "Each entry is the OTA's swing at that frequency as a share of its designed peak. Halving CA",
        "barely moves OA1 at 1 MHz, because below f0 Vo1 follows from Vin and Vout without CA, but at",
        "3 MHz it shows (first design review, DR6).",
        "",
        "| OTA | 1 MHz | 1 MHz, CA halved | 3 MHz | 3 MHz, CA halved |",
        "|---|---|---|---|---|",
    ]
    for ota in ("oa1", "oa2"):
        lines.append(
            f"| {ota.upper()} | {shares['ca_designed'][f'{ota}_1mhz']:.3f} | {shares['ca_halved'][f'{ota}_1mhz']:.3f} | "
            f"{shares['ca_designed'][f'{ota}_3mhz']:.3f} | {shares['ca_halved'][f'{ota}_3mhz']:.3f} |")
    estimate = 86 * result["peak_vout"]
    side = "above" if result["i_peak_oa2_ua"] > estimate else "below"
    lines += [
        "",
        "## Peak output currents",
        "",
        "Each figure is the largest current per side for a full-scale sine anywhere from DC to",
        "20 MHz, into the elements that the OTA drives. OA2 also drives the stated load of 5 kΩ and",
        "2 pF per side, returned to a copy of VOCM. The class-A floor biases each output stage at",
        "twice its figure (first design review, DR2).",
        "",
        "| OTA | drives | peak per side | at |",
        "|---|---|---|---|",
        f"| OA1 | R3, CA | {result['i_peak_oa1_ua']:.1f} uA | {result['f_i_peak_oa1_hz'] / 1e6:.2f} MHz |",
        f"| OA2 | R2, R4, CB | {result['i_peak_oa2_network_ua']:.1f} uA | "
        f"{result['f_i_peak_oa2_network_hz'] / 1e6:.2f} MHz |",
        f"| OA2 | R2, R4, CB and the load | {result['i_peak_oa2_ua']:.1f} uA | {result['f_i_peak_oa2_hz'] / 1e6:.2f} MHz |",
        "",
        "The plan's hand estimate of OA2 with its load, about 86 uA at Table 1's level, is about",
        f"{estimate:.0f} uA at unity DC gain. The engine sums the network's and the load's currents as",
        f"phasors, and its figure lies {side} that estimate.",
        "",
    ]
    return "\n".join(lines)


def write_doc(path, folder, y1=1.0, y2=1.0):
    text = render(summary(y1, y2), histogram_check(folder))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path

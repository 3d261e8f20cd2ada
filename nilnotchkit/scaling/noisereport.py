"""Noise summary, doc/noise.md and its plot"""

import textwrap
from pathlib import Path

import numpy as np

from nilnotchkit import kit, plots
from nilnotchkit.scaling import engine, noise, passives
from nilnotchkit.scaling.network import CAPACITORS, RESISTORS

# the plan's resistor-only DR at Table 1's level (the plan, section Budgets)
PLAN_DR_DB = {"tt": 72.1, "ff_hot": 70.4, "rhigh_clow_hot": 70.4}
PLOT_TOP_HZ = 8e6
PLOT_POINTS = 200
WIDTH = 95


def _corner_dr(networks):
    """Differential DR of each corner's network, with its own temperature and edge."""
    figures, details = {}, {}
    for name, (corner, net) in networks.items():
        parts = noise.integrate(net, corner.temp)
        figures[name] = noise.dr_db(parts["exact"])
        details[name] = {"temp_c": corner.temp, "res": corner.res, "cap": corner.cap,
                         "f3db_hz": parts["edge_hz"], "noise_db": noise.db(parts["exact"])}
    return figures, details


def summary(y1=1.0, y2=1.0, runs=Path("build/runs/noise"), name=kit.KIT,
            units_path=passives.DESIGN, limits_path=passives.LIMITS):
    return study(y1, y2, runs, name, units_path, limits_path)[0]


def study(y1=1.0, y2=1.0, runs=Path("build/runs/noise"), name=kit.KIT,
          units_path=passives.DESIGN, limits_path=passives.LIMITS):
    """The summary, and the one-half ngspice spectrum that the plot draws."""
    table1, _ = engine.review_rule()
    parts = noise.integrate(table1)
    spice = noise.run_spice(table1, Path(runs) / "half", edge_hz=parts["edge_hz"])
    both = noise.run_spice(table1, Path(runs) / "differential", edge_hz=parts["edge_hz"], differential=True)
    ratio = spice["total_v2"] / parts["eq7_eq8"]

    # the design at y1 and y2, drawn in whole units and taken to every corner
    net, _ = engine.design(y1, y2)
    designed = noise.integrate(net)
    units = passives.drawn(net, name, units_path, limits_path)
    dr, details = _corner_dr({corner: (at.corner, at.net) for corner, at in units.corners.items()})
    worst = noise.worst(dr)
    limit = float(passives.load_spec("dr", limits_path)["min"])

    # Table 1's values, unrounded, with each corner's unit spreads (the plan's DR4 figures)
    level = {}
    for corner, at in units.corners.items():
        spread = {element: units.unit_of[element] / at.unit_of[element] for element in RESISTORS}
        spread.update({element: at.unit_of[element] / units.unit_of[element] for element in CAPACITORS})
        level[corner] = (at.corner, table1.admittances_times(**spread))
    dr_table1, _ = _corner_dr(level)

    result = {
        "y1": float(y1), "y2": float(y2),
        "temp_c": noise.TEMP_C,
        "f_low_hz": noise.F_LOW_HZ,
        "f3db_hz": parts["edge_hz"],
        "eq7_db": noise.db(parts["eq7"]),
        "eq8_db": noise.db(parts["eq8"]),
        "eq7_eq8_db": noise.db(parts["eq7_eq8"]),
        "exact_r1r2_db": noise.db(parts["exact_r1r2"]),
        "exact_r3r4_db": noise.db(parts["exact_r3r4"]),
        "exact_db": noise.db(parts["exact"]),
        "spice_db": noise.db(spice["total_v2"]),
        "eq7_minus_exact_db": noise.db(parts["eq7"]) - noise.db(parts["exact_r1r2"]),
        "eq8_minus_exact_db": noise.db(parts["eq8"]) - noise.db(parts["exact_r3r4"]),
        "eq7_eq8_minus_exact_db": noise.db(parts["eq7_eq8"]) - noise.db(parts["exact"]),
        "proof_ratio": ratio,
        "proof_bound": noise.PROOF_BOUND,
        "proof_holds": noise.proof_holds(ratio),
        "spice_over_exact": spice["total_v2"] / parts["exact"],
        "differential": {
            "eq7_eq8_db": noise.db(2 * parts["eq7_eq8"]),
            "exact_db": noise.db(2 * parts["exact"]),
            "spice_db": noise.db(both["total_v2"]),
            "spice_over_half": both["total_v2"] / spice["total_v2"],
        },
        "review_db": noise.REVIEW_DB,
        "eq7_eq8_minus_review_db": noise.db(parts["eq7_eq8"]) - noise.REVIEW_DB,
        "design": {
            "f3db_hz": designed["edge_hz"],
            "eq7_eq8_db": noise.db(designed["eq7_eq8"]),
            "exact_db": noise.db(designed["exact"]),
            "dr_db": noise.dr_db(designed["exact"]),
        },
        "dr_resistor_db": dr,
        "dr_corners": details,
        "dr_worst_corner": worst,
        "dr_worst_db": dr[worst],
        "dr_limit_db": limit,
        "dr_budget_db": dr[worst] - limit,
        "dr_table1_db": dr_table1,
    }
    return result, spice


def curves(net, spice):
    """Density and running integral of each part, as in the review's Figure 8."""
    freqs = np.geomspace(noise.F_LOW_HZ, PLOT_TOP_HZ, PLOT_POINTS)
    parts = noise.densities(net, freqs)
    lines = {"(7)": parts["eq7"], "(8)": parts["eq8"], "(7)+(8)": parts["eq7"] + parts["eq8"],
             "exact": parts["exact_r1r2"] + parts["exact_r3r4"]}

    def running(x, y):
        return np.concatenate([[0.0], np.cumsum((y[1:] + y[:-1]) / 2 * np.diff(x))])

    integrals = {label: running(freqs, y) for label, y in lines.items()}
    return {"freqs": freqs, "densities": lines, "integrals": integrals,
            "spice_freqs": spice["freqs"], "spice_density": spice["density_v2"],
            "spice_integral": running(spice["freqs"], spice["density_v2"])}


def plot(path, data, edge_hz, generator):
    figure, (top, bottom) = plots.figure(2, (6.4, 6.0), sharex=True)
    styles = {"(7)": "C0", "(8)": "C1", "(7)+(8)": "C2", "exact": "k"}
    # a running integral is zero at 1 kHz, so its curve starts at the second point
    for label, colour in styles.items():
        top.semilogx(data["freqs"], 10 * np.log10(data["densities"][label]), colour, label=label)
        integral = data["integrals"][label][1:]
        bottom.semilogx(data["freqs"][1:], 10 * np.log10(integral), colour, label=label)
    pick = np.unique(np.geomspace(1, len(data["spice_freqs"]), 40).astype(int) - 1)
    top.semilogx(data["spice_freqs"][pick], 10 * np.log10(data["spice_density"][pick]), "o",
                 mfc="none", color="C3", label="ngspice .noise")
    bottom.semilogx(data["spice_freqs"][pick][1:], 10 * np.log10(data["spice_integral"][pick][1:]), "o",
                    mfc="none", color="C3", label="ngspice .noise")
    bottom.axhline(noise.REVIEW_DB, color="0.5", ls=":", label="review, about -84 dB")
    for axis in (top, bottom):
        axis.axvline(edge_hz, color="0.5", ls="--")
        axis.grid(True, which="both", lw=0.3)
    top.set_ylabel("input-referred density (dB re 1 V²/Hz)")
    bottom.set_ylabel("integrated from 1 kHz (dB re 1 V²)")
    bottom.set_xlabel("frequency (Hz); dashed: the -3 dB edge")
    top.legend(loc="upper left")
    bottom.legend(loc="lower right")
    top.set_title("Resistor noise of one half, Table 1's scaled values, 27 C")
    figure.tight_layout()
    return plots.save_svg(figure, path, generator)


def _signed(value, digits=2):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def _paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), WIDTH, break_long_words=False, break_on_hyphens=False)


def _item(*sentences):
    return textwrap.fill(" ".join(sentences), WIDTH, initial_indent="- ", subsequent_indent="  ",
                         break_long_words=False, break_on_hyphens=False)


def render(result, plot_name):
    diff = result["differential"]
    design = result["design"]
    holds = "holds" if result["proof_holds"] else "is missed"
    lines = [
        "<!-- Generated by `make doc` (nilnotchkit noise --doc doc/noise.md) from the output of",
        "     `nilnotchkit noise --json` and two ngspice .noise runs. Edit the generator, not this file. -->",
        "",
        "# Resistor noise of the notch biquad",
        "",
        _paragraph(
            "\"Scaling for Optimum Dynamic Range and Noise-Power Tradeoff\" (the scaling review, section",
            "Design Examples) gives the input-referred noise of the biquad's resistors in its equations",
            "(7) and (8). `nilnotchkit.scaling.noise` writes both in lcapy. Beside them it computes the",
            "exact closed-loop noise of the same four resistors with ideal OTAs, from transfer functions",
            "that lcapy solves on a netlist of one half. ngspice .noise, on a study netlist that the",
            "engine writes, is the second simulation. You can print every figure below with",
            "`nilnotchkit noise --json`."),
        "",
        _paragraph(
            "The three figures are at Table 1's scaled values (the engine's own, from the review's rule)",
            f"and {result['temp_c']:g} C, integrated from 1 kHz to the -3 dB edge at",
            f"{result['f3db_hz'] / 1e6:.4f} MHz. Only the resistors are noisy, and the OTAs are ideal."),
        "",
        "## The three figures",
        "",
        "| circuit | (7)+(8) | exact closed loop | ngspice .noise |",
        "|---|---|---|---|",
        f"| one half | {result['eq7_eq8_db']:.2f} dB | {result['exact_db']:.2f} dB | {result['spice_db']:.2f} dB |",
        f"| differential | {diff['eq7_eq8_db']:.2f} dB | {diff['exact_db']:.2f} dB | {diff['spice_db']:.2f} dB |",
        "",
        _paragraph(
            "Each figure is in dB re 1 V^2. The differential noise is twice one half's: each half's",
            "resistors give the same differential output noise as they do in a single-ended half, and",
            "the two halves are uncorrelated. The differential ngspice run, on a netlist of both",
            f"halves, gives {diff['spice_over_half']:.6f} times the power of the run on one half."),
        "",
        "### Each equation against its exact counterpart",
        "",
        "| part | equation | exact | equation minus exact |",
        "|---|---|---|---|",
        f"| R1 and R2 at OA1's input | (7): {result['eq7_db']:.2f} dB | {result['exact_r1r2_db']:.2f} dB | "
        f"{_signed(result['eq7_minus_exact_db'])} dB |",
        f"| R3 and R4 at OA2's input | (8): {result['eq8_db']:.2f} dB | {result['exact_r3r4_db']:.2f} dB | "
        f"{_signed(result['eq8_minus_exact_db'])} dB |",
        f"| all four | (7)+(8): {result['eq7_eq8_db']:.2f} dB | {result['exact_db']:.2f} dB | "
        f"{_signed(result['eq7_eq8_minus_exact_db'])} dB |",
        "",
        _item(
            "Equation (7) refers the noise at OA1's input to the input through R1 alone. The signal",
            "also reaches the output through C1, and near the notch that path cancels it, so the exact",
            "density lies above (7) by 1/(1 - (f/f_notch)^2)^2, which grows towards the edge."),
        _item(
            "Equation (8) takes R3's and R4's noise current into R4 parallel CB and leaves out the",
            "outer loop through R2. Below f0/√2 that loop holds the output noise down, so (8) lies",
            "above the exact density there, and above f0/√2 it lies below. At low frequencies the",
            "exact density of R3 and R4 vanishes while (8) stays about as large as (7), so (7)+(8)",
            "lies about 3 dB above the exact density there."),
        "",
        "## The proof",
        "",
        _paragraph(
            f"ngspice over (7)+(8) is {result['proof_ratio']:.4f} as a power ratio. The bound is",
            f"{result['proof_bound']:.0%} either side of 1, so the proof {holds}. ngspice's figure is",
            f"{result['spice_over_exact']:.5f} times the exact one. The run uses a lin sweep of",
            f"{noise.SPICE_POINTS} points, so that it ends exactly on the edge, and its figure is",
            "ngspice's own inoise_total."),
        "",
        "## The review's figure",
        "",
        _paragraph(
            "The review gives \"around -84 dB\" at the -3 dB edge (section Design Examples). Here",
            f"(7)+(8) give {result['eq7_eq8_db']:.2f} dB, {_signed(result['eq7_eq8_minus_review_db'])} dB from it.",
            "The review states neither its temperature, nor its lower limit, nor whether its figure is",
            "for one half, so the difference is recorded here and not explained."),
        "",
        f"![Noise density and its integral from 1 kHz]({plot_name})",
        "",
        _paragraph(
            "The plot shows the density of each part and its running integral from 1 kHz, as in the",
            "review's Figure 8, with ngspice's spectrum as circles. Past the edge, the exact density",
            "and (8) rise towards the notch, where H(s) is zero."),
        "",
        "## Resistor-only DR at the corners",
        "",
        _paragraph(
            f"The design at y1 = {result['y1']:g} and y2 = {result['y2']:g}, drawn in whole units",
            "(doc/scaling.md), is taken to each corner of the specification with the kit's rppd and",
            "cap_cmim spreads and temperature coefficients. Each corner's noise is the exact",
            "closed-loop figure of one half at the corner's temperature, from 1 kHz to its own -3 dB",
            "edge. The DR is the full-scale power, 0.08 V^2, over the differential noise, which is",
            "twice one half's."),
        "",
        "| corner | temperature | rppd | cap_cmim | -3 dB edge | noise, one half | DR |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, dr in result["dr_resistor_db"].items():
        entry = result["dr_corners"][corner]
        lines.append(f"| {corner} | {entry['temp_c']:g} C | {entry['res']} | {entry['cap']} | "
                     f"{entry['f3db_hz'] / 1e6:.4f} MHz | {entry['noise_db']:.2f} dB | {dr:.2f} dB |")
    lines += [
        "",
        _paragraph(
            f"The worst corner is {result['dr_worst_corner']}, at {result['dr_worst_db']:.2f} dB. The dr row",
            f"of the specification asks for at least {result['dr_limit_db']:g} dB, so",
            f"{result['dr_budget_db']:.2f} dB is left there for the OTAs' noise and for raising the",
            "impedance level (first design review, DR4). At the typical corner, before rounding to",
            f"whole units, the design's DR is {design['dr_db']:.2f} dB."),
        "",
        "### Beside the plan's figures",
        "",
        _paragraph(
            "The plan gives the resistor-only DR at Table 1's level (section Budgets). The engine's",
            "figures below are at Table 1's scaled values, not rounded, with each corner's spreads."),
        "",
        "| corner | plan | engine |",
        "|---|---|---|",
    ]
    for corner, value in result["dr_table1_db"].items():
        plan = f"{PLAN_DR_DB[corner]:.1f} dB" if corner in PLAN_DR_DB else "not given"
        lines.append(f"| {corner} | {plan} | {value:.2f} dB |")
    lines.append("")
    return "\n".join(lines)


def write_doc(path, runs, y1=1.0, y2=1.0):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    result, spice = study(y1, y2, runs)
    table1, _ = engine.review_rule()
    plot_path = path.with_suffix(".svg")
    plot(plot_path, curves(table1, spice), result["f3db_hz"],
         f"`make doc` (nilnotchkit noise --doc {path})")
    path.write_text(render(result, plot_path.name))
    return path

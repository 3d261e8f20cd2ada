"""doc/optimise.md and doc/optimise.svg from the study's record, build/optimise/study.json"""

import json
import math
from pathlib import Path

from nilnotchkit import optimise, plots
from nilnotchkit.blocks import ota, point
from nilnotchkit.blocks.otadoc import caption as fill, markdown as table
from nilnotchkit.scaling import engine, noise, passives

ROOT = optimise.ROOT
RECORD = optimise.FOLDER / "study.json"
PAGE = ROOT / "doc" / "optimise.md"
PLOT = ROOT / "doc" / "optimise.svg"
GENERATOR = "nilnotchkit.optimise report (nilnotchkit/optimisedoc.py)"

# where each constraint is read, for the page
SOURCES = {
    "dr": ("noise bench, dr_db", "seven"),
    "depth": ("notch bench, depth_db", "seven"),
    "dc_gain": ("notch bench, dc_gain_db, against 20 log10(R2/R1) of the drawn values", "seven"),
    "passband": ("notch bench, passband_err_db", "seven"),
    "thd": ("thd_db of the thd, thd_3mhz, thd_cm_low and thd_cm_high decks, in their long forms",
            "ss_cold, ss_hot, rhigh_clow_hot"),
    "phase_margin": ("loops bench: dm_pm_deg, dm_pm_unloaded_deg, cm_pm_deg, cm_pm_unloaded_deg", "seven"),
    "f_notch": ("notch bench, f_notch_mhz", "seven"),
    "idle": ("the study's op of the notch (least of the four sinks) over 0.2 V times the load, R2 and R4 "
             "of the corner (DR17, DR18)", "seven"),
}


class ReportError(optimise.OptimiseError):
    pass


def load(path=RECORD):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"the study's record {path} is missing; run make optimise")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} can't be read: {error}") from None
    for key in ("trials", "kept", "hand", "seconds", "jobs", "cores", "fault_added_ma", "fault_idd_ma"):
        if key not in data:
            raise ReportError(f"{path} has no {key}")
    return data


def trial(data, number):
    for entry in data["trials"]:
        if entry["number"] == number:
            return entry
    raise ReportError(f"the study has no trial {number}")


def rescore(entry, stage, names):
    """The checks of a complete trial from its figures, as the study made them."""
    if entry["state"] != "COMPLETE" or not entry.get("figures"):
        raise ReportError(f"trial {entry['number']} is {entry['state']}, with no figures")
    return {check.name: check for check in optimise.checks(entry["figures"], stage, names)}


# ---- DR at one point by hand ---------------------------------------------------------

def half_noise(y1, y2, corner, root=ROOT):
    """The engine's resistor-only noise of one half, in V^2, at a corner, for whole units."""
    net, _ = engine.design(y1, y2)
    drawn = passives.drawn(net, units_path=Path(root) / "design" / "primitives.toml",
                           limits_path=Path(root) / "signoff" / "notch.limits.toml")
    at = drawn.corners[corner]
    return noise.integrate(at.net, at.corner.temp)["exact"]


def half_from_dr(dr_db):
    """One half's noise that a differential DR means."""
    return noise.FULL_SCALE_POWER_V2 / 10 ** (dr_db / 10) / 2


def dr_by_hand(resistors_kept, resistors_hand, dr_hand_db):
    """The kept point's DR from its resistors' noise and the OTAs' noise of the hand-sized point.

    The OTAs' noise power is the hand-sized point's total less its resistors': the study
    moves neither the input pair nor the loads, and y1 and y2 scale the resistors' noise,
    not the OTAs'. Returns (DR in dB, the OTAs' share of the hand-sized point's noise).
    """
    total = half_from_dr(dr_hand_db)
    otas = total - resistors_hand
    if not otas > 0:
        raise ReportError(f"the hand-sized point's noise {total:.4g} V^2 is not above its resistors' "
                          f"{resistors_hand:.4g} V^2")
    return noise.dr_db(resistors_kept + otas), otas / resistors_hand


# ---- the page ----------------------------------------------------------------------------

def words(values):
    """1, 2 or 3: a list as a sentence gives it."""
    texts = [str(value) for value in values]
    return texts[0] if len(texts) == 1 else ", ".join(texts[:-1]) + " or " + texts[-1]



def value_text(knob, value):
    return f"{value:.2f}" if not knob.whole else f"{int(value)}"


def plot(data, kept, path=PLOT):
    fig, axes = plots.figure()
    feasible, infeasible, failed = [], [], []
    for entry in data["trials"]:
        if entry["state"] != "COMPLETE":
            failed.append(entry["number"])
        elif all(value <= 0 for value in entry["constraints"].values()):
            feasible.append((entry["number"], entry["value"]))
        else:
            infeasible.append((entry["number"], entry["value"]))
    if feasible:
        axes.plot(*zip(*feasible), "o", color="tab:blue", label="meets every constraint")
        best, line = math.inf, []
        for number, value in sorted(feasible):
            best = min(best, value)
            line.append((number, best))
        axes.step(*zip(*line), where="post", color="tab:blue", linewidth=0.8, label="least so far")
    if infeasible:
        axes.plot(*zip(*infeasible), "o", mfc="none", color="tab:red", label="misses a constraint")
    if failed:
        top = max(value for _, value in feasible + infeasible) if feasible + infeasible else 1.0
        axes.plot(failed, [top] * len(failed), "x", color="black", label="run failed (not scored)")
    axes.plot([kept["number"]], [kept["value"]], "*", color="tab:green", markersize=12, label="kept")
    axes.set_xlabel("trial")
    axes.set_ylabel("supply current at the worst corner (mA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    return plots.save_svg(fig, path, GENERATOR)


def render(data, names, dr_check):
    kept, hand = trial(data, data["kept"]), trial(data, data["hand"])
    stage, _ = ota.stage(point.load(optimise.HAND))
    kept_checks, hand_checks = rescore(kept, stage, names), rescore(hand, stage, names)
    states = {}
    for entry in data["trials"]:
        states[entry["state"]] = states.get(entry["state"], 0) + 1
    feasible = sum(1 for entry in data["trials"] if entry["state"] == "COMPLETE"
                   and all(value <= 0 for value in entry["constraints"].values()))
    failed = [entry for entry in data["trials"] if entry["state"] != "COMPLETE"]
    minutes = data["seconds"] / 60

    sinks = sorted({int(entry["params"]["sink"]) for entry in failed})
    lines = [
        f"<!-- Generated by {GENERATOR} from build/optimise/study.json, which `make optimise` writes."
        " Edit the generator, not this page. -->",
        "",
        "# The Optuna study of the notch's design point",
        "",
        fill("Step 2, part (c) of the nilnotchkit architecture (Build order). nilnotchkit.optimise searches "
             "y1, y2 and three bias currents of the OTA that the hand-sized point design/hand.toml names "
             f"({stage}), to minimise the supply current at the worst of the seven corners. Each trial "
             "writes its design point in its own folder, draws the netlists with the writers of `make gds`, "
             "and runs the notch benches on them with the project's batch ngspice (one folder and one "
             "thread a run). The hand-sized point is the study's first trial."),
        "",
        "## The run",
        "",
        fill(f"`make optimise JOBS={data['jobs']}` on this machine ({data['cores']} cores, {data['jobs']} ngspice "
             "runs at once), from an empty "
             f"journal: {len(data['trials'])} trials in {minutes:.1f} minutes, asked in batches of "
             f"{optimise.BATCH} and told in ask order, Optuna's TPESampler with seed {optimise.SEED} and "
             f"{optimise.STARTUP} start-up trials. {feasible} trials meet every constraint, "
             f"{states.get('COMPLETE', 0) - feasible} miss one or more, and {len(failed)} failed in a run "
             "and were told to Optuna as failed, not scored (DR9). The kept trial, "
             f"{kept['number']}, was run again in fresh ngspice processes in build/optimise/kept, and "
             "every figure came out equal; a figure that differs would have ended the study."),
        "",
    ]
    if failed:
        lines += [fill("The failed trials and the first failed run of each; the loops bench voids a run "
                       "whose loop gain has the wrong DC sign (benches/loops.sp), and the sinks of these "
                       f"trials are {words(sinks)} fingers:"), ""]
    for entry in failed:
        lines.append(f"- trial {entry['number']}: {entry['reason'].replace(str(ROOT) + '/', '')}")
    if failed:
        lines.append("")

    lines += ["## Search space", ""]
    rows = []
    for knob in optimise.SPACE:
        rows.append([knob.name, f"{knob.low:g}", f"{knob.high:g}", f"{knob.step:g}",
                     value_text(knob, hand["params"][knob.name]), value_text(knob, kept["params"][knob.name]),
                     knob.about])
    lines += [table(["knob", "low", "high", "step", "hand-sized", "kept", "what it sets"], rows), ""]
    lines += [
        "The tails and the sink are whole fingers of the hand-sized devices, so every current is a",
        "mirror ratio of IBIAS; y1 and y2 go to the scaling engine, and the drawn values are whole",
        "rppd and cap_cmim units (DR5). The input pair stays pair_ota: the DR constraint holds at",
        "every trial without resizing it.",
        "",
        "## Constraints",
        "",
        "Every trial must hold each of these at the corners named; the worst figure over them is",
        "shown for the hand-sized and the kept trial.",
        "",
    ]
    rows = []
    for name, check in kept_checks.items():
        source, corners = SOURCES[name]
        other = hand_checks[name]
        rows.append([name, check.bound, corners, source, f"{other.worst:.4g} at {other.where}",
                     f"{check.worst:.4g} at {check.where}"])
    lines += [table(["constraint", "bound", "corners", "read from", "hand-sized", "kept"], rows), ""]
    lines += [
        "The idle figure is the least sink's idle over the full-scale DC current that one OA2 output",
        "sinks, 0.2 V over the 5 kOhm load and the corner's R2 and R4 (class AB: at least 1.25).",
        "The f_notch figure is the distance from 10 MHz as a share of it.",
        "",
        "## Trials",
        "",
        "![Supply current at the worst corner of each trial](optimise.svg)",
        "",
    ]
    rows = []
    for entry in data["trials"]:
        params = [value_text(knob, entry["params"][knob.name]) for knob in optimise.SPACE]
        if entry["state"] != "COMPLETE":
            rows.append([str(entry["number"]), *params, "", "failed"])
            continue
        misses = [name for name, value in entry["constraints"].items() if value > 0]
        rows.append([str(entry["number"]), *params, f"{entry['value']:.4f}", ", ".join(misses) or "none"])
    lines += [table(["trial", *[knob.name for knob in optimise.SPACE], "worst idd (mA)", "misses"], rows), ""]

    kept_idd = optimise.need(kept["figures"], "supply", "idd_ma", names)
    hand_idd = optimise.need(hand["figures"], "supply", "idd_ma", names)
    rows = [[name, f"{hand_idd[name]:.4f}", f"{kept_idd[name]:.4f}", f"{data['fault_idd_ma'][name]:.4f}",
             f"{data['fault_added_ma'][name]:.4f}"] for name in names]
    worst = max(kept_idd.values())
    lines += [
        "## The kept point against the hand-sized point",
        "",
        "Supply current of the whole notch at each corner, from the supply bench of each trial, and",
        "with the output-stage mirror fault of DR11 (each sink four times as wide in four times the",
        "fingers, as tests/faults/ota_mirror_4x.patch plants it) on the kept point, from the supply",
        "bench in build/optimise/fault:",
        "",
        table(["corner", "hand-sized (mA)", "kept (mA)", "kept with the fault (mA)", "the fault adds (mA)"], rows),
        "",
        f"The worst corner falls from {max(hand_idd.values()):.4f} mA to {worst:.4f} mA. Row idd_budget of",
        f"signoff/notch.toml is 1.25 times the kept point's worst, {1.25 * worst:.3f} mA (DR11).",
        "",
        "## DR at one point by hand",
        "",
    ]
    lines += dr_check
    lines.append("")
    return "\n".join(lines)


def dr_lines(data, names, root=ROOT):
    """The kept trial's worst-corner DR against the engine's resistor-only DR plus the OTAs'."""
    kept, hand = trial(data, data["kept"]), trial(data, data["hand"])
    drs = optimise.need(kept["figures"], "noise", "dr_db", names)
    corner, study_dr = optimise.least(drs)
    hand_dr = optimise.need(hand["figures"], "noise", "dr_db", [corner])[corner]
    resistors_kept = half_noise(kept["params"]["y1"], kept["params"]["y2"], corner, root)
    resistors_hand = half_noise(hand["params"]["y1"], hand["params"]["y2"], corner, root)
    estimate, share = dr_by_hand(resistors_kept, resistors_hand, hand_dr)
    return [fill(
        f"The kept trial's least DR is {study_dr:.2f} dB at {corner} (noise bench). The scaling engine's "
        f"resistor-only DR of the kept values at {corner}, in whole units with that corner's spreads and "
        f"temperature, is {noise.dr_db(resistors_kept):.2f} dB. The rest of the noise is taken from the "
        f"hand-sized trial at the same corner: its DR of {hand_dr:.2f} dB less its resistors' noise by the "
        f"engine, {100 * share:.0f} % of the resistors' power there, which is the OTAs' noise and whatever "
        "else the engine's ideal OTAs leave out. The study moves neither the input pair nor the loads, whose "
        "flicker noise dominates the OTAs', and y1 and y2 scale only the resistors' noise, so the estimate "
        f"is {estimate:.2f} dB against the study's {study_dr:.2f} dB, {study_dr - estimate:+.2f} dB apart. "
        "A tail that carries less current raises the input pair's thermal noise, which this estimate "
        "leaves out.")]


def write(record=RECORD, page=PAGE, plot_path=PLOT):
    data = load(record)
    names = list(optimise.corners())
    kept = trial(data, data["kept"])
    plot(data, kept, plot_path)
    Path(page).write_text(render(data, names, dr_lines(data, names)))
    return page

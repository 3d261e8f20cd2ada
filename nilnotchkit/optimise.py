"""Step 2, part (c): the Optuna search over y1, y2 and the OTA's bias currents

The study starts from the hand-sized design point, design/hand.toml, and searches the
scaling engine's impedance factors y1 and y2 and three bias currents of the OTA that
it names, each set by a whole number of mirror fingers from IBIAS: the first-stage
tail, the CMFB tail and the output stage's sinks. Each trial writes a design point in
its own folder, draws its netlists with the same writers as `make gds`, and runs the
notch benches on them with the project's batch ngspice (one folder a run, one thread
a run) at the corners each constraint names. The objective is the supply current at
the worst of the seven corners; a trial that breaks a constraint is kept by Optuna as
infeasible, and a trial whose run fails is told as failed and never scored (DR9).

Candidates are asked in batches of a fixed size and told in ask order, so the study
does not depend on how many runs share the cores. The kept trial is run again in a
fresh folder, and any figure that differs ends the study with an error. The study
then writes design/notch.toml from the hand-sized point with the kept trial's values.
"""

import json
import math
import os
import re
import shutil
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nilnotchkit import sim
from nilnotchkit.blocks import benches, build, ota, point, variants
from nilnotchkit.scaling import network

ROOT = Path(__file__).resolve().parents[1]
HAND = ROOT / "design" / "hand.toml"
POINT = ROOT / "design" / "notch.toml"
LIMITS = ROOT / "signoff" / "notch.limits.toml"
FOLDER = ROOT / "build" / "optimise"
COPIED = ("design/primitives.toml", "signoff/notch.limits.toml")

STUDY = "notch"
SEED = 1225
TRIALS = 40
BATCH = 8
STARTUP = 16


class OptimiseError(RuntimeError):
    pass


# ---- the search space --------------------------------------------------------------

@dataclass(frozen=True)
class Knob:
    name: str
    low: float
    high: float
    step: float
    about: str

    @property
    def whole(self):
        return float(self.step).is_integer() and float(self.low).is_integer()


SPACE = (
    Knob("y1", 0.6, 1.6, 0.05, "impedance factor at OA1's input (R1, R2, CA), [notch] y1"),
    Knob("y2", 0.6, 1.6, 0.05, "impedance factor at OA2's input (R3, R4, CB, C1), [notch] y2"),
    Knob("tail", 8, 24, 1, "first-stage tail, in fingers of the hand-sized tail's width and length, [ota] tail"),
    Knob("cmfb_tail", 4, 12, 1, "CMFB tail, in fingers of the hand-sized CMFB tail; the CMFB load diodes "
                                "follow, so that they carry the first-stage loads' current density"),
    Knob("sink", 5, 14, 1, "each output-stage sink, in fingers of the hand-sized sink of the stage that "
                           "the design point names, [ota.STAGE] sink"),
)


def suggest(trial):
    """The trial's values, on each knob's grid."""
    values = {}
    for knob in SPACE:
        if knob.whole:
            values[knob.name] = trial.suggest_int(knob.name, int(knob.low), int(knob.high), step=int(knob.step))
        else:
            value = trial.suggest_float(knob.name, knob.low, knob.high, step=knob.step)
            values[knob.name] = round(value, 6)
    return values


def check_values(values):
    """Refuse values that miss a knob, name another, or lie off its grid or range."""
    if set(values) != {knob.name for knob in SPACE}:
        raise OptimiseError(f"the values name {sorted(values)}, not the knobs {[k.name for k in SPACE]}")
    for knob in SPACE:
        value = values[knob.name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OptimiseError(f"{knob.name} = {value!r} is not a number")
        steps = (value - knob.low) / knob.step
        if not knob.low - 1e-9 <= value <= knob.high + 1e-9 or abs(steps - round(steps)) > 1e-6:
            raise OptimiseError(f"{knob.name} = {value} is not on the grid {knob.low:g} to {knob.high:g} "
                                f"in steps of {knob.step:g}")
    return values


# ---- the design point's text ----------------------------------------------------

_TABLE = re.compile(r"^\[([\w.]+)\]\s*$")


def set_line(text, table, key, value):
    """text with the one line 'key = ...' of [table] set to value."""
    lines = text.split("\n")
    current, hits = None, []
    for number, line in enumerate(lines):
        match = _TABLE.match(line)
        if match:
            current = match.group(1)
        elif current == table and re.match(rf"{re.escape(key)}\s*=", line):
            hits.append(number)
    if len(hits) != 1:
        raise OptimiseError(f"[{table}] has {len(hits)} lines of {key}, not one")
    lines[hits[0]] = f"{key} = {value}"
    return "\n".join(lines)


def number_text(value):
    """A number as the design point writes it: at most three decimals, and one at least."""
    text = f"{round(value, 3):.3f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def size_text(w_um, l_um, ng):
    return f"{{w_um = {number_text(w_um)}, l_um = {number_text(l_um)}, ng = {ng}}}"


def fingers(design, table, key):
    """A device's width per finger, length and fingers from a design point's table."""
    entry = design
    for part in table.split("."):
        entry = point.table(entry, part)
    w, l, ng = point.device(entry, key, table)
    return w / ng, l, ng


def sizes(hand, values):
    """The devices that the values set: {(table, key): (w_um, l_um, ng)}."""
    stage, _ = ota.stage(hand)
    where = f"ota.{stage}"
    tail_w, tail_l, _ = fingers(hand, "ota", "tail")
    cmfb_w, cmfb_l, _ = fingers(hand, "ota", "cmfb_tail")
    sink_w, sink_l, _ = fingers(hand, where, "sink")
    load_w, load_l, load_ng = point.device(hand["ota"], "load", "ota")
    # each CMFB load diode carries half the CMFB tail and each first-stage load half the
    # tail, so the diode is the load times cmfb_tail / tail; the mirror then balances
    tail, cmfb, sink = int(values["tail"]), int(values["cmfb_tail"]), int(values["sink"])
    diode_w = round(load_w * cmfb / tail, 2)
    diode_ng = max(1, round(load_ng * diode_w / load_w))
    return {
        ("ota", "tail"): (tail_w * tail, tail_l, tail),
        ("ota", "cmfb_tail"): (cmfb_w * cmfb, cmfb_l, cmfb),
        ("ota", "cmfb_load"): (diode_w, load_l, diode_ng),
        (where, "sink"): (sink_w * sink, sink_l, sink),
    }


def point_text(hand_text, values, header=None, figures=None):
    """The design point for the values, from the hand-sized point's text.

    header replaces the hand-sized point's first comment lines; figures, a dict of
    {table: {key: number}}, is added at the end as [study.TABLE] tables.
    """
    check_values(values)
    hand = tomllib.loads(hand_text)
    text = set_line(hand_text, "notch", "y1", number_text(values["y1"]))
    text = set_line(text, "notch", "y2", number_text(values["y2"]))
    for (table, key), size in sizes(hand, values).items():
        text = set_line(text, table, key, size_text(*size))
    if header is not None:
        body = text.split("\n")
        first = next(k for k, line in enumerate(body) if line.strip() and not line.startswith("#"))
        text = "\n".join(header + [""] + body[first:])
    if figures:
        blocks = []
        for table, entries in figures.items():
            blocks += ["", f"[study.{table}]"] + [f'"{key}" = {value!r}' for key, value in entries.items()]
        text = text.rstrip("\n") + "\n" + "\n".join(blocks) + "\n"
    tomllib.loads(text)
    return text


# ---- the runs of one candidate -------------------------------------------------------

ALL = "all"
THD_CORNERS = ("ss_cold", "ss_hot", "rhigh_clow_hot")
TT = ("tt",)

# The study runs the slow decks' long forms, so that CI's check of the committed point
# at tt reads the same notch sweep that the study read.
FORM = "long"

# the op of the notch with the supply bench's harness, printing each sink's drain current
IDLE_DECK = """\
* idle: each OTA's output-stage sinks at the PD-low operating point, written by nilnotchkit.optimise
.param vdd = 1.2
Vdd vdd 0 dc {vdd}
Vpd pd 0 dc 0
Ecopy copy 0 vocm 0 1
Vinp inp copy dc 0
Vinn inn copy dc 0
Rlp outp copy 5k
Clp outp copy 2p
Rln outn copy 5k
Cln outn copy 2p
Xdut vdd 0 pd inp inn outp outn vocm notch
.control
op
let sink1p_ua = abs(@n.xdut.xoa1.xm7p.nsg13_lv_nmos[ids]) * 1e6
let sink1n_ua = abs(@n.xdut.xoa1.xm7n.nsg13_lv_nmos[ids]) * 1e6
let sink2p_ua = abs(@n.xdut.xoa2.xm7p.nsg13_lv_nmos[ids]) * 1e6
let sink2n_ua = abs(@n.xdut.xoa2.xm7n.nsg13_lv_nmos[ids]) * 1e6
print sink1p_ua sink1n_ua sink2p_ua sink2n_ua
.endc
.end
"""

# each run: its deck (a committed bench, or loops and idle as written here), the
# figures read from its log, and its corners; the slowest first, so that a batch ends
# together
@dataclass(frozen=True)
class Run:
    bench: str
    figures: tuple
    corners: object


RUNS = (
    Run("thd", ("thd_db",), THD_CORNERS),
    Run("thd_3mhz", ("thd_db",), THD_CORNERS),
    Run("thd_cm_low", ("thd_db",), THD_CORNERS),
    Run("thd_cm_high", ("thd_db",), THD_CORNERS),
    Run("loops", ("dm_pm_deg", "dm_pm_unloaded_deg", "cm_pm_deg", "cm_pm_unloaded_deg"), ALL),
    Run("notch", ("dc_gain_db", "depth_db", "f_notch_mhz", "passband_err_db"), ALL),
    Run("noise", ("dr_db",), ALL),
    Run("supply", ("idd_ma",), ALL),
    Run("idle", ("sink1p_ua", "sink1n_ua", "sink2p_ua", "sink2n_ua"), ALL),
)


# the thd decks that the THD constraint pools, one case a deck
THD_BENCHES = ("thd", "thd_3mhz", "thd_cm_low", "thd_cm_high")


def corners(path=LIMITS):
    """The specification's corners in its order, each with its process, spreads, temperature and supply."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise OptimiseError(f"the corners can't be read from {path}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        name = entry.get("name")
        if not isinstance(name, str) or name in found:
            raise OptimiseError(f"{path}: a corner has no name, or a name twice: {name!r}")
        found[name] = entry
    if not found:
        raise OptimiseError(f"{path} names no corners")
    for name in THD_CORNERS + TT:
        if name not in found:
            raise OptimiseError(f"{path} has no corner {name}")
    return found


def deck(body, cells, corner):
    """A bench at one corner: the corner's models, the cells, the bench without its title,
    and the corner's supply last, so that it wins over the bench's default."""
    header = sim.corner_header(f"* {corner['name']}, written by nilnotchkit.optimise",
                               corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
                               corner["temp"], corner["vdd"])
    lines = body.rstrip("\n").split("\n")[1:]
    if not lines or lines[-1].strip().lower() != ".end":
        raise OptimiseError("a bench deck does not end in .end")
    return "\n".join([header + cells, *lines[:-1], f".param vdd={corner['vdd']:g}", ".end", ""])


def prepare(folder, text, root=ROOT):
    """A trial's folder: its design point, the unit sizes and corners, its netlists and loops deck."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    for part in COPIED:
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(Path(root) / part, folder / part)
    (folder / "design" / "notch.toml").write_text(text)

    # draw the trial's capacitors in the units that the engine picks for its y1 and y2
    benches.fit_units(folder)
    paths = build.netlists(folder)
    benches.write(folder, folder / "loops.sp")
    cells = {path.stem: path.read_text() for path in paths}
    return folder, cells


def model_figures(folder, stage):
    """What the engine gives for the trial's drawn values at each corner: the DC gain and
    the current that the output stage's rule asks for."""
    drawn = benches.drawn(folder)
    figures = {}
    for name, at in drawn.corners.items():
        figures[f"model/{name}/dc_gain_db"] = 20 * math.log10(abs(network.dc_gain(at.net)))
        if stage == "class_ab":
            figures[f"model/{name}/demand_ua"] = variants.full_scale_dc_ua(at.net)
        else:
            _, _, oa2 = network.output_currents(at.net, network.band())
            figures[f"model/{name}/demand_ua"] = float(max(oa2)) * 1e6
    return figures


def jobs_of(candidates, folder, only=None, root=ROOT, names=None):
    """Every run of every candidate: (candidate index, run, corner, deck, run folder).

    only, if given, is a tuple of corners that every run is held to, and names, if
    given, the benches that run.
    """
    all_corners = corners(Path(root) / "signoff" / "notch.limits.toml")
    work, models = [], []
    for index, (label, text) in enumerate(candidates):
        place, cells = prepare(Path(folder) / label, text, root)
        stage, _ = ota.stage(point.load(place / "design" / "notch.toml"))
        models.append(model_figures(place, stage))
        chain = "\n".join([cells["bias"], cells["ota"], cells["notch"]])
        for run in RUNS:
            if names is not None and run.bench not in names:
                continue
            names_at = list(all_corners) if run.corners == ALL else list(run.corners)
            if only is not None:
                names_at = [name for name in names_at if name in only]
            if run.bench == "loops":
                body, used = (place / "loops.sp").read_text(), cells["ota"]
            elif run.bench == "idle":
                body, used = IDLE_DECK, chain
            else:
                body, used = (Path(root) / "benches" / f"{run.bench}.sp").read_text(), chain
            for name in names_at:
                work.append((index, run, name, deck(body, used, all_corners[name]), place / "runs" / run.bench / name))
    return work, models


def evaluate(candidates, folder, jobs=1, only=None, root=ROOT, names=None):
    """Run every candidate's benches; for each, its flat figures or the reason it failed.

    candidates is a list of (label, design point text); figures are keyed
    'bench/corner/name'. Runs share jobs threads, each running one ngspice process.
    """
    work, models = jobs_of(candidates, folder, only, root, names)
    outcomes = [{"figures": dict(models[k]), "error": None} for k in range(len(candidates))]

    def one(item):
        index, run, name, text, place = item
        try:
            found = sim.read_figures(sim.run(text, place, form=FORM), list(run.figures))
        except sim.SimError as error:
            return index, run, name, None, str(error)
        return index, run, name, found, None

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(one, work))
    for index, run, name, found, error in done:
        outcome = outcomes[index]
        if error is not None:
            outcome["error"] = outcome["error"] or f"{run.bench} at {name}: {error}"
            continue
        for key, value in found.items():
            outcome["figures"][f"{run.bench}/{name}/{key}"] = value
    return outcomes


# ---- the constraints ------------------------------------------------------------------

DR_MIN_DB = 67.5
DEPTH_MIN_DB = 30.0
GAIN_TOLERANCE_DB = 1.0
PASSBAND_MAX_DB = 0.7
THD_MAX_DB = -53.0
PM_MIN_DEG = 50.0
NOTCH_HZ_MHZ = 10.0
NOTCH_WINDOW = 0.25
IDLE_SHARE = {"class_ab": variants.IDLE_SHARE, "class_a": 2.0}


@dataclass(frozen=True)
class Check:
    name: str
    bound: str
    worst: float
    where: str
    # at most zero when met: in the bound's unit, and in percent for the two ratios, so
    # that TPE's sum over an infeasible trial's violations weighs them alike
    violation: float

    @property
    def met(self):
        return self.violation <= 0


def table_of(figures, bench, name):
    """{corner: value} of one figure, in the order the figures hold them."""
    found = {}
    for key, value in figures.items():
        parts = key.split("/")
        if len(parts) != 3:
            raise OptimiseError(f"the figure {key!r} is not bench/corner/name")
        if parts[0] == bench and parts[2] == name:
            found[parts[1]] = value
    return found


def least(values):
    """(corner, value) of the least value; the first such corner on a tie."""
    if not values:
        raise OptimiseError("no value to take the least of")
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]


def greatest(values):
    if not values:
        raise OptimiseError("no value to take the greatest of")
    corner = max(values, key=lambda name: values[name])
    return corner, values[corner]


def need(figures, bench, name, names):
    """A figure at each of the named corners, or an error naming the first one missing."""
    found = table_of(figures, bench, name)
    missing = [corner for corner in names if corner not in found]
    if missing:
        raise OptimiseError(f"{bench} printed no {name} at {', '.join(missing)}")
    return {corner: found[corner] for corner in names}


def pooled(figures, benches, names):
    """Every figure that the benches' runs read, at each named corner: {'corner bench figure': value}."""
    found = {}
    for bench in (benches,) if isinstance(benches, str) else benches:
        run = next(run for run in RUNS if run.bench == bench)
        for name in run.figures:
            for corner, value in need(figures, bench, name, names).items():
                found[f"{corner} {bench} {name}"] = value
    return found


def checks(figures, stage, names):
    """Every constraint of the study on a candidate's figures at the named corners."""
    if stage not in IDLE_SHARE:
        raise OptimiseError(f"{stage!r} is not an output stage")
    thd_names = [name for name in THD_CORNERS if name in names]
    found = []

    corner, value = least(need(figures, "noise", "dr_db", names))
    found.append(Check("dr", f"at least {DR_MIN_DB:g} dB", value, corner, DR_MIN_DB - value))

    corner, value = least(need(figures, "notch", "depth_db", names))
    found.append(Check("depth", f"at least {DEPTH_MIN_DB:g} dB", value, corner, DEPTH_MIN_DB - value))

    gain = need(figures, "notch", "dc_gain_db", names)
    model = need(figures, "model", "dc_gain_db", names)
    corner, value = greatest({name: abs(gain[name] - model[name]) for name in names})
    found.append(Check("dc_gain", f"within {GAIN_TOLERANCE_DB:g} dB of the model", value, corner,
                       value - GAIN_TOLERANCE_DB))

    corner, value = greatest(need(figures, "notch", "passband_err_db", names))
    found.append(Check("passband", f"at most {PASSBAND_MAX_DB:g} dB", value, corner, value - PASSBAND_MAX_DB))

    if thd_names:
        where, value = greatest(pooled(figures, THD_BENCHES, thd_names))
        found.append(Check("thd", f"at most {THD_MAX_DB:g} dB", value, where, value - THD_MAX_DB))

    where, value = least(pooled(figures, "loops", names))
    found.append(Check("phase_margin", f"at least {PM_MIN_DEG:g} deg", value, where, PM_MIN_DEG - value))

    offsets = {corner: abs(value / NOTCH_HZ_MHZ - 1)
               for corner, value in need(figures, "notch", "f_notch_mhz", names).items()}
    corner, value = greatest(offsets)
    found.append(Check("f_notch", f"within {100 * NOTCH_WINDOW:g} % of {NOTCH_HZ_MHZ:g} MHz", value, corner,
                       100 * (value - NOTCH_WINDOW)))

    demand = need(figures, "model", "demand_ua", names)
    shares = {}
    for name in names:
        idle = min(need(figures, "idle", sink, [name])[name]
                   for sink in ("sink1p_ua", "sink1n_ua", "sink2p_ua", "sink2n_ua"))
        shares[name] = idle / demand[name]
    corner, value = least(shares)
    share = IDLE_SHARE[stage]
    found.append(Check("idle", f"each sink at least {share:g} times its demand", value, corner,
                       100 * (share - value)))
    return found


def objective(figures, names):
    """The supply current at the worst corner, in mA, and that corner."""
    corner, value = greatest(need(figures, "supply", "idd_ma", names))
    return value, corner


# ---- the study ------------------------------------------------------------------------

def storage_of(url, folder=FOLDER):
    """An Optuna storage: the journal file in folder, or the RDB that url names."""
    import optuna
    from optuna.storages.journal import JournalFileBackend

    if url:
        return optuna.storages.RDBStorage(url)
    Path(folder).mkdir(parents=True, exist_ok=True)
    return optuna.storages.JournalStorage(JournalFileBackend(str(Path(folder) / "study.journal")))


def hand_values(hand):
    """The hand-sized point as knob values, which must lie on the grid."""
    stage, _ = ota.stage(hand)
    values = {
        "y1": point.number(hand["notch"], "y1", "notch"),
        "y2": point.number(hand["notch"], "y2", "notch"),
        "tail": fingers(hand, "ota", "tail")[2],
        "cmfb_tail": fingers(hand, "ota", "cmfb_tail")[2],
        "sink": fingers(hand, f"ota.{stage}", "sink")[2],
    }
    return check_values(values)


def ngspice_evaluator(folder, jobs, stage):
    """The study's evaluator: each batch runs in folder/batch_N with jobs threads."""
    hand_text = HAND.read_text()
    all_names = list(corners())

    def run(batch, numbered):
        candidates = [(f"trial_{number:04d}", point_text(hand_text, values)) for number, values in numbered]
        outcomes = evaluate(candidates, Path(folder) / f"batch_{batch:03d}", jobs)
        return [score(outcome, stage, all_names) for outcome in outcomes]
    return run


def score(outcome, stage, names):
    """An outcome with its checks and objective, or its error if a figure is missing."""
    if outcome["error"] is None:
        try:
            outcome["checks"] = checks(outcome["figures"], stage, names)
            outcome["value"], outcome["worst"] = objective(outcome["figures"], names)
        except OptimiseError as error:
            outcome["error"] = str(error)
    return outcome


def run_study(evaluator, trials=TRIALS, seed=SEED, batch=BATCH, storage=None, name=STUDY,
              start=None, fresh=True, worker="main", folder=FOLDER, log=print):
    """Ask trials in batches of batch, evaluate each batch, tell them in ask order."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if trials < 1 or batch < 1:
        raise OptimiseError("a study needs at least one trial and a batch of one or more")
    if fresh and storage is None:
        journal = Path(folder) / "study.journal"
        if journal.exists():
            journal.unlink()
    # TPE reads each trial's constraints, set below, and ranks an infeasible trial by the
    # sum of its violations
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=STARTUP)
    study = optuna.create_study(study_name=name, storage=storage_of(storage, folder), sampler=sampler,
                                direction="minimize", load_if_exists=not fresh)
    if start is not None:
        study.enqueue_trial(start)
    told, number = 0, 0
    while told < trials:
        asked = [study.ask() for _ in range(min(batch, trials - told))]
        numbered = [(trial.number, suggest(trial)) for trial in asked]
        outcomes = evaluator(number, numbered)
        if len(outcomes) != len(asked):
            raise OptimiseError(f"the evaluator gave {len(outcomes)} outcomes for {len(asked)} trials")
        for trial, (_, values), outcome in zip(asked, numbered, outcomes):
            trial.set_user_attr("worker", worker)
            if outcome["error"] is not None:
                trial.set_user_attr("reason", outcome["error"])
                study.tell(trial, state=optuna.trial.TrialState.FAIL)
                log(f"trial {trial.number}: {values} failed: {outcome['error']}")
                continue
            trial.set_user_attr("figures", outcome["figures"])
            for check in outcome["checks"]:
                trial.set_constraint(check.name, check.violation)
            study.tell(trial, outcome["value"])
            unmet = [check.name for check in outcome["checks"] if not check.met]
            log(f"trial {trial.number}: {values} worst idd {outcome['value']:.4f} mA at {outcome['worst']}"
                + (f"; misses {', '.join(unmet)}" if unmet else "; meets every constraint"))
        told += len(asked)
        number += 1
    return study


def kept(study):
    """The complete trial that meets every constraint with the least objective, the first on a tie."""
    import optuna

    best = None
    for trial in study.get_trials(deepcopy=False, states=(optuna.trial.TrialState.COMPLETE,)):
        if not trial.constraints or any(value > 0 for value in trial.constraints.values()):
            continue
        if best is None or trial.value < best.value:
            best = trial
    if best is None:
        raise OptimiseError("no trial of the study meets every constraint")
    return best


def compare(first, second, where):
    """Refuse two sets of figures that differ in any name or value."""
    if set(first) != set(second):
        raise OptimiseError(f"{where}: the runs print different figures: {sorted(set(first) ^ set(second))}")
    differ = [key for key in first if first[key] != second[key]]
    if differ:
        shown = ", ".join(f"{key} {first[key]!r} against {second[key]!r}" for key in differ[:5])
        raise OptimiseError(f"{where}: {len(differ)} figures differ: {shown}")


# ---- the kept point and its hand-over ------------------------------------------------

FAULT_FACTOR = 4


def fault_text(text):
    """A design point's text with each output-stage sink four times as wide, in four
    times the fingers: the mirror fault of DR11, as tests/faults/ota_mirror_4x.patch plants it."""
    design = tomllib.loads(text)
    stage, _ = ota.stage(design)
    w, l, ng = point.device(design["ota"][stage], "sink", f"ota.{stage}")
    return set_line(text, f"ota.{stage}", "sink", size_text(w * FAULT_FACTOR, l, ng * FAULT_FACTOR))


def fault_current(text, folder, jobs, names):
    """The supply current that the mirror fault adds at each corner, from the supply bench."""
    outcomes = evaluate([("point", text), ("fault", fault_text(text))], folder, jobs, names=("supply",))
    for label, outcome in zip(("point", "fault"), outcomes):
        if outcome["error"] is not None:
            raise OptimiseError(f"the fault's supply run of the {label} failed: {outcome['error']}")
    base = need(outcomes[0]["figures"], "supply", "idd_ma", names)
    fault = need(outcomes[1]["figures"], "supply", "idd_ma", names)
    return {name: fault[name] - base[name] for name in names}, fault


def header_lines(seed, trials, batch, number, version):
    return [
        "# Notch design point, written by nilnotchkit.optimise (`make optimise`); do not edit",
        f"# it by hand. Made by the Optuna {version} study \"{STUDY}\": TPESampler with seed {seed}",
        f"# and {STARTUP} start-up trials, each trial's constraints set on it, {trials} trials asked",
        f"# in batches of {batch} and told in ask order; kept trial {number}. The base is the",
        "# hand-sized point design/hand.toml, whose comments below describe its own values; the",
        "# study sets [notch] y1 and y2, [ota] tail, cmfb_tail and cmfb_load, and the sink.",
        "# The kept trial's figures at tt close this file, for CI to compare.",
        "# A hand edit names its reason here.",
    ]


def at_tt(figures):
    """The kept trial's figures at tt, by bench, for the design point's [study] tables."""
    found = {}
    for key, value in figures.items():
        bench, corner, name = key.split("/")
        if corner == "tt" and bench in CHECKED:
            found.setdefault(bench, {})[name] = value
    return dict(sorted(found.items()))


def record(study, chosen, seconds, fault, fault_idd, jobs, hand_number=0):
    """The study as a plain dict, for build/optimise/study.json and doc/optimise.md."""
    trials = []
    for trial in study.get_trials(deepcopy=False):
        trials.append({
            "number": trial.number, "state": trial.state.name, "params": trial.params,
            "value": trial.value, "worker": trial.user_attrs.get("worker"),
            "reason": trial.user_attrs.get("reason"),
            "constraints": trial.constraints,
            "figures": trial.user_attrs.get("figures"),
        })
    return {"study": STUDY, "seconds": seconds, "jobs": jobs, "cores": os.cpu_count(),
            "kept": chosen.number, "hand": hand_number,
            "fault_added_ma": fault, "fault_idd_ma": fault_idd, "trials": trials}


def main_study(trials=TRIALS, seed=SEED, batch=BATCH, jobs=1, storage=None, folder=FOLDER,
               point_path=POINT, hand_path=HAND, log=print):
    """The whole study: search, re-run the kept trial, and write the design point."""
    import optuna

    started = time.monotonic()
    folder = Path(folder)
    hand_text = Path(hand_path).read_text()
    hand = tomllib.loads(hand_text)
    stage, _ = ota.stage(hand)
    names = list(corners())
    evaluator = ngspice_evaluator(folder, jobs, stage)
    study = run_study(evaluator, trials, seed, batch, storage, start=hand_values(hand), folder=folder, log=log)
    chosen = kept(study)
    values = {knob.name: chosen.params[knob.name] for knob in SPACE}
    log(f"kept trial {chosen.number}: {values}, worst idd {chosen.value:.4f} mA; running it again")

    # the kept trial again, in a fresh folder and fresh ngspice processes
    again = score(evaluate([("kept", point_text(hand_text, values))], folder / "kept", jobs)[0], stage, names)
    if again["error"] is not None:
        raise OptimiseError(f"the kept trial's second run failed: {again['error']}")
    compare(chosen.user_attrs["figures"], again["figures"], f"kept trial {chosen.number} run again")

    text = point_text(hand_text, values)
    fault, fault_idd = fault_current(text, folder / "fault", jobs, names)
    header = header_lines(seed, trials, batch, chosen.number, optuna.__version__)
    Path(point_path).write_text(point_text(hand_text, values, header, at_tt(again["figures"])))
    data = record(study, chosen, time.monotonic() - started, fault, fault_idd, jobs)
    (folder / "study.json").write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    log(f"wrote {point_path} and {folder / 'study.json'}")
    return data


# ---- CI's check of the committed point ------------------------------------------------

# the study's figures are compared with a run on another machine, whose libm may round
# differently, so within a relative 1e-4 (0.01 %, about 1 mdB)
RELATIVE = 1e-4
CHECKED = ("loops", "notch", "noise", "supply", "idle")


def committed_figures(path=POINT):
    """The [study.BENCH] tables of the committed design point, as bench/tt/name figures."""
    design = point.load(path)
    tables = design.get("study")
    if not isinstance(tables, dict) or not tables:
        raise OptimiseError(f"{path} holds no [study] tables")
    found = {}
    for bench, entries in tables.items():
        if not isinstance(entries, dict) or not entries:
            raise OptimiseError(f"{path}: [study.{bench}] is not a table of figures")
        for name, value in entries.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise OptimiseError(f"{path}: [study.{bench}] {name} = {value!r} is not a number")
            found[f"{bench}/tt/{name}"] = float(value)
    return found


def agree(committed, measured, relative=RELATIVE):
    """Names of figures that are missing on either side or differ by more than relative."""
    wrong = sorted(set(committed) ^ set(measured))
    for key in sorted(set(committed) & set(measured)):
        a, b = committed[key], measured[key]
        if abs(a - b) > relative * max(abs(a), abs(b), 1e-12):
            wrong.append(key)
    return wrong


def check_committed(folder, jobs=1, path=POINT, root=ROOT):
    """Run the committed point's benches at tt (THD is held at the slow corners only) and
    compare every figure with the study's."""
    committed = committed_figures(path)
    outcome = evaluate([("committed", Path(path).read_text())], folder, jobs, only=TT, root=root, names=CHECKED)[0]
    if outcome["error"] is not None:
        raise OptimiseError(f"the committed point's run at tt failed: {outcome['error']}")
    measured = {key: value for key, value in outcome["figures"].items()
                if key.split("/")[0] in CHECKED and key.split("/")[1] == "tt"}
    return committed, measured, agree(committed, measured)


REQUOTE_NOTE = [
    "# Hand edit: the [study] figures at tt below were requoted by `python -m nilnotchkit.optimise",
    "# requote` from a fresh run of this point's benches, after its capacitors were redrawn in",
    "# fewer MIM units (design review DR28) and again after the wake-up mend of design review",
    "# ST1. The kept values are the study's.",
]


def requoted_text(text, measured):
    """The design point's text with each [study] figure set from measured and the note added once."""
    lines = text.split("\n")
    for key, value in measured.items():
        bench, _, name = key.split("/")
        tables = [k for k, line in enumerate(lines) if line.strip() == f"[study.{bench}]"]
        if len(tables) != 1:
            raise OptimiseError(f"the design point has {len(tables)} [study.{bench}] tables, not one")
        rows = [k for k in range(tables[0] + 1, len(lines)) if lines[k].startswith(f'"{name}" = ')]
        if not rows:
            raise OptimiseError(f"[study.{bench}] has no {name}")
        lines[rows[0]] = f'"{name}" = {float(f"{value:.7g}")!r}'
    if REQUOTE_NOTE[0] not in lines:
        last = next(k for k, line in enumerate(lines) if not line.startswith("#"))
        lines[last:last] = REQUOTE_NOTE
    text = "\n".join(lines)
    tomllib.loads(text)
    return text


def requote(folder, jobs=1, path=POINT, root=ROOT):
    """Rewrite the committed point's [study] figures from a fresh run at tt."""
    path = Path(path)
    committed, measured, _ = check_committed(folder, jobs, path, root)
    if set(committed) != set(measured):
        raise OptimiseError(f"the fresh run gives {sorted(set(measured) ^ set(committed))} unlike the study")
    path.write_text(requoted_text(path.read_text(), measured))
    return path


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="python -m nilnotchkit.optimise", description=__doc__.split("\n")[0])
    parser.add_argument("command", nargs="?", choices=("study", "join", "report", "requote"), default="study",
                        help="study: the whole study from scratch, its re-run and design/notch.toml; "
                             "join: add trials to a shared study at --storage and write nothing else; "
                             "report: doc/optimise.md from build/optimise/study.json; "
                             "requote: the committed point's [study] figures from a fresh run at tt")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--batch", type=int, default=BATCH)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--storage", default=None, help="an Optuna RDB URL; the journal file by default")
    parser.add_argument("--name", default=STUDY, help="the study's name in the storage")
    parser.add_argument("--worker", default="main", help="this process's name in each trial it runs")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    args = parser.parse_args(argv)
    if args.command == "report":
        from nilnotchkit import optimisedoc
        print(f"wrote {optimisedoc.write()}")
    elif args.command == "requote":
        print(f"wrote {requote(args.folder / 'requote', args.jobs)}")
    elif args.command == "join":
        if not args.storage:
            parser.error("join needs --storage, the URL of the shared study")
        stage, _ = ota.stage(point.load(HAND))
        evaluator = ngspice_evaluator(args.folder / args.worker, args.jobs, stage)
        run_study(evaluator, args.trials, args.seed, args.batch, args.storage, args.name,
                  fresh=False, worker=args.worker, folder=args.folder)
    else:
        main_study(args.trials, args.seed, args.batch, args.jobs, args.storage, args.folder)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

"""The Optuna study of Step 2, part (c): its design points, constraints, batches and storage"""

import importlib.util
import math
import os
import pwd
import shutil
import socket
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from nilnotchkit import optimise, optimisedoc
from nilnotchkit.blocks import point
from nilnotchkit.optimise import OptimiseError

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "optimise_standin.py"
HAND_VALUES = {"y1": 1.0, "y2": 1.0, "tail": 18, "cmfb_tail": 9, "sink": 10}


def load_standin():
    spec = importlib.util.spec_from_file_location("optimise_standin", STANDIN)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


standin = load_standin()
NAMES = list(standin.NAMES)


# ---- the design point's text ---------------------------------------------------------

def test_the_hand_point_is_the_study_s_first_values_and_writes_itself():
    hand_text = optimise.HAND.read_text()
    assert optimise.hand_values(tomllib.loads(hand_text)) == HAND_VALUES
    assert optimise.point_text(hand_text, HAND_VALUES) == hand_text


def test_a_trial_point_changes_only_what_the_knobs_set():
    hand_text = optimise.HAND.read_text()
    values = {"y1": 0.85, "y2": 1.35, "tail": 13, "cmfb_tail": 5, "sink": 8}
    text = optimise.point_text(hand_text, values)
    changed = [(a, b) for a, b in zip(hand_text.split("\n"), text.split("\n")) if a != b]
    assert len(text.split("\n")) == len(hand_text.split("\n"))
    assert [b for _, b in changed] == [
        "y1 = 0.85", "y2 = 1.35",
        "tail = {w_um = 52.0, l_um = 4.0, ng = 13}",
        "cmfb_tail = {w_um = 20.0, l_um = 4.0, ng = 5}",
        "cmfb_load = {w_um = 18.46, l_um = 0.75, ng = 5}",
        "sink = {w_um = 33.6, l_um = 2.0, ng = 8}",
    ]
    # the CMFB load diode carries the first-stage loads' current density: 48 um x 5 / 13
    design = tomllib.loads(text)
    assert design["ota"]["cmfb_load"]["w_um"] == pytest.approx(48.0 * 5 / 13, rel=1e-3)
    # the class-A sink, which this design point does not name, is left alone
    assert design["ota"]["class_a"] == tomllib.loads(hand_text)["ota"]["class_a"]


def test_set_line_refuses_a_missing_or_doubled_key():
    text = "[a]\nx = 1\n\n[b]\nx = 2\nx = 3\n"
    assert optimise.set_line(text, "a", "x", "5") == "[a]\nx = 5\n\n[b]\nx = 2\nx = 3\n"
    with pytest.raises(OptimiseError, match=r"\[b\] has 2 lines of x"):
        optimise.set_line(text, "b", "x", "5")
    with pytest.raises(OptimiseError, match=r"\[c\] has 0 lines"):
        optimise.set_line(text, "c", "x", "5")
    with pytest.raises(OptimiseError, match=r"\[a\] has 0 lines of y"):
        optimise.set_line(text, "a", "y", "5")


def test_values_must_lie_on_each_knob_s_grid():
    edges = dict(HAND_VALUES, y1=0.6, y2=1.6, tail=8, cmfb_tail=12, sink=14)
    assert optimise.check_values(edges) == edges
    for name, value in (("y1", 0.55), ("y2", 1.65), ("y1", 0.83), ("tail", 7), ("tail", 25), ("sink", 10.5),
                        ("cmfb_tail", True), ("y2", math.nan), ("y1", "1.0")):
        with pytest.raises(OptimiseError):
            optimise.check_values(dict(HAND_VALUES, **{name: value}))
    with pytest.raises(OptimiseError, match="not the knobs"):
        optimise.check_values({key: value for key, value in HAND_VALUES.items() if key != "sink"})
    with pytest.raises(OptimiseError, match="not the knobs"):
        optimise.check_values(dict(HAND_VALUES, ibias=10))


def test_the_fault_text_is_the_fault_patch(tmp_path):
    # the study's own copy of the DR11 fault must be the one that signoff plants
    text = optimise.POINT.read_text()
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "notch.toml").write_text(text)
    subprocess.run(["patch", "-p1", "--quiet", "-F0", "-i", str(ROOT / "tests" / "faults" / "ota_mirror_4x.patch")],
                   cwd=tmp_path, check=True)
    assert optimise.fault_text(text) == (tmp_path / "design" / "notch.toml").read_text()


def test_the_committed_point_is_the_hand_point_with_the_kept_values():
    # design/notch.toml is design/hand.toml with the kept trial's values, the study's
    # header and its figures at tt; the one hand edit is the requote of those figures,
    # which names itself under the header
    committed = optimise.POINT.read_text()
    assert committed.count(optimise.REQUOTE_NOTE[0]) == 1
    committed = committed.replace("\n".join(optimise.REQUOTE_NOTE) + "\n", "")
    design = tomllib.loads(committed)
    values = optimise.hand_values(design)
    first = committed.split("\n")[:2]
    assert first[0].startswith("# Notch design point, written by nilnotchkit.optimise")
    number = int(committed.split("kept trial ")[1].split(".")[0])
    header = committed.split("\n\n")[0].split("\n")
    figures = {bench: dict(entries) for bench, entries in design["study"].items()}
    version = committed.split("Optuna ")[1].split(" ")[0]
    assert header == optimise.header_lines(optimise.SEED, optimise.TRIALS, optimise.BATCH, number, version)
    assert committed == optimise.point_text(optimise.HAND.read_text(), values, header, figures)


# ---- the study's thd decks ------------------------------------------------------------

def test_the_study_runs_each_row_s_thd_deck_and_no_spare_one():
    runs = [run.bench for run in optimise.RUNS if run.bench.startswith("thd")]
    assert runs == list(optimise.THD_BENCHES) == ["thd", "thd_3mhz", "thd_cm_low", "thd_cm_high"]
    for bench in runs:
        assert (ROOT / "benches" / f"{bench}.sp").is_file()
    assert optimise.FORM == "long"


def test_a_bench_deck_takes_the_corner_s_supply_last():
    corner = optimise.corners()["ss_hot"]
    text = optimise.deck("* title\n.param vdd = 1.2\nV1 a 0 dc {vdd}\n.end\n", "* cells\n", corner)
    lines = text.strip().split("\n")
    assert lines[-2:] == [".param vdd=1.08", ".end"]
    assert "mos_ss" in text and "res_wcs" in text and "cap_wcs" in text and ".temp 125" in text
    assert "* title" not in text
    with pytest.raises(OptimiseError, match="does not end in .end"):
        optimise.deck("* title\nV1 a 0 dc 1\n", "", corner)


# ---- the constraints ----------------------------------------------------------------------

def met_figures():
    return standin.figures(HAND_VALUES)


def checks_of(figures):
    return {check.name: check for check in optimise.checks(figures, "class_ab", NAMES)}


def test_the_stand_in_point_meets_every_constraint():
    found = checks_of(met_figures())
    assert list(found) == ["dr", "depth", "dc_gain", "passband", "thd", "phase_margin", "f_notch", "idle"]
    assert all(check.met for check in found.values()), found


@pytest.mark.parametrize("name, key, outside, inside", [
    ("dr", "noise/ss_hot/dr_db", 67.49, 67.51),
    ("depth", "notch/ss_hot/depth_db", 29.99, 30.01),
    ("dc_gain", "notch/ss_hot/dc_gain_db", -1.01, 0.99),
    ("passband", "notch/ss_hot/passband_err_db", 0.701, 0.699),
    ("thd", "thd_cm_high/rhigh_clow_hot/thd_db", -52.99, -53.01),
    ("thd", "thd/ss_cold/thd_db", -52.99, -53.01),
    ("phase_margin", "loops/ff_cold/cm_pm_unloaded_deg", 49.99, 50.01),
    ("f_notch", "notch/ff_cold/f_notch_mhz", 12.51, 12.49),
    ("f_notch", "notch/ss_hot/f_notch_mhz", 7.49, 7.51),
])
def test_each_constraint_just_past_its_bound(name, key, outside, inside):
    figures = met_figures()
    figures[key] = outside
    found = checks_of(figures)
    assert [check.name for check in found.values() if not check.met] == [name]
    assert found[name].where.split()[0] == key.split("/")[1]
    figures[key] = inside
    assert all(check.met for check in checks_of(figures).values())


def test_the_idle_rule_just_past_its_bound():
    figures = met_figures()
    demand = figures["model/ff_hot/demand_ua"]
    figures["idle/ff_hot/sink2n_ua"] = 1.25 * demand * 0.999
    found = checks_of(figures)
    assert not found["idle"].met and found["idle"].where == "ff_hot"
    assert found["idle"].violation == pytest.approx(0.125, rel=1e-6)
    figures["idle/ff_hot/sink2n_ua"] = 1.25 * demand * 1.001
    assert checks_of(figures)["idle"].met
    # class A asks for twice its demand, so the same idle misses
    assert not {c.name: c for c in optimise.checks(figures, "class_a", NAMES)}["idle"].met
    with pytest.raises(OptimiseError, match="not an output stage"):
        optimise.checks(figures, "class_c", NAMES)


def test_thd_is_held_only_at_the_three_slow_corners():
    figures = met_figures()
    figures["thd_3mhz/ss_cold/thd_db"] = -40.0
    assert not checks_of(figures)["thd"].met
    assert checks_of(figures)["thd"].where == "ss_cold thd_3mhz thd_db"
    found = optimise.checks(figures, "class_ab", ["tt", "ff_hot"])
    assert "thd" not in [check.name for check in found]


@pytest.mark.parametrize("first, second", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_the_worst_corner_is_found_in_either_order(first, second):
    figures = met_figures()
    figures[f"noise/{first}/dr_db"] = 68.0
    figures[f"noise/{second}/dr_db"] = 67.0
    figures[f"supply/{first}/idd_ma"] = 1.5
    figures[f"supply/{second}/idd_ma"] = 1.6
    found = checks_of(figures)
    assert (found["dr"].where, found["dr"].worst) == (second, 67.0)
    assert optimise.objective(figures, NAMES) == (1.6, second)
    assert optimise.least({first: 2.0, second: 1.0}) == (second, 1.0)
    assert optimise.greatest({first: 1.0, second: 2.0}) == (second, 2.0)


def test_a_missing_or_garbled_figure_is_an_error():
    figures = met_figures()
    del figures["loops/ff_hot/dm_pm_deg"]
    with pytest.raises(OptimiseError, match="loops printed no dm_pm_deg at ff_hot"):
        checks_of(figures)
    figures = met_figures()
    figures["notch_ss_hot_depth"] = 30.0
    with pytest.raises(OptimiseError, match="not bench/corner/name"):
        checks_of(figures)
    with pytest.raises(OptimiseError, match="least"):
        optimise.least({})
    # a score with a figure missing tells the trial as failed, with the reason
    outcome = optimise.score({"figures": {}, "error": None}, "class_ab", NAMES)
    assert "printed no" in outcome["error"]


# ---- the study -------------------------------------------------------------------------------

def threaded_evaluator(jobs):
    """The stand-in, each batch spread over jobs threads and handed back in ask order."""
    def run(batch, numbered):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return list(pool.map(lambda item: standin.outcome(item[1]), numbered))
    return run


def short_study(tmp_path, jobs, trials=12, batch=4, evaluator=None):
    return optimise.run_study(evaluator or threaded_evaluator(jobs), trials, 7, batch, folder=tmp_path,
                              start=HAND_VALUES, log=lambda line: None)


def summary(study):
    return [(t.number, t.state.name, t.params, t.value, t.constraints) for t in study.get_trials()]


def test_one_worker_and_several_give_the_same_study(tmp_path):
    serial = summary(short_study(tmp_path / "one", 1))
    parallel = summary(short_study(tmp_path / "four", 4))
    print(f"{len(serial)} trials, the same with 1 and with 4 threads", flush=True)
    assert serial == parallel
    assert serial[0][2] == HAND_VALUES
    assert len({str(entry[2]) for entry in serial}) > 6


def test_a_failed_run_is_told_as_failed_and_never_kept(tmp_path):
    import optuna

    def evaluator(batch, numbered):
        return [standin.outcome(dict(values, tail=standin.FAILING_TAIL) if k == 1 else values)
                for k, (_, values) in enumerate(numbered)]

    study = short_study(tmp_path, 1, trials=8, evaluator=evaluator)
    failed = [t for t in study.get_trials() if t.state == optuna.trial.TrialState.FAIL]
    drawn = [t.number for t in study.get_trials() if t.params["tail"] == standin.FAILING_TAIL]
    assert [t.number for t in failed] == sorted({1, 5} | set(drawn))
    assert all(t.user_attrs["reason"] == "stand-in: the run did not converge" for t in failed)
    assert all(t.value is None for t in failed)
    assert optimise.kept(study).state == optuna.trial.TrialState.COMPLETE


def test_the_kept_trial_is_the_least_that_meets_every_constraint(tmp_path):
    study = short_study(tmp_path, 2, trials=16)
    chosen = optimise.kept(study)
    feasible = [t for t in study.get_trials() if t.constraints and max(t.constraints.values()) <= 0]
    assert chosen.value == min(t.value for t in feasible)
    cheaper = [t for t in study.get_trials() if t.value is not None and t.value < chosen.value]
    assert all(max(t.constraints.values()) > 0 for t in cheaper)


def test_a_study_that_meets_nothing_keeps_nothing(tmp_path):
    def evaluator(batch, numbered):
        outcomes = [standin.outcome(values) for _, values in numbered]
        for outcome in outcomes:
            if outcome["error"] is None:
                outcome["checks"][0] = optimise.Check("dr", "at least 67.5 dB", 60.0, "tt", 7.5)
        return outcomes
    with pytest.raises(OptimiseError, match="no trial of the study meets every constraint"):
        optimise.kept(short_study(tmp_path, 1, trials=4, evaluator=evaluator))


def test_an_evaluator_that_loses_a_trial_ends_the_study(tmp_path):
    with pytest.raises(OptimiseError, match="gave 1 outcomes for 4 trials"):
        short_study(tmp_path, 1, evaluator=lambda batch, numbered: [standin.outcome(numbered[0][1])])


def test_a_figure_that_differs_on_the_second_run_is_an_error():
    first = {"noise/tt/dr_db": 68.1, "supply/tt/idd_ma": 0.8}
    optimise.compare(first, dict(first), "kept")
    with pytest.raises(OptimiseError, match="1 figures differ: supply/tt/idd_ma 0.8 against 0.8000001"):
        optimise.compare(first, dict(first, **{"supply/tt/idd_ma": 0.8000001}), "kept")
    with pytest.raises(OptimiseError, match="different figures"):
        optimise.compare(first, {"noise/tt/dr_db": 68.1}, "kept")


# ---- CI's check of the committed point ----------------------------------------------------

def test_agree_holds_a_relative_bound_and_names_what_is_missing():
    committed = {"a/tt/x": 1.0, "a/tt/y": -200.0}
    assert optimise.agree(committed, {"a/tt/x": 1.0 + 0.9e-4, "a/tt/y": -200.0 * (1 + 0.9e-4)}) == []
    assert optimise.agree(committed, {"a/tt/x": 1.0 + 1.1e-4, "a/tt/y": -200.0}) == ["a/tt/x"]
    assert optimise.agree(committed, {"a/tt/x": 1.0, "a/tt/y": -200.0 * (1 - 1.1e-4)}) == ["a/tt/y"]
    assert optimise.agree(committed, {"a/tt/x": 1.0}) == ["a/tt/y"]
    assert optimise.agree(committed, dict(committed, **{"a/tt/z": 3.0})) == ["a/tt/z"]


def test_the_committed_figures_are_refused_when_missing_or_garbled(tmp_path):
    path = tmp_path / "notch.toml"
    path.write_text("[notch]\ny1 = 1.0\n")
    with pytest.raises(OptimiseError, match="holds no \\[study\\] tables"):
        optimise.committed_figures(path)
    path.write_text('[study.noise]\n"dr_db" = "68"\n')
    with pytest.raises(OptimiseError, match="is not a number"):
        optimise.committed_figures(path)
    path.write_text('[study.noise]\n"dr_db" = 68.5\n')
    assert optimise.committed_figures(path) == {"noise/tt/dr_db": 68.5}


def test_the_committed_point_at_tt_gives_the_study_s_figures(pdk_root, tmp_path):
    print("running the committed design point's loops, notch, noise, supply and idle decks at tt", flush=True)
    committed, measured, wrong = optimise.check_committed(tmp_path, jobs=2)
    for key in sorted(committed):
        print(f"{key}: study {committed[key]!r}, this run {measured.get(key)!r}", flush=True)
    assert len(committed) == 14
    assert wrong == []


# ---- DR at one point by hand ----------------------------------------------------------------

def test_dr_by_hand_against_worked_numbers():
    # equal resistors give the hand-sized DR back; resistor noise doubled, with the OTAs'
    # noise equal to the resistors', raises the total by a half: 1.76 dB less DR
    hand_dr = 68.0
    total = optimisedoc.half_from_dr(hand_dr)
    estimate, share = optimisedoc.dr_by_hand(total / 2, total / 2, hand_dr)
    assert estimate == pytest.approx(hand_dr, abs=1e-9) and share == pytest.approx(1.0)
    estimate, _ = optimisedoc.dr_by_hand(total, total / 2, hand_dr)
    assert estimate == pytest.approx(hand_dr - 10 * math.log10(1.5), abs=1e-9)
    with pytest.raises(optimisedoc.ReportError, match="is not above its resistors"):
        optimisedoc.dr_by_hand(total, total * 1.01, hand_dr)
    # 0.08 V^2 of full scale over 68 dB, shared by two halves
    assert optimisedoc.half_from_dr(68.0) == pytest.approx(0.08 / 10 ** 6.8 / 2)


def test_the_report_refuses_a_missing_or_short_record(tmp_path):
    with pytest.raises(optimisedoc.ReportError, match="is missing"):
        optimisedoc.load(tmp_path / "study.json")
    (tmp_path / "study.json").write_text('{"trials": []')
    with pytest.raises(optimisedoc.ReportError, match="can't be read"):
        optimisedoc.load(tmp_path / "study.json")
    (tmp_path / "study.json").write_text('{"trials": [], "kept": 0}')
    with pytest.raises(optimisedoc.ReportError, match="has no hand"):
        optimisedoc.load(tmp_path / "study.json")


# ---- a study shared by two processes through PostgreSQL --------------------------------------

def postgres_bin(name):
    found = shutil.which(name)
    if found:
        return found
    for folder in sorted(Path("/usr/lib/postgresql").glob("*/bin"), reverse=True):
        if (folder / name).is_file():
            return str(folder / name)
    pytest.fail(f"PostgreSQL's {name} is not installed; .ci/run installs postgresql")


def as_server_user(command):
    """A command run as the postgres user when this is root, which PostgreSQL refuses."""
    if os.geteuid() != 0:
        return command
    try:
        pwd.getpwnam("postgres")
    except KeyError:
        pytest.fail("running as root, and there is no postgres user to run the server as")
    return ["runuser", "-u", "postgres", "--", *command]


def free_port():
    with socket.socket() as probe:
        probe.bind(("127.0.0.1", 0))
        return probe.getsockname()[1]


@pytest.fixture
def postgres():
    folder = Path(tempfile.mkdtemp(prefix="nilnotchkit-pg-"))
    data = folder / "data"
    os.chmod(folder, 0o755)
    if os.geteuid() == 0:
        shutil.chown(folder, "postgres", "postgres")
    port = free_port()
    subprocess.run(as_server_user([postgres_bin("initdb"), "-D", str(data), "-A", "trust", "-U", "postgres"]),
                   check=True, stdout=subprocess.DEVNULL)
    server = subprocess.Popen(as_server_user([postgres_bin("postgres"), "-D", str(data), "-p", str(port),
                                              "-k", str(folder), "-c", "listen_addresses=127.0.0.1"]),
                              stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    url = f"postgresql+psycopg2://postgres@127.0.0.1:{port}/postgres"
    try:
        import psycopg2
        for _ in range(100):
            try:
                psycopg2.connect(host="127.0.0.1", port=port, user="postgres", dbname="postgres").close()
                break
            except psycopg2.OperationalError:
                if server.poll() is not None:
                    pytest.fail("the PostgreSQL server ended at start-up")
                time.sleep(0.1)
        else:
            pytest.fail("the PostgreSQL server did not take a connection after 100 tries")
        yield url
    finally:
        server.terminate()
        server.wait(timeout=60)
        shutil.rmtree(folder, ignore_errors=True)


def test_two_workers_share_one_study_through_postgresql(postgres, tmp_path):
    import optuna

    # the study is made once, and each worker then joins it
    optuna.create_study(study_name="shared", storage=postgres, direction="minimize")
    workers = []
    for name, seed in (("left", 11), ("right", 12)):
        workers.append(subprocess.Popen([sys.executable, str(STANDIN), postgres, "shared", name, str(seed), "6", "2"],
                                        cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
    for worker in workers:
        output, _ = worker.communicate(timeout=300)
        assert worker.returncode == 0, output
    study = optuna.load_study(study_name="shared", storage=postgres)
    trials = study.get_trials()
    by_worker = {}
    for trial in trials:
        by_worker.setdefault(trial.user_attrs.get("worker"), []).append(trial.number)
    print(f"{len(trials)} trials in the shared study: " + ", ".join(
        f"{name} {sorted(numbers)}" for name, numbers in sorted(by_worker.items())), flush=True)
    assert sorted(by_worker) == ["left", "right"]
    assert len(by_worker["left"]) == len(by_worker["right"]) == 6
    assert sorted(trial.number for trial in trials) == list(range(12))
    assert all(trial.state.is_finished() for trial in trials)


def test_requote_sets_each_figure_and_names_its_reason_once():
    text = "# made by a study\n\n[notch]\ny1 = 1.0\n\n[study.noise]\n\"dr_db\" = 68.0\n"
    once = optimise.requoted_text(text, {"noise/tt/dr_db": 70.123456789})
    assert '"dr_db" = 70.12346' in once and once.count(optimise.REQUOTE_NOTE[0]) == 1
    assert once.index(optimise.REQUOTE_NOTE[0]) < once.index("[notch]")
    twice = optimise.requoted_text(once, {"noise/tt/dr_db": 69.0})
    assert twice.count(optimise.REQUOTE_NOTE[0]) == 1 and '"dr_db" = 69.0' in twice
    with pytest.raises(OptimiseError, match=r"0 \[study.supply\] tables"):
        optimise.requoted_text(text, {"supply/tt/idd_ma": 0.8})
    with pytest.raises(OptimiseError, match="has no depth_db"):
        optimise.requoted_text(text.replace("noise", "notch"), {"notch/tt/depth_db": 38.0})

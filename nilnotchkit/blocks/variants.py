"""Both output stages of the OTA, run side by side on every bench of the notch

Each stage gets a copy of the project's design point, benches and signoff
configuration under build/variants/STAGE/, with design/notch.toml naming that stage
and the netlists and generated decks written from it. signoff sim then runs every
bench of signoff/notch.toml there at the seven corners, and the comparison block of
doc/ota.md is written from what it prints and logs.
"""

import os
import re
import shutil
from pathlib import Path

from nilnotchkit import sim
from nilnotchkit.blocks import benches, build, ota, otadoc, point

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "variants"
BENCHES = ("supply", "powerdown", "enable", "noise", "thd", "thd_3mhz", "thd_cm_low", "thd_cm_high", "thd_1p2",
           "thd_3mhz_1p2", "notch", "ota", "bias", "loops")
CONFIG = "signoff/notch_spare.toml"
COPIED = ("design/notch.toml", "design/primitives.toml", "signoff/notch.toml", "signoff/notch.limits.toml", CONFIG)
STAGE_LINE = re.compile(r'^output_stage = "(\w+)"$', re.M)
TIMEOUT_S = 3600
TAG = "variants"
BLOCKS = ("rows", "supply", "thd")


class VariantError(sim.SimError):
    pass


def with_stage(text, stage):
    """The design point's text with its one output_stage line naming stage."""
    if stage not in ota.STAGES:
        raise VariantError(f"{stage!r} is not one of {', '.join(ota.STAGES)}")
    found = STAGE_LINE.findall(text)
    if len(found) != 1:
        raise VariantError(f"the design point has {len(found)} output_stage lines, not one")
    return STAGE_LINE.sub(f'output_stage = "{stage}"', text)


def prepare(stage, folder=FOLDER, root=ROOT):
    """A copy of the project's inputs for stage, with its netlists and generated decks."""
    root, place = Path(root), Path(folder) / stage
    if place.exists():
        shutil.rmtree(place)
    for part in COPIED:
        source = root / part
        if not source.is_file():
            raise VariantError(f"{part} is missing")
        (place / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, place / part)
    shutil.copytree(root / "benches", place / "benches")
    design = place / "design" / "notch.toml"
    design.write_text(with_stage(design.read_text(), stage))
    build.netlists(place)
    build.decks(place)
    return place


def run(place, jobs, names=BENCHES):
    """signoff sim of the named benches at the seven corners in place; its standard output."""
    output, _ = otadoc.run_signoff(Path(place) / "runs", jobs, names, root=Path(place), timeout=TIMEOUT_S,
                                   config=CONFIG)
    return output


# ---- what signoff prints ---------------------------------------------------------

ROW = re.compile(r"row (\w+), (met|missed|measured) on the schematic: (\S+) (\S+) \(([^)]*)\) at ([^;]+)(?:; .*)?")


def rows(text, where="signoff output"):
    """Each row's worst figure as signoff prints it: {name: (status, value, unit, limit, where)}."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("row "):
            continue
        match = ROW.fullmatch(line)
        if not match:
            raise VariantError(f"{where}:{number}: garbled row line {line!r}")
        name, status, value, unit, limit, at = match.groups()
        worst = {}
        sim.add_figure(worst, name, value, f"{where}:{number}: row", VariantError)
        if name in found:
            raise VariantError(f"{where}:{number}: row {name} is printed twice")
        found[name] = (status, worst[name], unit, limit, at.strip())
    if not found:
        raise VariantError(f"{where} prints no row")
    if "Not a sign-off." not in text:
        raise VariantError(f"{where}: the closing 'Not a sign-off' line is missing, so the run did not finish")
    return found


# ---- the sinks' idle against the full-scale DC current -------------------------

# at a full-scale DC input each OA2 output sits 0.2 V from VOCM, so its sinking side
# takes the load's 5 kOhm and R2 and R4 to their virtual grounds (DR17)
OUTPUT_DC_V = 0.2
LOAD_OHM = 5e3
IDLE_SHARE = 1.25


def full_scale_dc_ua(network):
    """The DC current that one OA2 output sinks at full scale, from the corner's R2 and R4."""
    return OUTPUT_DC_V * (1 / LOAD_OHM + 1 / network.R2 + 1 / network.R4) * 1e6


def notch_idle_ua(sink_ua, bench_ibias_ua, notch_ibias_ua):
    """The ota bench's sink idle, scaled from its IBIAS source to the bias cell's current."""
    if bench_ibias_ua <= 0:
        raise VariantError(f"the ota bench's IBIAS of {bench_ibias_ua} uA is not positive")
    return sink_ua * notch_ibias_ua / bench_ibias_ua


# ---- the tables ------------------------------------------------------------------

THD_CORNERS = ("ss_cold", "ss_hot", "rhigh_clow_hot")
# each thd deck's thd_db, by the bench that prints it
THD_FIGURES = (("thd", "1 MHz"), ("thd_3mhz", "3 MHz"), ("thd_1p2", "1 MHz, 1.2 x FS"),
               ("thd_3mhz_1p2", "3 MHz, 1.2 x FS"))


def logged(place, bench, corner, names):
    """Figures of one bench run from its log under place/runs."""
    return sim.read_figures(Path(place) / "runs" / "spec" / bench / corner / "run.log", list(names))


def row_table(printed, stages):
    """Every row of the first stage's run with each stage's worst figure and where it lies."""
    names = list(printed[stages[0]])
    for stage in stages[1:]:
        if set(printed[stage]) != set(names):
            raise VariantError(f"the runs of {stages[0]} and {stage} print different rows")
    lines = []
    for name in names:
        first = printed[stages[0]][name]
        cells = [name, first[3], first[2]]
        for stage in stages:
            status, value, _, _, at = printed[stage][name]
            cells.append(f"{value:.4g} at {at}" + ("" if status != "missed" else ", missed"))
        lines.append(cells)
    return otadoc.markdown(["row", "limit", "unit", *stages], lines)


def corner_table(places, corners, drawn, bench_ibias_ua):
    """Supply current, the sinks' idle in the notch and the full-scale DC current at each corner.

    The ota bench feeds IBIAS from a source of the design point's ibias_ua, and the
    notch from the bias cell, whose current the supply bench prints.
    """
    stages = list(places)
    lines = []
    for corner in corners:
        demand = full_scale_dc_ua(drawn.corners[corner].net)
        cells = [corner]
        supplies, idles = [], []
        for stage, place in places.items():
            supply = logged(place, "supply", corner, ("idd_ma", "ibias_ua"))
            bench = logged(place, "ota", corner, ("sink_ua",))
            supplies.append(f"{supply['idd_ma']:.3f}")
            idles.append(notch_idle_ua(bench["sink_ua"], bench_ibias_ua, supply["ibias_ua"]))
        cells += [" / ".join(supplies), " / ".join(f"{idle:.1f}" for idle in idles), f"{demand:.1f}",
                  " / ".join(f"{idle / demand:.2f}" for idle in idles)]
        lines.append(cells)
    joined = " / ".join(stages)
    return otadoc.markdown(["corner", f"notch supply, {joined} (mA)", f"sink idle in the notch, {joined} (uA)",
                            "full-scale DC current (uA)", f"idle over it, {joined}"], lines)


def thd_table(places):
    stages = list(places)
    lines = []
    for corner in THD_CORNERS:
        found = {stage: {bench: logged(place, bench, corner, ["thd_db"])["thd_db"] for bench, _ in THD_FIGURES}
                 for stage, place in places.items()}
        lines.append([corner] + [" / ".join(f"{found[stage][bench]:.1f}" for stage in stages) for bench, _ in THD_FIGURES])
    return otadoc.markdown(["corner"] + [f"{label}, {' / '.join(stages)} (dB)" for _, label in THD_FIGURES], lines)


def write_doc(page=otadoc.PAGE, folder=FOLDER, jobs=None, stages=tuple(ota.STAGES)):
    """Run both stages and write the comparison blocks of the OTA page."""
    page, folder = Path(page).resolve(), Path(folder).resolve()
    jobs = jobs or os.cpu_count() or 1
    if not page.is_file():
        raise VariantError(f"the page {otadoc.display(page)} is missing")
    otadoc.rewrite(page.read_text(), dict.fromkeys(BLOCKS, ""), otadoc.display(page), tag=TAG)
    names, _ = otadoc.corners()
    places = {stage: prepare(stage, folder) for stage in stages}
    printed = {stage: rows(run(place, jobs), otadoc.display(place / "runs.out")) for stage, place in places.items()}
    design = point.load()
    bench_ibias = point.number(point.table(design, "ota"), "ibias_ua", "ota")
    chosen, _ = ota.stage(design)
    runs = ", ".join(f"{stage} in {otadoc.display(place / 'runs')}" for stage, place in places.items())
    command = f"`signoff sim {CONFIG} {' '.join(BENCHES)} --schematic`"
    captions = {
        "rows": (f"Each row's worst figure over the seven corners (and the samples of its mismatch rows) on the "
                 f"schematic, from {command} on each stage's copy of the design point ({runs}); the design point "
                 f"names {chosen}."),
        "supply": (f"The whole notch's supply current at each corner from the supply bench of the same runs; the "
                   f"ota bench's sink idle scaled from its {bench_ibias:g} uA IBIAS source to the bias cell's "
                   f"current at that corner; and the DC current that one OA2 output sinks at full scale, 0.2 V "
                   f"over the 5 kOhm load and the corner's R2 and R4."),
        "thd": "THD at full scale and at 1.2 times full scale at the three slow 1.08 V corners, from the same runs.",
    }
    tables = {
        "rows": row_table(printed, list(stages)),
        "supply": corner_table(places, names, benches.drawn(ROOT), bench_ibias),
        "thd": thd_table(places),
    }
    blocks = {name: otadoc.caption(captions[name]) + "\n\n" + tables[name] for name in BLOCKS}
    page.write_text(otadoc.rewrite(page.read_text(), blocks, otadoc.display(page), tag=TAG))
    return page

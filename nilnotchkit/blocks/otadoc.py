"""Tables of the OTA page"""

import math
import os
import re
import subprocess
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nilnotchkit import sim
from nilnotchkit.blocks import bias, gmid, ota, point

ROOT = Path(__file__).resolve().parents[2]
PAGE = ROOT / "doc" / "ota.md"
RUNS = ROOT / "build" / "runs" / "doc"
CONFIG = "signoff/notch.toml"
LIMITS = ROOT / "signoff" / "notch.limits.toml"
BENCH_DECK = ROOT / "benches" / "ota.sp"
NETLISTS = ROOT / "build" / "netlists"
BENCHES = ("ota", "loops", "bias", "noise")


def command(benches=BENCHES, options=(), config=CONFIG):
    """The signoff sim command of a page's run, as run_signoff runs it and the page names it."""
    return ["signoff", "sim", config, *benches, "--schematic", *options]


COMMAND = " ".join(command())
TYPICAL = "tt"
TIMEOUT_S = 1800
WIDTH = 90

# signoff prints five significant digits of each figure that its log holds
PRINTED_REL_TOL = 1e-4
# the operating point run and the tt corner run hold the same circuit
SUPPLY_REL_TOL = 1e-3

HEADER = f"""\
<!-- The tables of this page are written by `make doc` (nilnotchkit.blocks.otadoc) from
`{COMMAND}` at the seven corners
and one ngspice operating point of the ota bench at tt, and those of Output stage by
`make compare` (nilnotchkit.blocks.variants). The prose is hand-written. -->
"""
TAG = "otadoc"
BLOCKS = ("gmid", "corners", "bias", "noise")


class DocError(sim.SimError):
    pass


@dataclass(frozen=True)
class Column:
    figures: str
    heading: str
    form: object
    against: str = ""

    def names(self):
        """(bench, figure) of each figure in the cell, split at the spaces."""
        pairs = []
        for item in self.figures.split():
            bench, dot, name = item.partition(".")
            if not dot or not bench or not name:
                raise DocError(f"column {self.heading!r}: {item!r} is not bench.figure")
            pairs.append((bench, name))
        return pairs


def significant(digits):
    def form(value):
        value = float(f"{value:.{digits}g}")
        if value == 0:
            return "0"
        return f"{value:.{max(digits - 1 - math.floor(math.log10(abs(value))), 0)}f}"
    return form


# One column a line: the figures as bench.figure (several share a cell, split by " / "),
# the heading, a format spec or function, and the corner that the figure is divided by.
CORNER_COLUMNS = (
    Column("ota.dc_gain_db", "DC gain (dB)", ".1f"),
    Column("ota.gbw_mhz", "GBW, 2 pF (MHz)", ".0f"),
    Column("ota.idd_ua", "supply (uA)", ".0f"),
    Column("ota.cm_error_mv", "CM error (mV)", ".1f"),
    Column("ota.sat_margin_min_mv", "least sat. margin (mV)", ".0f"),
    Column("ota.ipd_ua", "PD current (uA)", significant(2)),
    Column("ota.t_wake_us ota.t_wake_unloaded_us", "wake, loaded / unloaded (us)", ".3f"),
    Column("loops.dm_pm_deg loops.dm_pm_unloaded_deg", "DM PM, loaded / unloaded (deg)", ".1f"),
    Column("loops.cm_pm_deg loops.cm_pm_unloaded_deg", "CM PM, loaded / unloaded (deg)", ".1f"),
)

BIAS_COLUMNS = (
    Column("bias.ibias_ua", "IBIAS (uA)", ".2f"),
    Column("bias.ibias_ua", "ratio to tt", ".3f", against=TYPICAL),
    Column("bias.idd_ua", "own current (uA)", ".1f"),
    Column("bias.ipd_ua", "PD current (uA)", significant(2)),
    Column("bias.t_start_us", "start (us)", ".3f"),
    Column("bias.t_restart_us", "restart (us)", ".3f"),
)

NOISE_COLUMNS = (
    Column("noise.dr_db", "DR (dB)", ".2f"),
    Column("noise.edge_mhz", "edge (MHz)", ".2f"),
    Column("noise.oa1_share_pct noise.oa2_share_pct", "OA1 / OA2 (%)", ".1f"),
    Column("noise.oa1_flicker_pct", "OA1 flicker (%)", ".1f"),
    Column("noise.resistor_share_pct", "R1 to R4 (%)", ".1f"),
    Column("noise.ota_to_resistor", "OTAs / resistors", ".2f"),
)
LARGEST_SHOWN = 3
LARGEST_LINE = re.compile(r"largest (\d+): (\S+) (\S+) %")

# device, its [ota] entry and its role
GMID_DEVICES = (
    ("MT", "tail", "tail"),
    ("M1", "input", "input pair"),
    ("M3", "load", "first-stage load"),
    ("M5P", "driver", "driver"),
    ("M7P", "sink", "sink"),
    ("MCT", "cmfb_tail", "CMFB tail"),
    ("MC1", "cmfb_input", "CMFB pair"),
    ("MC3", "cmfb_load", "CMFB diode"),
)
GMID_HEADINGS = ("device", "role", "W/L (um)", "Id (uA)", "Id/W (uA/um)",
                 "gm/Id, table", "gm/Id, operating point")
GMID_CORNER = "tt_27"


@dataclass
class Printed:
    values: dict
    more: int
    number: int


def corners(path=LIMITS):
    """The corner names of the specification, in its order."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DocError(f"the corners can't be read from {path}: {error}") from None
    names = [entry.get("name") for entry in data.get("corner", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise DocError(f"{path} names no corners")
    return names, {entry["name"]: entry for entry in data["corner"]}


def display(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# ---- the signoff run ---------------------------------------------------------

# a row's at entry adds runs whose lines name the point after the corner: "stress ss_cold vdd=1.32:"
LINE = re.compile(r"([a-z]\w*) (\w+)((?: [A-Za-z_]\w*=[^\s,:=]+)*): (.+)")
MORE = re.compile(r"(.*\S) and (\d+) more")
# a row with samples adds a line of ranges over them, which the tables do not use
MISMATCH = re.compile(r"([a-z]\w*) (\w+) mismatch: \S.*")
ITEM = re.compile(r"([A-Za-z_]\w*)=([^\s,=]+)")


def parse_line(line, where="signoff output"):
    """Bench, corner, the point of a row's at entry ('' for none), the printed figures and the
    count of figures left unprinted."""
    match = LINE.fullmatch(line)
    if not match:
        raise DocError(f"{where}: not a figure line: {line!r}")
    bench, corner, at, rest = match.groups()
    at = at.strip()
    run = f"{bench} {point_label(corner, at)}"
    more = MORE.fullmatch(rest)
    count = 0
    if more:
        rest, count = more.group(1), int(more.group(2))
    values = {}
    for item in rest.split(", "):
        found = ITEM.fullmatch(item)
        if not found:
            raise DocError(f"{where}: {run}: garbled figure {item!r}")
        name, text = found.groups()
        sim.add_figure(values, name, text, f"{where}: {run}", DocError)
    return bench, corner, at, values, count


def point_label(corner, at):
    """The key of a run: its corner, followed by the point of a row's at entry if it has one."""
    return f"{corner} {at}" if at else corner


def point_folder(label):
    """The run folder that signoff sim gives a corner or a point: 'ss_cold vdd=1.32' runs in
    ss_cold_vdd_1.32."""
    return label.replace(" ", "_").replace("=", "_")


def parse_output(text, benches, corner_names, where="signoff output", points=()):
    """Every bench at every corner from the standard output of signoff sim.

    points lists the (bench, label) pairs of the runs that rows' at entries add, labelled
    'corner name=value'; each must be printed, and a point not listed is refused.
    """
    printed = {}
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        place = f"{where}:{number}"
        if not line.strip() or line.startswith("row "):
            continue
        if line.startswith("Not a sign-off."):
            finished = True
            continue
        spread = MISMATCH.fullmatch(line)
        if spread:
            if spread.group(1) not in benches or spread.group(2) not in corner_names:
                raise DocError(f"{place}: mismatch line of {spread.group(1)} {spread.group(2)}, which was not asked for")
            continue
        bench, corner, at, values, count = parse_line(line, place)
        if bench not in benches:
            raise DocError(f"{place}: bench {bench!r} was not asked for")
        if corner not in corner_names:
            raise DocError(f"{place}: corner {corner!r} is not one of {', '.join(corner_names)}")
        label = point_label(corner, at)
        if at and (bench, label) not in points:
            raise DocError(f"{place}: {bench} {label} was not asked for")
        if (bench, label) in printed:
            raise DocError(f"{place}: {bench} {label} is printed twice")
        printed[bench, label] = Printed(values, count, number)

    # check that every bench ran at every corner and point
    asked = [(b, c) for b in benches for c in corner_names] + list(points)
    missing = [f"{b} {c}" for b, c in asked if (b, c) not in printed]
    if missing:
        raise DocError(f"{where}: no figures for {', '.join(missing)}")
    if not finished:
        raise DocError(f"{where}: the closing 'Not a sign-off' line is missing, so the run did not finish")
    return printed


def logged_figures(printed, names, spec, where="signoff output"):
    """The named figures at every corner, keyed (bench, corner, figure), from each run's log.

    Each figure is checked against its printed line, and one beyond the printed ones
    ('and N more') comes from the log alone.
    """
    by_bench = {}
    for bench, name in names:
        by_bench.setdefault(bench, []).append(name)
    figures = {}
    for (bench, corner), line in printed.items():
        wanted = sorted(set(by_bench.get(bench, ())))
        if not wanted:
            continue
        hidden = [name for name in wanted if name not in line.values]
        if hidden and not line.more:
            raise DocError(f"{where}:{line.number}: {bench} {corner} prints no {', '.join(hidden)}")
        # a bench's post script writes its figures to post.log beside the run's own log
        folder = Path(spec) / bench / point_folder(corner)
        logs = [folder / "run.log"] + ([folder / "post.log"] if (folder / "post.log").is_file() else [])
        logged = sim.read_figures(logs, wanted)
        for name in wanted:
            if name in line.values and not math.isclose(line.values[name], logged[name],
                                                         rel_tol=PRINTED_REL_TOL, abs_tol=1e-12):
                raise DocError(f"{where}:{line.number}: {bench} {corner} prints {name}={line.values[name]:g}, "
                               f"but its log holds {logged[name]:g}")
            figures[bench, corner, name] = logged[name]
    return figures


def largest_devices(spec, corner, figures, count=LARGEST_SHOWN):
    """The noise bench's largest elements at one corner, from its share script's log.

    Each share must agree with the figure largest_N_pct of the same run.
    """
    path = Path(spec) / "noise" / corner / "post.log"
    if not path.is_file():
        raise DocError(f"the share script's log {display(path)} is missing")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith("largest "):
            continue
        match = LARGEST_LINE.fullmatch(line.strip())
        if not match:
            raise DocError(f"{display(path)}:{number}: garbled line {line.strip()!r}")
        rank, name, text = int(match.group(1)), match.group(2), match.group(3)
        if rank > count:
            continue
        share = {}
        sim.add_figure(share, name, text, f"{display(path)}:{number}", DocError)
        if rank in found:
            raise DocError(f"{display(path)}:{number}: rank {rank} is printed twice")
        figure = figures.get(("noise", corner, f"largest_{rank}_pct"))
        if figure is None or not math.isclose(figure, share[name], rel_tol=1e-3):
            raise DocError(f"{display(path)}:{number}: {name} at {share[name]} % differs from largest_{rank}_pct")
        found[rank] = (name, share[name])
    missing = [rank for rank in range(1, count + 1) if rank not in found]
    if missing:
        raise DocError(f"{display(path)} names no device of rank {missing[0]}")
    return [found[rank] for rank in range(1, count + 1)]


def noise_table(figures, spec, corner_names):
    """The noise columns at every corner and the largest elements of each."""
    table = corner_table(NOISE_COLUMNS, figures, corner_names).splitlines()
    table[0] += " largest elements (%) |"
    table[1] += "---|"
    for row, corner in enumerate(corner_names, 2):
        largest = largest_devices(spec, corner, figures)
        table[row] += " " + ", ".join(f"{name} {share:.1f}" for name, share in largest) + " |"
    return "\n".join(table)


def run_signoff(folder, jobs, benches=BENCHES, options=(), root=ROOT, timeout=TIMEOUT_S, config=CONFIG):
    """Run command(benches, options) in root on jobs cores into folder; its standard output.

    root may be a copy of the project's inputs, whose post scripts import nilnotchkit
    from this checkout.
    """
    folder = Path(folder)
    run = command(benches, options, config) + ["-j", str(jobs), "--out", str(folder)]
    env = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    print(f"running {' '.join(run)} in {display(root)}", flush=True)
    try:
        result = subprocess.run(run, cwd=root, env=env, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise DocError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DocError(f"{' '.join(run)} did not finish within {timeout} s") from None

    # keep the output beside the folder, which signoff empties first
    log = folder.with_suffix(".out")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise DocError(f"signoff sim exited with {result.returncode}; see {log}\n{tail}")
    if result.stderr.strip():
        print(result.stderr, end="", flush=True)
    return result.stdout, log


# ---- the operating point at tt ---------------------------------------------

def check_netlists(design):
    """Refuse netlists in build/ that the design point no longer writes."""
    units = point.units()
    expected = {
        "ota.spice": ota.netlist(design, units),
        "bias.spice": bias.netlist(design, units, bias.pair_size()),
    }
    for name, text in expected.items():
        path = NETLISTS / name
        if not path.is_file():
            raise DocError(f"the netlist {display(path)} is missing; run make gds")
        if path.read_text() != text:
            raise DocError(f"{display(path)} is not what design/notch.toml writes; run make gds")


def operating_deck(corner, netlist, bench):
    """The ota bench's circuit at one corner, with an op that prints each device's Id and gm."""
    lines = [
        sim.corner_header(f"* ota bench operating point at {corner['name']}, written by nilnotchkit.blocks.otadoc",
                          corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
                          corner["temp"], corner["vdd"]),
        netlist,
    ]

    # take the bench's circuit without its title and control block
    if ".control" not in bench:
        raise DocError(f"{display(BENCH_DECK)} has no .control block")
    lines += bench[:bench.index(".control")].splitlines()[1:]

    lines += [".control", "op", "let idd_ua = -i(Vddol) * 1e6"]
    names = ["idd_ua"]
    for device, _, _ in GMID_DEVICES:
        probe = f"@n.xol.x{device.lower()}.n{ota.SIGNAL_PATH[device]}"
        lines.append(f"let id_{device.lower()}_ua = abs({probe}[ids]) * 1e6")
        lines.append(f"let gm_{device.lower()}_us = abs({probe}[gm]) * 1e6")
        names += [f"id_{device.lower()}_ua", f"gm_{device.lower()}_us"]
    lines += ["print " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def operating_point(folder, corner):
    """Id and gm of each listed device of the open-loop OTA, from one ngspice op."""
    netlist = (NETLISTS / "ota.spice").read_text()
    if not BENCH_DECK.is_file():
        raise DocError(f"the bench deck {display(BENCH_DECK)} is missing")
    deck, names = operating_deck(corner, netlist, BENCH_DECK.read_text())
    print(f"running the ota bench's operating point at {corner['name']} in {display(folder)}", flush=True)
    return sim.read_figures(sim.run(deck, folder), names)


def gmid_rows(design, values):
    sizes, _ = ota.read(design)
    tables = {}
    rows = []
    for device, key, role in GMID_DEVICES:
        model = ota.SIGNAL_PATH[device]
        w, l, _ = sizes[key]
        id_ua = values[f"id_{device.lower()}_ua"]
        gm_us = values[f"gm_{device.lower()}_us"]
        if id_ua <= 0:
            raise DocError(f"{device} carries no current at the operating point")
        try:
            if model not in tables:
                tables[model] = gmid.load(model, GMID_CORNER)
            from_table = gmid.gm_id_at_density(tables[model], l, id_ua / w)
        except gmid.TableError as error:
            raise DocError(f"{device}: {error}") from None
        rows.append([device, role, f"{w:g}/{l:g}", f"{id_ua:.1f}", f"{id_ua / w:.2f}",
                     f"{from_table:.1f}", f"{gm_us / id_ua:.1f}"])
    return rows


# ---- tables and the page ------------------------------------------------------

def markdown(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def caption(text):
    """One sentence, wrapped like the page's prose without breaking a path or a code span."""
    return textwrap.fill(text, WIDTH, break_long_words=False, break_on_hyphens=False)


def cell(value, form):
    return form(value) if callable(form) else format(value, form)


def corner_table(columns, figures, corner_names):
    """One row per corner, in the given order, from figures keyed (bench, corner, name)."""
    rows = []
    for corner in corner_names:
        row = [corner]
        for column in columns:
            texts = []
            for bench, name in column.names():
                if (bench, corner, name) not in figures:
                    raise DocError(f"no figure {bench}.{name} at {corner} for {column.heading!r}")
                value = figures[bench, corner, name]
                if column.against:
                    if (bench, column.against, name) not in figures:
                        raise DocError(f"no figure {bench}.{name} at {column.against} for {column.heading!r}")
                    base = figures[bench, column.against, name]
                    if base == 0:
                        raise DocError(f"{bench}.{name} is 0 at {column.against}, so {column.heading!r} has no value")
                    value /= base
                texts.append(cell(value, column.form))
            row.append(" / ".join(texts))
        rows.append(row)
    return markdown(["corner"] + [column.heading for column in columns], rows)


def rewrite(page, blocks, where="the page", header=HEADER, tag=TAG):
    """The page with the text between each pair of markers replaced, and nothing else."""
    start_marker = re.compile(rf"<!-- {tag}: (\w+) -->")
    end_marker = f"<!-- {tag}: end -->"
    if not page.startswith(header):
        raise DocError(f"{where} does not begin with the generator's note on how its tables are made")
    out, open_name, seen = [], None, []
    for number, line in enumerate(page.splitlines(keepends=True), 1):
        bare = line.rstrip("\r\n")
        start = start_marker.fullmatch(bare)
        if bare == end_marker:
            if not open_name:
                raise DocError(f"{where}:{number}: an end marker without a start")
            out.append(line)
            open_name = None
        elif start:
            name = start.group(1)
            if open_name:
                raise DocError(f"{where}:{number}: marker {name} opens inside {open_name}")
            if name not in blocks:
                raise DocError(f"{where}:{number}: no table is called {name}")
            if name in seen:
                raise DocError(f"{where}:{number}: marker {name} appears twice")
            open_name = name
            seen.append(name)
            out += [line, blocks[name].strip("\n") + "\n\n"]
        elif f"{tag}:" in bare:
            raise DocError(f"{where}:{number}: garbled marker {bare!r}")
        elif not open_name:
            out.append(line)
    if open_name:
        raise DocError(f"{where}: marker {open_name} is never closed")
    missing = [name for name in blocks if name not in seen]
    if missing:
        raise DocError(f"{where}: no marker for {', '.join(missing)}")
    return "".join(out)


def write_doc(page=PAGE, runs=RUNS, jobs=None):
    page, runs = Path(page).resolve(), Path(runs).resolve()
    jobs = jobs or os.cpu_count() or 1
    names, settings = corners()
    if TYPICAL not in names:
        raise DocError(f"{display(LIMITS)} has no corner {TYPICAL}")
    if not page.is_file():
        raise DocError(f"the page {display(page)} is missing")
    rewrite(page.read_text(), dict.fromkeys(BLOCKS, ""), display(page))
    wanted = [pair for column in CORNER_COLUMNS + BIAS_COLUMNS + NOISE_COLUMNS for pair in column.names()]
    wanted.append(("ota", "idd_ua"))
    wanted += [("noise", f"largest_{rank}_pct") for rank in range(1, LARGEST_SHOWN + 1)]
    unknown = sorted({bench for bench, _ in wanted} - set(BENCHES))
    if unknown:
        raise DocError(f"the tables ask for figures of {', '.join(unknown)}, which the run leaves out")
    design = point.load()
    check_netlists(design)
    runs.mkdir(parents=True, exist_ok=True)

    # run the benches at every corner
    folder = runs / "corners"
    output, log = run_signoff(folder, jobs)
    printed = parse_output(output, BENCHES, names, display(log))
    figures = logged_figures(printed, wanted, folder / "spec", display(log))
    print(f"read {len(figures)} figures of {len(printed)} bench runs", flush=True)

    # run the operating point at tt and check it against the tt corner
    op_folder = runs / "op_tt"
    values = operating_point(op_folder, settings[TYPICAL])
    corner_idd = figures["ota", TYPICAL, "idd_ua"]
    if not math.isclose(values["idd_ua"], corner_idd, rel_tol=SUPPLY_REL_TOL):
        raise DocError(f"the operating point draws {values['idd_ua']:.2f} uA, but the ota bench at "
                       f"{TYPICAL} {corner_idd:.2f} uA, so the two runs are not of one circuit")

    run = f"`{COMMAND}` (run folder {display(folder)})"
    used = sorted({ota.SIGNAL_PATH[device] for device, _, _ in GMID_DEVICES})
    used_tables = " and ".join(display(gmid.TABLES / gmid.file_name(model, GMID_CORNER)) for model in used)
    captions = {
        "gmid": (f"Operating point of the ota bench's open-loop OTA (Xol) from one ngspice run at "
                 f"{TYPICAL} (run folder {display(op_folder)}), against the tables {used_tables}."),
        "corners": f"Figures of the ota and loops benches from {run}.",
        "bias": f"Figures of the bias bench from the same run, {run}.",
        "noise": (f"Figures of the notch's noise bench and its share script from the same run, {run}, "
                  f"with the largest elements from each corner's post.log."),
    }
    tables = {
        "gmid": markdown(GMID_HEADINGS, gmid_rows(design, values)),
        "corners": corner_table(CORNER_COLUMNS, figures, names),
        "bias": corner_table(BIAS_COLUMNS, figures, names),
        "noise": noise_table(figures, folder / "spec", names),
    }
    blocks = {name: caption(captions[name]) + "\n\n" + tables[name] for name in BLOCKS}
    page.write_text(rewrite(page.read_text(), blocks, display(page)))
    return page

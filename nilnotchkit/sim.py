"""ngspice runs and their logs"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from nilnotchkit import kit

TIMEOUT_S = 600

# the slow decks' forms, as signoff's [vars] entry bench_form names them
FORMS = ("short", "long")

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
# ngspice drops a bad netlist line with only a warning and then runs on without it
_ERROR = re.compile(r"^\s*(error|fatal)\b|not a valid .* line|\bignored!|simulation\(s\) aborted", re.IGNORECASE)


class SimError(RuntimeError):
    pass


def model_header(corner="tt", mismatch=False, temp=27, name=kit.KIT):
    """The model and temperature lines of a deck, for the kit's MOS models."""
    models = kit.model_dir(name)
    section = f"mos_{corner}" + ("_mismatch" if mismatch else "")
    return "\n".join([
        f".lib {models / 'cornerMOSlv.lib'} {section}",
        f".temp {temp}",
    ])


def corner_header(title="* test run", process="tt", res="typ", cap="typ", temp=27, vdd=1.2, name=kit.KIT):
    """A deck's title line, the MOS, resistor and capacitor corners, its temperature and vdd."""
    models = kit.model_dir(name)
    return "\n".join([
        title,
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}",
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        "",
    ])


def spiceinit(name=kit.KIT, form="short"):
    if form not in FORMS:
        raise SimError(f"no deck has a form {form!r}; the forms are {', '.join(FORMS)}")
    folder = kit.kit_root(name) / "libs.tech" / "ngspice" / "osdi"
    paths = [folder / f for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    for path in paths:
        if not path.is_file():
            raise SimError(f"the kit's compiled model {path} is missing")
    # ngspice starts two OpenMP threads unless told otherwise, and the spare one spins,
    # which slows every run tenfold once parallel runs fill the cores
    # norefvalue keeps ngspice's progress counter off the lines that the error check reads
    lines = ["set num_threads=1", "set norefvalue", f"set bench_form={form}"]
    return "\n".join(lines + [f"osdi '{path}'" for path in paths] + [""])


def run(deck, folder, timeout=TIMEOUT_S, form="short"):
    """Run one deck in batch mode in its own folder and return the log's path.

    form is the short or long form of the slow decks, as signoff's bench_form sets it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(form=form))
    (folder / "run.sp").write_text(deck)
    log = folder / "run.log"
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError as error:
        raise SimError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise SimError(f"ngspice did not finish within {timeout} s in {folder}") from error
    log.write_bytes(result.stdout)
    if result.returncode != 0:
        raise SimError(f"ngspice exited with {result.returncode}; see {log}")
    return log


def read_figures(log, names):
    """Read 'name = number' lines from an ngspice log, or from several logs of one run.

    Every name asked for must be there exactly once with a finite number, and no log
    may hold an error line.
    """
    logs = [Path(path) for path in log] if isinstance(log, (list, tuple)) else [Path(log)]
    found = {}
    for path in logs:
        if not path.is_file():
            raise SimError(f"the log {path} is missing")
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
            if _ERROR.search(line):
                raise SimError(f"{path}:{number}: ngspice reported: {line.strip()}")
            match = _FIGURE.match(line)
            if not match or match.group(1) not in names:
                continue
            key, text = match.groups()
            add_figure(found, key, text, f"{path}:{number}")
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError(f"{', '.join(map(str, logs))}: no value for {', '.join(missing)}")
    return found


def add_figure(found, key, text, where, error=SimError):
    """Add one printed figure to found: a finite number, and the first of its name."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {key} has no number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{where}: {key} is {text}")
    if key in found:
        raise error(f"{where}: {key} is printed twice")
    found[key] = value


def read_table(path, columns):
    """Read the named columns that wrdata wrote (wr_singlescale, wr_vecnames).

    The header must name exactly these columns, and every row must hold one finite
    number for each of them.
    """
    path = Path(path)
    if not path.is_file():
        raise SimError(f"the data file {path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SimError(f"{path} is empty")
    header = tuple(lines[0].split())
    if header != tuple(columns):
        raise SimError(f"{path}: the header is {' '.join(header)!r}, not {' '.join(columns)!r}")
    return parse_rows(lines[1:], columns, path, 2)


def parse_rows(lines, columns, where, first=1):
    """Rows of one finite number for each column; first is the first line's number."""
    rows = []
    for number, line in enumerate(lines, first):
        fields = line.split()
        if len(fields) != len(columns):
            raise SimError(f"{where}:{number}: {len(fields)} columns, not {len(columns)}: {line.strip()}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SimError(f"{where}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise SimError(f"{where}:{number}: a value is not finite: {line.strip()}")
        rows.append(row)
    if not rows:
        raise SimError(f"{where} holds a header but no rows")
    return np.array(rows)

"""Swing histogram from an ngspice transient"""

import math
from pathlib import Path

import numpy as np

from nilnotchkit import sim
from nilnotchkit.scaling.network import FULL_SCALE_V

# The OTAs of this study netlist are ideal: voltage-controlled sources with a gain of
# 1e6, one per output, around a common mode of 0 V. They exist only here, never in a cell.
OTA_GAIN = 1e6
SETTLE_PERIODS = 20
RECORD_PERIODS = 10
POINTS_PER_PERIOD = 400
BIN_V = 1e-3
DATA_FILE = "swing.txt"
COLUMNS = ("time", "vo1", "vout")


def study_netlist(net, freq, amplitude=FULL_SCALE_V):
    period = 1 / freq
    step = period / POINTS_PER_PERIOD
    start = SETTLE_PERIODS * period
    stop = (SETTLE_PERIODS + RECORD_PERIODS) * period
    half = amplitude / 2
    e = f"{OTA_GAIN / 2:g}"
    return f"""* ideal-OTA notch biquad for the swing histogram
* written by nilnotchkit.scaling.histogram; the OTAs are ideal controlled sources
.options reltol=1e-5
vinp inp 0 sin(0 {half:.6g} {freq:.9g})
vinn inn 0 sin(0 {-half:.6g} {freq:.9g})

* first integrator: R1 and R2 into OA1's inputs, CA across it
r1p inp an {net.R1:.9g}
r1n inn ap {net.R1:.9g}
r2p outp an {net.R2:.9g}
r2n outn ap {net.R2:.9g}
cap an o1p {net.CA:.9g}
can ap o1n {net.CA:.9g}
e1p o1p 0 ap an {e}
e1n o1n 0 an ap {e}

* second integrator: R3 crossed, C1 from the input, CB and R4 across OA2
r3p o1p bp {net.R3:.9g}
r3n o1n bn {net.R3:.9g}
c1p inp bn {net.C1:.9g}
c1n inn bp {net.C1:.9g}
cbp bn outp {net.CB:.9g}
cbn bp outn {net.CB:.9g}
r4p bn outp {net.R4:.9g}
r4n bp outn {net.R4:.9g}
e2p outp 0 bp bn {e}
e2n outn 0 bn bp {e}

.control
set wr_singlescale
set wr_vecnames
tran {step:.6g} {stop:.9g} {start:.9g} {step:.6g}
linearize v(o1p) v(o1n) v(outp) v(outn)
let vo1 = v(o1p) - v(o1n)
let vout = v(outp) - v(outn)
wrdata {DATA_FILE} vo1 vout
let points = length(vo1)
print points
.endc
.end
"""


def read_data(path, points=None):
    """Read the time, vo1 and vout columns that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise sim.SimError(f"the transient data {path} is missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise sim.SimError(f"{path} is empty")
    header = tuple(lines[0].split())
    if header != COLUMNS:
        raise sim.SimError(f"{path}: the header is {' '.join(header)!r}, not {' '.join(COLUMNS)!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise sim.SimError(f"{path}:{number}: {len(fields)} columns, not {len(COLUMNS)}: {line.strip()}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise sim.SimError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise sim.SimError(f"{path}:{number}: a value is not finite: {line.strip()}")
        rows.append(row)
    data = np.array(rows)
    if points is not None and len(rows) != points:
        raise sim.SimError(f"{path} holds {len(rows)} rows, but ngspice printed {points} points")
    if len(rows) < 2 * POINTS_PER_PERIOD:
        raise sim.SimError(f"{path} holds {len(rows)} rows, too few for a histogram")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0) or np.ptp(steps) > 1e-3 * steps.mean():
        raise sim.SimError(f"{path}: the time column is not evenly spaced and rising")
    return data


def histogram_limits(samples, bin_v=BIN_V):
    """The centres of the lowest and highest occupied bins of a histogram."""
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0 or not np.all(np.isfinite(samples)):
        raise sim.SimError("the histogram needs finite samples")
    reach = bin_v * (math.ceil(np.max(np.abs(samples)) / bin_v) + 1)
    edges = np.arange(-reach, reach + bin_v / 2, bin_v)
    occupied, _ = np.histogram(samples, bins=edges)
    filled = np.nonzero(occupied)[0]
    centres = (edges[:-1] + edges[1:]) / 2
    return float(centres[filled[0]]), float(centres[filled[-1]])


def histogram_peak(samples, bin_v=BIN_V):
    low, high = histogram_limits(samples, bin_v)
    return (high - low) / 2


def run(net, freq, folder, amplitude=FULL_SCALE_V):
    """Differential peak swings of Vo1 and Vout, in V, from the histogram."""
    folder = Path(folder)
    log = sim.run(study_netlist(net, freq, amplitude), folder)
    points = int(sim.read_figures(log, ["points"])["points"])
    data = read_data(folder / DATA_FILE, points)
    return {"peak_vo1_v": histogram_peak(data[:, 1]), "peak_vout_v": histogram_peak(data[:, 2]),
            "points": points}

"""Swing histogram from an ngspice transient"""

import math
from pathlib import Path

import numpy as np

from nilnotchkit import sim
from nilnotchkit.scaling import studynet
from nilnotchkit.scaling.network import FULL_SCALE_V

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
    return f"""* ideal-OTA notch biquad for the swing histogram
* written by nilnotchkit.scaling.histogram; the OTAs are ideal controlled sources
.options reltol=1e-5
vinp inp 0 sin(0 {half:.6g} {freq:.9g})
vinn inn 0 sin(0 {-half:.6g} {freq:.9g})

{studynet.differential(net)}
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
    data = sim.read_table(path, COLUMNS)
    rows = len(data)
    if points is not None and rows != points:
        raise sim.SimError(f"{path} holds {rows} rows, but ngspice printed {points} points")
    if rows < 2 * POINTS_PER_PERIOD:
        raise sim.SimError(f"{path} holds {rows} rows, too few for a histogram")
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

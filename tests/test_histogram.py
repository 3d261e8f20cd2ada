"""Swing histogram tests"""

import math

import numpy as np
import pytest

from nilnotchkit import sim
from nilnotchkit.scaling import engine, histogram, network


def write_data(path, rows, header="time vo1 vout"):
    lines = [header] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def sine_rows(count=1000, amplitude=0.3):
    t = np.arange(count) * 1e-9
    return np.column_stack([t, amplitude * np.sin(2 * np.pi * t / 100e-9), 0.1 * np.cos(2 * np.pi * t / 100e-9)])


def test_histogram_against_the_sweep(tmp_path):
    net = engine.unscaled()
    peaks = engine.swings(net)
    freq = peaks["f_peak_vo1_hz"]
    print(f"running the ideal-OTA transient at {freq / 1e6:.4f} MHz", flush=True)
    measured = histogram.run(net, freq, tmp_path)
    vout, vo1 = network.responses(net, [freq])
    assert measured["peak_vo1_v"] == pytest.approx(0.4 * peaks["peak_vo1"], rel=5e-3)
    assert measured["peak_vout_v"] == pytest.approx(0.4 * abs(vout[0]), rel=5e-3)


def test_histogram_of_a_known_sine():
    rows = sine_rows()
    assert histogram.histogram_peak(rows[:, 1]) == pytest.approx(0.3, abs=histogram.BIN_V)
    low, high = histogram.histogram_limits(rows[:, 1] + 0.05)
    assert low == pytest.approx(-0.25, abs=histogram.BIN_V)
    assert high == pytest.approx(0.35, abs=histogram.BIN_V)


def test_histogram_needs_samples():
    with pytest.raises(sim.SimError):
        histogram.histogram_peak([])
    with pytest.raises(sim.SimError):
        histogram.histogram_peak([0.1, math.nan])


def test_data_is_read(tmp_path):
    data = histogram.read_data(write_data(tmp_path / "swing.txt", sine_rows()), points=1000)
    assert data.shape == (1000, 3)


def test_missing_data(tmp_path):
    with pytest.raises(sim.SimError, match="missing"):
        histogram.read_data(tmp_path / "swing.txt")


def test_empty_data(tmp_path):
    (tmp_path / "swing.txt").write_text("")
    with pytest.raises(sim.SimError, match="empty"):
        histogram.read_data(tmp_path / "swing.txt")


def test_wrong_header(tmp_path):
    path = write_data(tmp_path / "swing.txt", sine_rows(), header="time va vb")
    with pytest.raises(sim.SimError, match="header"):
        histogram.read_data(path)


def test_garbled_number(tmp_path):
    path = write_data(tmp_path / "swing.txt", sine_rows())
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(sim.SimError, match="not a number"):
        histogram.read_data(path)


def test_short_row(tmp_path):
    path = write_data(tmp_path / "swing.txt", sine_rows())
    lines = path.read_text().splitlines()
    lines[20] = " ".join(lines[20].split()[:2])
    path.write_text("\n".join(lines))
    with pytest.raises(sim.SimError, match="columns"):
        histogram.read_data(path)


def test_cut_off_data(tmp_path):
    path = write_data(tmp_path / "swing.txt", sine_rows())
    with pytest.raises(sim.SimError, match="printed 1200"):
        histogram.read_data(path, points=1200)


def test_uneven_time(tmp_path):
    rows = sine_rows()
    rows[500, 0] += 0.5e-9
    with pytest.raises(sim.SimError, match="evenly"):
        histogram.read_data(write_data(tmp_path / "swing.txt", rows))


def test_failed_ngspice_run(tmp_path):
    # a run that prints no point count fails the reader
    net = engine.unscaled()
    deck = histogram.study_netlist(net, 2e6).replace("print points", "")
    log = sim.run(deck, tmp_path)
    with pytest.raises(sim.SimError, match="points"):
        sim.read_figures(log, ["points"])

"""Notch page generator tests"""

import math

import numpy as np
import pytest

from nilnotchkit import sim
from nilnotchkit.blocks import notchdoc
from nilnotchkit.blocks.otadoc import DocError


def sample_logs(tmp_path, depths):
    """A spec folder with one notch log per mismatch sample, as signoff sim leaves it."""
    spec = tmp_path / "spec"
    for number, depth in enumerate(depths, 1):
        folder = spec / "notch" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"depth_db = {depth!r}\nf_notch_mhz = 9.5\n")
    return spec


def mismatch_line(least, most, sigma):
    return (f"notch tt: depth_db=37.465\n"
            f"notch tt mismatch: dc_gain_db=-0.08..-0.04(sigma 0.01), depth_db={least:g}..{most:g}(sigma {sigma:g})\n")


def depths(count=30):
    return [37.0 + 0.02 * k for k in range(count)]


# ---- the mismatch table --------------------------------------------------------

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_least_depth_in_both_orders(tmp_path, order):
    values = depths() if order == "rising" else depths()[::-1]
    sigma = np.std(values, ddof=1)
    table = notchdoc.mc_table(mismatch_line(37.0, 37.58, sigma), sample_logs(tmp_path, values), "out")
    print(table, flush=True)
    row = table.splitlines()[-1].split(" | ")
    assert row[0] == "| 30" and row[1] == "37.00" and row[3] == "37.58"
    # mean of 37.00 to 37.58 in equal steps, by hand
    assert row[2] == "37.29"


def test_sigma_of_two_values_by_hand(tmp_path):
    # two samples 0.2 dB apart have a sample sigma of 0.2 / sqrt(2)
    table = notchdoc.mc_table(mismatch_line(37.0, 37.2, 0.2 / math.sqrt(2)),
                              sample_logs(tmp_path, [37.0, 37.2]), "out", samples=2)
    assert table.splitlines()[-1].endswith(f"| {0.2 / math.sqrt(2):.3f} |")


def test_one_sample_short_fails(tmp_path):
    with pytest.raises(DocError, match="29 mismatch samples, not 30"):
        notchdoc.mc_table(mismatch_line(37.0, 37.56, 0.17), sample_logs(tmp_path, depths(29)), "out")


@pytest.mark.parametrize("least, most", [(36.9, 37.58), (37.0, 37.7)])
def test_printed_range_that_the_logs_do_not_give_fails(tmp_path, least, most):
    with pytest.raises(DocError, match="but signoff printed"):
        notchdoc.mc_table(mismatch_line(least, most, np.std(depths(), ddof=1)), sample_logs(tmp_path, depths()), "out")


def test_population_sigma_fails(tmp_path):
    # the table's sigma is the sample sigma, as signoff prints it; the population one is 1.7 % smaller
    values = depths()
    with pytest.raises(DocError, match="sigma"):
        notchdoc.mc_table(mismatch_line(37.0, 37.58, 0.98 * np.std(values, ddof=1)),
                          sample_logs(tmp_path, values), "out")


@pytest.mark.parametrize("output", [
    "notch tt: depth_db=37.465\n",
    "notch tt mismatch: depth_db=37.0..37.58\n",
    "notch tt mismatch: depth_db=37.0..37.58(sigma 0.17)\n" * 2,
])
def test_missing_or_garbled_range_fails(tmp_path, output):
    with pytest.raises(DocError, match="no single 'notch tt mismatch' line"):
        notchdoc.mc_table(output, sample_logs(tmp_path, depths()), "out")


def test_garbled_sample_log_fails(tmp_path):
    spec = sample_logs(tmp_path, depths())
    (spec / "notch" / "tt_sample_7" / "run.log").write_text("depth_db = nan\n")
    with pytest.raises(sim.SimError):
        notchdoc.mc_table(mismatch_line(37.0, 37.58, np.std(depths(), ddof=1)), spec, "out")


# ---- the required response in the plot ---------------------------------------------

def test_required_response_by_hand():
    # w = sqrt(10) f / f_notch: DC is 0 dB; at the pole w = 1, |1 - 0.1| / |j| = 0.9
    f_notch = 9.57e6
    values = notchdoc.required_db([1.0, f_notch / math.sqrt(10)], f_notch)
    assert values[0] == pytest.approx(0.0, abs=1e-9)
    assert values[1] == pytest.approx(20 * math.log10(0.9), abs=1e-9)
    assert notchdoc.required_db([f_notch * 0.999], f_notch)[0] < -50


# ---- the data runs -----------------------------------------------------------------

def test_data_run_refuses_a_missing_run(tmp_path):
    with pytest.raises(DocError, match="holds no deck and cells"):
        notchdoc.data_run(tmp_path / "absent", tmp_path / "again", [])


def test_data_run_refuses_two_control_blocks(tmp_path):
    source = tmp_path / "run"
    source.mkdir()
    (source / "cells.spice").write_text("* no cells\n")
    (source / "run.sp").write_text("title\n.control\n.endc\n.control\n.endc\n.end\n")
    with pytest.raises(DocError, match="exactly one .endc"):
        notchdoc.data_run(source, tmp_path / "again", [])


# ---- the stress bench's point at 1.32 V ---------------------------------------------

@pytest.mark.parametrize("ds, gate, text", [(1.4004, 1.406, "1.400 / 1.406 V"), (1.406, 1.4004, "1.406 / 1.400 V")])
def test_stress_point_keeps_its_order(ds, gate, text):
    bench, label = notchdoc.STRESS_POINT
    figures = {(bench, label, "stress_ds_v"): ds, (bench, label, "stress_gate_v"): gate,
               (bench, "ss_cold", "stress_ds_v"): 1.2, (bench, "ss_cold", "stress_gate_v"): 1.3}
    assert notchdoc.stress_point_text(figures).endswith(f"read {text}.")


def test_stress_point_refuses_a_missing_figure():
    bench, label = notchdoc.STRESS_POINT
    figures = {(bench, label, "stress_ds_v"): 1.4, (bench, "ss_cold", "stress_gate_v"): 1.3}
    with pytest.raises(DocError, match="no figure stress_gate_v of the stress bench at ss_cold vdd=1.32"):
        notchdoc.stress_point_text(figures)

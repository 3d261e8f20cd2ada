"""ngspice run and log tests"""

import pytest

from nilnotchkit import sim

DIVIDER = """* resistor divider
V1 in 0 1.2
R1 in out {top}
R2 out 0 30k
.control
op
let vout_mv = v(out)*1000{tail}
print vout_mv
.endc
.end
"""

FAILING_MEAS = """* divider with a measure that never triggers
V1 in 0 1.2
R1 in out 10k
R2 out 0 30k
.control
tran 1n 10n
meas tran tcross when v(out)=5
print tcross
.endc
.end
"""


def write_log(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return log


def run_and_read(deck, folder, names):
    log = sim.run(deck, folder)
    return sim.read_figures(log, names)


def test_good_log(tmp_path):
    log = write_log(tmp_path, "Circuit: test\ngain_db = 1.250000e+01\nf_hz = 1000\n")
    assert sim.read_figures(log, ["gain_db", "f_hz"]) == {"gain_db": 12.5, "f_hz": 1000.0}


def test_missing_log(tmp_path):
    with pytest.raises(sim.SimError, match="missing"):
        sim.read_figures(tmp_path / "absent.log", ["gain_db"])


def test_absent_name(tmp_path):
    log = write_log(tmp_path, "gain_db = 12.5\n")
    with pytest.raises(sim.SimError, match="f_hz"):
        sim.read_figures(log, ["gain_db", "f_hz"])


def test_garbage_value(tmp_path):
    log = write_log(tmp_path, "gain_db = garbage\n")
    with pytest.raises(sim.SimError, match="no number"):
        sim.read_figures(log, ["gain_db"])


def test_value_printed_twice(tmp_path):
    log = write_log(tmp_path, "gain_db = 12.5\ngain_db = 12.5\n")
    with pytest.raises(sim.SimError, match="twice"):
        sim.read_figures(log, ["gain_db"])


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_non_finite_value(tmp_path, text):
    log = write_log(tmp_path, f"gain_db = {text}\n")
    with pytest.raises(sim.SimError, match="gain_db"):
        sim.read_figures(log, ["gain_db"])


def test_two_logs_of_one_run(tmp_path):
    run = write_log(tmp_path, "gain_db = 12.5\n")
    post = tmp_path / "post.log"
    post.write_text("share_pct = 40\n")
    assert sim.read_figures([run, post], ["gain_db", "share_pct"]) == {"gain_db": 12.5, "share_pct": 40.0}
    post.write_text("share_pct = 40\ngain_db = 12.5\n")
    with pytest.raises(sim.SimError, match="twice"):
        sim.read_figures([run, post], ["gain_db", "share_pct"])
    with pytest.raises(sim.SimError, match="missing"):
        sim.read_figures([run, tmp_path / "absent.log"], ["gain_db"])


def test_error_line(tmp_path):
    log = write_log(tmp_path, "gain_db = 12.5\nError: measure gain_db : out of interval\n")
    with pytest.raises(sim.SimError, match="Error:"):
        sim.read_figures(log, ["gain_db"])


def test_run_divider(tmp_path, pdk_root):
    print("running the divider deck in ngspice")
    figures = run_and_read(DIVIDER.format(top="10k", tail=""), tmp_path, ["vout_mv"])
    assert figures["vout_mv"] == pytest.approx(1.2 * 30 / (10 + 30) * 1000, rel=1e-6)


def test_run_refuses_bad_expression(tmp_path, pdk_root):
    print("running a deck with a broken let expression")
    with pytest.raises(sim.SimError):
        run_and_read(DIVIDER.format(top="10k", tail=" +"), tmp_path, ["vout_mv"])


def test_run_refuses_failing_meas(tmp_path, pdk_root):
    print("running a deck with a failing meas")
    with pytest.raises(sim.SimError, match="measure"):
        run_and_read(FAILING_MEAS, tmp_path, ["tcross"])


def test_run_refuses_ignored_instance(tmp_path, pdk_root):
    # R1 lacks its value, so ngspice drops the line with a warning and still prints vout_mv
    print("running a deck with a malformed resistor line")
    with pytest.raises(sim.SimError):
        run_and_read(DIVIDER.format(top="", tail=""), tmp_path, ["vout_mv"])


def test_runs_keep_to_one_thread(pdk_root):
    assert "set num_threads=1" in sim.spiceinit().splitlines()

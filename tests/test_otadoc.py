"""OTA page generator tests"""

import pytest

from nilnotchkit import sim
from nilnotchkit.blocks import otadoc
from nilnotchkit.blocks.otadoc import Column, DocError

CORNERS = ["tt", "ss_hot"]

OUTPUT = """\
ota tt: gain_at_1k=54.383, dc_gain_db=54.383, idd_ua=637.17
ota ss_hot: gain_at_1k=51.783, dc_gain_db=51.783, idd_ua=617.97
loops tt: dm_oa1_dc=43.155, dm_pm_oa2_deg=90.928 and 26 more
loops ss_hot: dm_oa1_dc=40.435, dm_pm_oa2_deg=94.027 and 26 more
row ota_gain, met on the schematic: 51.78283 dB (at least 50) at ss_hot; 2 values from 51.783 to 54.383
Not a sign-off. Schematic of ota; runs in /tmp/run/spec
"""

LOGS = {
    ("ota", "tt"): "dc_gain_db = 5.4382810000e+01\nidd_ua = 6.3717000000e+02\n",
    ("ota", "ss_hot"): "dc_gain_db = 5.1782830000e+01\nidd_ua = 6.1797000000e+02\n",
    ("loops", "tt"): "dm_pm_oa2_deg = 9.0928150000e+01\ndm_pm_deg = 9.0928150000e+01\n",
    ("loops", "ss_hot"): "dm_pm_oa2_deg = 9.4027000000e+01\ndm_pm_deg = 8.8100000000e+01\n",
}


# ---- one figure line ---------------------------------------------------------

def test_good_line():
    bench, corner, at, values, more = otadoc.parse_line("ota rhigh_clow_hot: gbw_hz=1.1072e+08, t_start_us=0")
    print(bench, corner, at, values, more, flush=True)
    assert (bench, corner, at, more) == ("ota", "rhigh_clow_hot", "", 0)
    assert values == {"gbw_hz": 1.1072e8, "t_start_us": 0.0}


def test_line_with_more():
    _, _, _, values, more = otadoc.parse_line("loops tt: a=1, b=-2.5e-3 and 26 more")
    assert values == {"a": 1.0, "b": -2.5e-3}
    assert more == 26


@pytest.mark.parametrize("line, at", [
    ("stress ss_cold vdd=1.32: stress_ds_v=1.4004, stress_gate_v=1.406", "vdd=1.32"),
    ("stress ss_cold vdd=1.32 temp=-40: stress_ds_v=1.4004, stress_gate_v=1.406", "vdd=1.32 temp=-40"),
])
def test_line_of_a_point(line, at):
    bench, corner, found, values, more = otadoc.parse_line(line)
    assert (bench, corner, found, more) == ("stress", "ss_cold", at, 0)
    assert values == {"stress_ds_v": 1.4004, "stress_gate_v": 1.406}


@pytest.mark.parametrize("line, words", [
    ("ota tt gain=1", "not a figure line"),
    ("ota tt: gain=1,b=2", "garbled"),
    ("ota tt: gain=1, b", "garbled"),
    ("ota tt: gain=1, b=", "garbled"),
    ("ota tt: gain=1, b=2 and more", "garbled"),
    ("ota tt: gain=1, b=two", "no number"),
    ("ota tt: gain=1, b=nan", "b is nan"),
    ("ota tt: gain=inf", "gain is inf"),
    ("ota tt: gain=1, gain=1", "twice"),
    ("ota tt vdd=: gain=1", "not a figure line"),
    ("ota tt vdd: gain=1", "not a figure line"),
    ("ota tt vdd=1.32 : gain=1", "not a figure line"),
    ("ota tt vdd=1.32: gain=1, b", "ota tt vdd=1.32: garbled"),
    ("ota tt vdd=1.32: gain=nan", "ota tt vdd=1.32: gain is nan"),
])
def test_bad_line(line, words):
    print(f"refusing {line!r}", flush=True)
    with pytest.raises(DocError, match=words):
        otadoc.parse_line(line)


# ---- the whole output --------------------------------------------------------

def test_output_reads():
    printed = otadoc.parse_output(OUTPUT, ("ota", "loops"), CORNERS)
    assert sorted(printed) == [("loops", "ss_hot"), ("loops", "tt"), ("ota", "ss_hot"), ("ota", "tt")]
    assert printed["ota", "ss_hot"].values["idd_ua"] == 617.97
    assert printed["loops", "tt"].more == 26


def test_mismatch_ranges_are_passed_over():
    line = "ota tt mismatch: idd_ua=630.1..644.2(sigma 3.1), dc_gain_db=54.2..54.5(sigma 0.07)\n"
    printed = otadoc.parse_output(OUTPUT.replace("ota ss_hot:", line + "ota ss_hot:"), ("ota", "loops"), CORNERS)
    assert printed["ota", "tt"].values["idd_ua"] == 637.17


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("ota tt:", "bias tt mismatch: idd_ua=1..2(sigma 0.1)\nota tt:"), "not asked for"),
    (lambda text: text.replace("ota tt:", "ota ff_hot mismatch: idd_ua=1..2(sigma 0.1)\nota tt:"), "not asked for"),
    (lambda text: text.replace("ota tt:", "ota tt mismatch:\nota tt:"), "not a figure line"),
    (lambda text: text.replace("ota ss_hot: gain_at_1k=51.783, dc_gain_db=51.783, idd_ua=617.97\n", ""),
     "no figures for ota ss_hot"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("loops")),
     "no figures for loops tt, loops ss_hot"),
    (lambda text: text.replace("ota tt:", "ota ss_hot:"), "ota ss_hot is printed twice"),
    (lambda text: text.replace("ota tt:", "ota ff_hot:"), "corner 'ff_hot'"),
    (lambda text: text.replace("ota tt:", "bias tt:"), "bench 'bias'"),
    (lambda text: text.replace("idd_ua=617.97", "idd_ua=nan"), "idd_ua is nan"),
    (lambda text: text.replace("Not a sign-off.", "Traceback"), "not a figure line"),
    (lambda text: text.replace("Not a sign-off.", "\nNot"), "not a figure line"),
    (lambda text: text.split("Not a sign-off.")[0], "closing"),
    (lambda text: "", "no figures"),
])
def test_bad_output(change, words):
    with pytest.raises(DocError, match=words):
        otadoc.parse_output(change(OUTPUT), ("ota", "loops"), CORNERS)


POINT = ("ota", "ss_hot vdd=1.32")
POINT_LINE = "ota ss_hot vdd=1.32: gain_at_1k=51.9, dc_gain_db=51.9, idd_ua=640.5\n"


def with_point(text):
    return text.replace("loops tt:", POINT_LINE + "loops tt:")


def test_point_reads():
    printed = otadoc.parse_output(with_point(OUTPUT), ("ota", "loops"), CORNERS, points=(POINT,))
    assert printed[POINT].values["idd_ua"] == 640.5
    assert printed["ota", "ss_hot"].values["idd_ua"] == 617.97


@pytest.mark.parametrize("change, points, words", [
    (with_point, (), "ota ss_hot vdd=1.32 was not asked for"),
    (with_point, (("ota", "ss_hot vdd=1.2"),), "ota ss_hot vdd=1.32 was not asked for"),
    (lambda text: text, (POINT,), "no figures for ota ss_hot vdd=1.32"),
    (lambda text: with_point(with_point(text)), (POINT,), "ota ss_hot vdd=1.32 is printed twice"),
    (lambda text: text.replace("loops tt:", POINT_LINE.replace("ss_hot", "ff_hot") + "loops tt:"),
     (("ota", "ff_hot vdd=1.32"),), "corner 'ff_hot'"),
])
def test_bad_point(change, points, words):
    with pytest.raises(DocError, match=words):
        otadoc.parse_output(change(OUTPUT), ("ota", "loops"), CORNERS, points=points)


# ---- figures from the logs -------------------------------------------------------

@pytest.fixture
def spec(tmp_path):
    for (bench, corner), text in LOGS.items():
        folder = tmp_path / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


WANTED = [("ota", "dc_gain_db"), ("ota", "idd_ua"), ("loops", "dm_pm_deg"), ("loops", "dm_pm_oa2_deg")]


def test_figures_from_the_logs(spec):
    printed = otadoc.parse_output(OUTPUT, ("ota", "loops"), CORNERS)
    figures = otadoc.logged_figures(printed, WANTED, spec)
    print(figures, flush=True)
    assert figures["ota", "tt", "dc_gain_db"] == 54.38281
    # beyond the printed figures, so from the log alone
    assert figures["loops", "ss_hot", "dm_pm_deg"] == 88.1
    assert len(figures) == 8


def test_log_that_disagrees_with_the_line(spec):
    log = spec / "ota" / "ss_hot" / "run.log"
    log.write_text(log.read_text().replace("6.1797000000e+02", "6.1807000000e+02"))
    printed = otadoc.parse_output(OUTPUT, ("ota", "loops"), CORNERS)
    with pytest.raises(DocError, match="ota ss_hot prints idd_ua=617.97, but its log holds 618.07"):
        otadoc.logged_figures(printed, WANTED, spec)


def test_figure_that_the_line_leaves_out(spec):
    printed = otadoc.parse_output(OUTPUT, ("ota", "loops"), CORNERS)
    with pytest.raises(DocError, match="ota tt prints no sink_ua"):
        otadoc.logged_figures(printed, [("ota", "sink_ua")], spec)


def test_figures_of_a_point_from_its_folder(spec):
    folder = spec / "ota" / "ss_hot_vdd_1.32"
    folder.mkdir()
    (folder / "run.log").write_text("dc_gain_db = 5.1900000000e+01\nidd_ua = 6.4050000000e+02\n")
    printed = otadoc.parse_output(with_point(OUTPUT), ("ota", "loops"), CORNERS, points=(POINT,))
    figures = otadoc.logged_figures(printed, WANTED, spec)
    assert figures["ota", "ss_hot vdd=1.32", "idd_ua"] == 640.5
    assert figures["ota", "ss_hot", "idd_ua"] == 617.97
    folder.joinpath("run.log").unlink()
    with pytest.raises(sim.SimError, match="ss_hot_vdd_1.32/run.log is missing"):
        otadoc.logged_figures(printed, WANTED, spec)


@pytest.mark.parametrize("change, words", [
    (lambda log: log.unlink(), "missing"),
    (lambda log: log.write_text("dm_pm_oa2_deg = 9.4027000000e+01\n"), "no value for dm_pm_deg"),
    (lambda log: log.write_text(log.read_text().replace("8.8100000000e+01", "nan")), "dm_pm_deg is nan"),
    (lambda log: log.write_text(log.read_text() + "dm_pm_deg = 1\n"), "twice"),
    (lambda log: log.write_text("Error: no such vector\n" + log.read_text()), "ngspice reported"),
])
def test_bad_log(spec, change, words):
    change(spec / "loops" / "ss_hot" / "run.log")
    printed = otadoc.parse_output(OUTPUT, ("ota", "loops"), CORNERS)
    with pytest.raises(sim.SimError, match=words):
        otadoc.logged_figures(printed, WANTED, spec)


# ---- tables ------------------------------------------------------------------------

COLUMNS = (
    Column("bias.ibias_ua", "IBIAS (uA)", ".2f"),
    Column("bias.ibias_ua", "ratio to tt", ".3f", against="tt"),
    Column("ota.t_wake_us ota.t_wake_unloaded_us", "wake (us)", ".3f"),
    Column("bias.ipd_ua", "PD (uA)", otadoc.significant(2)),
)
FIGURES = {
    ("bias", "tt", "ibias_ua"): 9.9954, ("bias", "ss_hot", "ibias_ua"): 10.202,
    ("ota", "tt", "t_wake_us"): 0.062106, ("ota", "ss_hot", "t_wake_us"): 0.081788,
    ("ota", "tt", "t_wake_unloaded_us"): 0.058931, ("ota", "ss_hot", "t_wake_unloaded_us"): 0.076956,
    ("bias", "tt", "ipd_ua"): 0.0040216, ("bias", "ss_hot", "ipd_ua"): 1.8611e-05,
}
ROWS = {
    "tt": "| tt | 10.00 | 1.000 | 0.062 / 0.059 | 0.0040 |",
    "ss_hot": "| ss_hot | 10.20 | 1.021 | 0.082 / 0.077 | 0.000019 |",
}


@pytest.mark.parametrize("order", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_table_in_both_orders(order):
    figures = dict(reversed(FIGURES.items())) if order[0] == "tt" else FIGURES
    text = otadoc.corner_table(COLUMNS, figures, order)
    print(text, flush=True)
    lines = text.splitlines()
    assert lines[0] == "| corner | IBIAS (uA) | ratio to tt | wake (us) | PD (uA) |"
    assert lines[1] == "|---|---|---|---|---|"
    assert lines[2:] == [ROWS[corner] for corner in order]


def test_table_with_a_missing_figure():
    figures = dict(FIGURES)
    del figures["ota", "ss_hot", "t_wake_unloaded_us"]
    with pytest.raises(DocError, match="no figure ota.t_wake_unloaded_us at ss_hot"):
        otadoc.corner_table(COLUMNS, figures, CORNERS)
    figures = dict(FIGURES)
    del figures["bias", "tt", "ibias_ua"]
    with pytest.raises(DocError, match="no figure bias.ibias_ua at tt"):
        otadoc.corner_table(COLUMNS, figures, ["ss_hot"])


def test_ratio_to_nothing():
    figures = dict(FIGURES)
    figures["bias", "tt", "ibias_ua"] = 0.0
    with pytest.raises(DocError, match="0 at tt"):
        otadoc.corner_table(COLUMNS, figures, CORNERS)


def test_garbled_column():
    with pytest.raises(DocError, match="not bench.figure"):
        otadoc.corner_table((Column("ibias_ua", "IBIAS", ".2f"),), FIGURES, CORNERS)


@pytest.mark.parametrize("value, text", [(0.0040216, "0.0040"), (0.56257, "0.56"), (0.09996, "0.10"),
                                         (1.8611e-05, "0.000019"), (0.0, "0"), (24.538, "25")])
def test_significant(value, text):
    assert otadoc.significant(2)(value) == text


def test_every_column_names_a_bench_of_the_run():
    for column in otadoc.CORNER_COLUMNS + otadoc.BIAS_COLUMNS:
        for bench, _ in column.names():
            assert bench in otadoc.BENCHES, column.heading


# ---- the page ------------------------------------------------------------------------

PROSE = "# OTA\r\n\nSome prose, with a | pipe.  \n\n"
PAGE = (otadoc.HEADER + PROSE + "<!-- otadoc: one -->\nold table\n<!-- otadoc: end -->\n"
        + "middle prose\n\n<!-- otadoc: two -->\n<!-- otadoc: end -->\ntrailing prose without a newline")


def test_rewrite_keeps_the_prose():
    out = otadoc.rewrite(PAGE, {"one": "| a |\n|---|\n| 1 |", "two": "caption\n\n| b |\n"})
    print(out, flush=True)
    assert out == (otadoc.HEADER + PROSE + "<!-- otadoc: one -->\n| a |\n|---|\n| 1 |\n\n<!-- otadoc: end -->\n"
                   + "middle prose\n\n<!-- otadoc: two -->\ncaption\n\n| b |\n\n<!-- otadoc: end -->\n"
                   + "trailing prose without a newline")
    assert otadoc.rewrite(out, {"one": "| a |\n|---|\n| 1 |", "two": "caption\n\n| b |\n"}) == out


@pytest.mark.parametrize("change, words", [
    (lambda page: page.replace("<!-- otadoc: two -->\n", ""), "an end marker without a start"),
    (lambda page: page.replace("<!-- otadoc: end -->\nmiddle", "middle"), "two opens inside one"),
    (lambda page: page.rsplit("<!-- otadoc: end -->", 1)[0], "two is never closed"),
    (lambda page: page.replace("<!-- otadoc: two -->\n<!-- otadoc: end -->\n", ""), "no marker for two"),
    (lambda page: page.replace("otadoc: two", "otadoc: one"), "one appears twice"),
    (lambda page: page.replace("otadoc: two", "otadoc: three"), "no table is called three"),
    (lambda page: page.replace("<!-- otadoc: two -->", "<!-- otadoc: two"), "garbled marker"),
    (lambda page: page.replace("<!-- otadoc: end -->\nmiddle", "<!--otadoc: end-->\nmiddle"), "garbled marker"),
    (lambda page: page[len(otadoc.HEADER):], "does not begin"),
])
def test_bad_markers(change, words):
    with pytest.raises(DocError, match=words):
        otadoc.rewrite(change(PAGE), {"one": "| a |", "two": "| b |"})


def test_committed_page_has_every_marker():
    page = otadoc.PAGE.read_text()
    out = otadoc.rewrite(page, dict.fromkeys(otadoc.BLOCKS, "| x |"))
    assert out.count("| x |") == len(otadoc.BLOCKS)


# ---- the operating-point deck ------------------------------------------------------------

def test_operating_deck(pdk_root):
    corner = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 27}
    bench = "* ota bench\nVddol vddol 0 dc {vdd}\n.control\nac dec 50 1k 2G\n.endc\n.end\n"
    deck, names = otadoc.operating_deck(corner, ".subckt ota\n.ends", bench)
    print(deck, flush=True)
    assert "res_typ" in deck and "cap_typ" in deck and ".temp 27" in deck and ".param vdd=1.2" in deck
    assert "ac dec" not in deck and deck.count(".control") == 1
    assert "let id_m5p_ua = abs(@n.xol.xm5p.nsg13_lv_pmos[ids]) * 1e6" in deck
    assert "let gm_m7p_us = abs(@n.xol.xm7p.nsg13_lv_nmos[gm]) * 1e6" in deck
    assert names[0] == "idd_ua" and len(names) == 1 + 2 * len(otadoc.GMID_DEVICES)
    with pytest.raises(DocError, match="no .control"):
        otadoc.operating_deck(corner, "", "* ota bench\n.end\n")


# ---- the signoff command ---------------------------------------------------------------

def fake_run(returncode, stdout="", stderr="", error=None):
    def run(command, **options):
        print("would run", " ".join(command), flush=True)
        assert command[:3] == ["signoff", "sim", otadoc.CONFIG] and "--schematic" in command
        assert options["env"]["OMP_NUM_THREADS"] == "1"
        if error:
            raise error
        return otadoc.subprocess.CompletedProcess(command, returncode, stdout, stderr)
    return run


def test_signoff_output_is_kept(tmp_path, monkeypatch):
    monkeypatch.setattr(otadoc.subprocess, "run", fake_run(0, OUTPUT))
    output, log = otadoc.run_signoff(tmp_path / "corners", 3)
    assert output == OUTPUT
    assert log.read_text() == OUTPUT


@pytest.mark.parametrize("benches, options", [(otadoc.BENCHES, ()), (("notch",), ("--corner", "tt"))])
def test_run_is_the_command_that_the_page_names(tmp_path, monkeypatch, benches, options):
    seen = []
    def run(command, **_):
        seen.append(command)
        return otadoc.subprocess.CompletedProcess(command, 0, OUTPUT, "")
    monkeypatch.setattr(otadoc.subprocess, "run", run)
    otadoc.run_signoff(tmp_path / "corners", 3, benches, options)
    assert seen == [otadoc.command(benches, options) + ["-j", "3", "--out", str(tmp_path / "corners")]]
    assert otadoc.COMMAND == "signoff sim signoff/notch.toml ota loops bias noise --schematic"


def test_run_in_a_copy_imports_this_checkout(tmp_path, monkeypatch):
    seen = {}
    def run(command, **options):
        seen.update(options)
        return otadoc.subprocess.CompletedProcess(command, 0, OUTPUT, "")
    monkeypatch.setattr(otadoc.subprocess, "run", run)
    (tmp_path / "copy").mkdir()
    otadoc.run_signoff(tmp_path / "copy" / "runs", 3, root=tmp_path / "copy", timeout=7)
    assert seen["cwd"] == tmp_path / "copy" and seen["timeout"] == 7
    assert seen["env"]["PYTHONPATH"] == str(otadoc.ROOT)


@pytest.mark.parametrize("run, words", [
    (fake_run(1, OUTPUT, "Traceback: boom\n"), "exited with 1"),
    (fake_run(2, "", "SIGNOFF ERROR: no bench loops\n"), "SIGNOFF ERROR"),
    (fake_run(0, error=FileNotFoundError("signoff")), "not on PATH"),
    (fake_run(0, error=otadoc.subprocess.TimeoutExpired("signoff", 1)), "did not finish"),
])
def test_signoff_that_fails(tmp_path, monkeypatch, run, words):
    monkeypatch.setattr(otadoc.subprocess, "run", run)
    with pytest.raises(DocError, match=words):
        otadoc.run_signoff(tmp_path / "corners", 3)


# ---- the netlists that signoff reads ---------------------------------------------------

def test_netlists_of_another_design(tmp_path, monkeypatch):
    from nilnotchkit.blocks import point
    design = point.load()
    monkeypatch.setattr(otadoc, "NETLISTS", tmp_path)
    with pytest.raises(DocError, match="ota.spice is missing"):
        otadoc.check_netlists(design)
    (tmp_path / "ota.spice").write_text(otadoc.ota.netlist(design, point.units()))
    (tmp_path / "bias.spice").write_text(otadoc.bias.netlist(design, point.units(), otadoc.bias.pair_size()))
    otadoc.check_netlists(design)
    (tmp_path / "bias.spice").write_text((tmp_path / "bias.spice").read_text().replace("ng=4", "ng=2", 1))
    with pytest.raises(DocError, match="bias.spice is not what design/notch.toml writes"):
        otadoc.check_netlists(design)


# ---- the largest noise elements ---------------------------------------------------------

POST_LOG = """oa1_share_pct = 24.3
largest_1_pct = 10.641
largest 1: R2N 10.641 %
largest_2_pct = 10.641
largest 2: R2P 10.641 %
largest_3_pct = 8.2
largest 3: OA1.M3 8.200 %
largest_4_pct = 8.2
largest 4: OA1.M4 8.200 %
"""
LARGEST_FIGURES = {("noise", "tt", "largest_1_pct"): 10.641, ("noise", "tt", "largest_2_pct"): 10.641,
                   ("noise", "tt", "largest_3_pct"): 8.2}


def post_log(tmp_path, text):
    folder = tmp_path / "noise" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)
    return tmp_path


def test_largest_elements_in_rank_order(tmp_path):
    spec = post_log(tmp_path, POST_LOG)
    assert otadoc.largest_devices(spec, "tt", LARGEST_FIGURES) == [("R2N", 10.641), ("R2P", 10.641), ("OA1.M3", 8.2)]


@pytest.mark.parametrize("text, words", [
    (POST_LOG.replace("largest 3: OA1.M3 8.200 %", "largest 3: OA1.M3 8.200"), "garbled line"),
    (POST_LOG.replace("largest 3: OA1.M3 8.200 %", "largest 3: OA1.M3 8.2x %"), "has no number"),
    (POST_LOG.replace("largest 3: OA1.M3 8.200 %", "largest 3: OA1.M3 nan %"), "is nan"),
    (POST_LOG.replace("largest 3: OA1.M3 8.200 %", "largest 3: OA1.M3 9.100 %"), "differs from largest_3_pct"),
    (POST_LOG.replace("largest 3: OA1.M3 8.200 %\n", ""), "no device of rank 3"),
    (POST_LOG + "largest 2: R2P 10.641 %\n", "printed twice"),
])
def test_garbled_share_log_fails(tmp_path, text, words):
    spec = post_log(tmp_path, text)
    with pytest.raises(DocError, match=words):
        otadoc.largest_devices(spec, "tt", LARGEST_FIGURES)


def test_missing_share_log_fails(tmp_path):
    with pytest.raises(DocError, match="is missing"):
        otadoc.largest_devices(tmp_path, "tt", LARGEST_FIGURES)

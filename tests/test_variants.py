"""Comparison of the OTA's output stages: the copies, signoff's row lines and the tables"""

from pathlib import Path

import pytest

from nilnotchkit.blocks import benches, point, variants
from nilnotchkit.scaling.network import Network

ROOT = Path(__file__).resolve().parents[1]

MET = "row t_enable, met on the schematic: 0.859583 us (at most 2) at tt; 7 values from 0.42 to 0.86"
MISSED = "row thd, missed on the schematic: -46.21981 dB (at most -50) at ss_hot"
MEASURED = "row ipd_hot, measured on the schematic: 1.018956 uA (no limit) at ss_hot; 3 values from 1.019 to 6.4743"
SAMPLE = "row depth_mc, met on the schematic: 38.28814 dB (at least 25) at tt sample 17; 30 values from 38.288 to 38.766"
SPREAD = ("row bias_current_spread, met on the schematic: 0.0153479 sigma/mean (at most 0.0167) at ff_hot, "
          "sigma/mean of 30 samples; 2 values from 0.01236 to 0.015348")
END = "Not a sign-off. Schematic of notch; runs in build/runs/x/spec"


def output(*lines):
    return "\n".join(["supply tt: idd_ma=0.8", *lines, END]) + "\n"


# ---- the design point of each stage -------------------------------------------------

def test_stage_line_is_replaced_once():
    text = (ROOT / "design" / "notch.toml").read_text()
    for stage in ("class_a", "class_ab"):
        changed = variants.with_stage(text, stage)
        assert variants.STAGE_LINE.findall(changed) == [stage]
        assert len(changed.splitlines()) == len(text.splitlines())


@pytest.mark.parametrize("text, stage, words", [
    ('output_stage = "class_ab"\n', "class_c", "'class_c' is not one of"),
    ("[ota]\nibias_ua = 10.0\n", "class_a", "0 output_stage lines"),
    ('output_stage = "class_a"\noutput_stage = "class_ab"\n', "class_a", "2 output_stage lines"),
    ('output_stage = class_a\n', "class_a", "0 output_stage lines"),
])
def test_bad_stage_lines_fail(text, stage, words):
    with pytest.raises(variants.VariantError, match=words):
        variants.with_stage(text, stage)


def test_copy_writes_its_own_stage(tmp_path):
    place = variants.prepare("class_a", tmp_path)
    netlist = (place / "build" / "netlists" / "ota.spice").read_text()
    assert "XM7P OUTP IBIAS VSS VSS" in netlist and "XCKP_1" not in netlist
    assert ".ht)" not in (place / "benches" / "ota.sp").read_text()
    assert (place / "benches" / "enable.sp").read_text() == (ROOT / "benches" / "enable.sp").read_text()
    place = variants.prepare("class_ab", tmp_path)
    assert "XM7P OUTP SGP VSS VSS" in (place / "build" / "netlists" / "ota.spice").read_text()
    print("class_a and class_ab copies written from one design point", flush=True)


def test_missing_input_fails(tmp_path):
    root = tmp_path / "root"
    (root / "design").mkdir(parents=True)
    with pytest.raises(variants.VariantError, match="design/notch.toml is missing"):
        variants.prepare("class_a", tmp_path / "out", root)


# ---- signoff's row lines ---------------------------------------------------------

def test_rows_are_read_with_their_worst_and_place():
    found = variants.rows(output(MET, MISSED, MEASURED, SAMPLE, SPREAD))
    assert found["t_enable"] == ("met", 0.859583, "us", "at most 2", "tt")
    assert found["thd"] == ("missed", -46.21981, "dB", "at most -50", "ss_hot")
    assert found["ipd_hot"][0] == "measured" and found["ipd_hot"][3] == "no limit"
    assert found["depth_mc"][4] == "tt sample 17"
    assert found["bias_current_spread"][2] == "sigma/mean"
    assert found["bias_current_spread"][4] == "ff_hot, sigma/mean of 30 samples"


@pytest.mark.parametrize("text, words", [
    (output(MET.replace("0.859583", "0.86us")), "has no number"),
    (output(MET.replace("0.859583", "nan")), "is nan"),
    (output(MET.replace("met on", "passed on")), "garbled row line"),
    (output(MET.replace(" (at most 2)", "")), "garbled row line"),
    (output(MET, MET), "printed twice"),
    (output(), "prints no row"),
    (output(MET).replace(END, ""), "did not finish"),
])
def test_garbled_and_missing_rows_fail(text, words):
    with pytest.raises(variants.VariantError, match=words):
        variants.rows(text)


def test_row_table_needs_the_same_rows():
    printed = {"class_a": variants.rows(output(MET, MISSED)), "class_ab": variants.rows(output(MET))}
    with pytest.raises(variants.VariantError, match="print different rows"):
        variants.row_table(printed, ["class_a", "class_ab"])
    printed["class_ab"] = variants.rows(output(MISSED.replace("-46.21981", "-66.1").replace("missed", "met"), MET))
    table = variants.row_table(printed, ["class_a", "class_ab"]).splitlines()
    assert table[2] == "| t_enable | at most 2 | us | 0.8596 at tt | 0.8596 at tt |"
    assert table[3] == "| thd | at most -50 | dB | -46.22 at ss_hot, missed | -66.1 at ss_hot |"


# ---- the sinks' idle against the full-scale DC current ------------------------------

def test_full_scale_dc_current_by_hand():
    # 0.2 V over 5 kOhm, and over R2 and R4 of 10 kOhm each: 40 + 20 + 20 uA
    net = Network(R1=10e3, R2=10e3, R3=8e3, R4=10e3, CA=1e-12, CB=1e-12, C1=1e-13)
    assert variants.full_scale_dc_ua(net) == pytest.approx(80.0, rel=1e-12)
    doubled = Network(R1=10e3, R2=20e3, R3=8e3, R4=20e3, CA=1e-12, CB=1e-12, C1=1e-13)
    assert variants.full_scale_dc_ua(doubled) == pytest.approx(60.0, rel=1e-12)
    # the design point's y1 and y2 scale R2 and R4 from 10 kOhm by 1/y1 and 1/y2, and
    # each is drawn in whole rppd units (R2 in an even count, for its two halves)
    y1, y2 = benches.factors(point.load(ROOT / "design" / "notch.toml"))
    ideal = 0.2 * (1 / 5e3 + y1 / 10e3 + y2 / 10e3) * 1e6
    drawn = benches.drawn(ROOT)
    hand = 0.2 * (1 / 5e3 + 1 / (drawn.counts["R2"] * drawn.r_unit) + 1 / (drawn.counts["R4"] * drawn.r_unit)) * 1e6
    typical = variants.full_scale_dc_ua(drawn.typical)
    print(f"full-scale DC current at tt from the drawn units: {typical:.2f} uA; by hand {hand:.2f} uA from "
          f"{drawn.counts['R2']} and {drawn.counts['R4']} units of {drawn.r_unit:.1f} Ohm, {ideal:.2f} uA "
          f"from y1 = {y1:g} and y2 = {y2:g} before the units are drawn", flush=True)
    assert typical == pytest.approx(hand, rel=1e-3)
    assert typical == pytest.approx(ideal, rel=0.03)


def test_idle_scales_with_the_bias_current():
    assert variants.notch_idle_ua(110.0, 10.0, 9.0) == pytest.approx(99.0, rel=1e-12)
    assert variants.notch_idle_ua(110.0, 10.0, 11.0) == pytest.approx(121.0, rel=1e-12)
    with pytest.raises(variants.VariantError, match="not positive"):
        variants.notch_idle_ua(110.0, 0.0, 9.0)

"""Enable bench tests"""

import re
import subprocess
from pathlib import Path

import pytest

from nilnotchkit import sim
from nilnotchkit.blocks import benches, bias, notch, ota, point

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "enable.sp"
CASES = ["pd", "pd_unloaded", "sleep", "sleep_unloaded", "ramp", "ramp_unloaded"]
FIGURES = {
    "t_settle_us": "pd",
    "t_settle_unloaded_us": "pd_unloaded",
    "t_settle_sleep_us": "sleep",
    "t_settle_sleep_unloaded_us": "sleep_unloaded",
    "t_settle_ramp_us": "ramp",
    "t_settle_ramp_unloaded_us": "ramp_unloaded",
}
DM_FINAL = -0.4
CM_FINAL = 0.69



# ---- pieces of the committed deck ----------------------------------------------

def deck_lines():
    return DECK.read_text().splitlines()


def deck_line(start):
    found = [line for line in deck_lines() if line.startswith(start)]
    assert len(found) == 1, start
    return found[0]


def loop_body(analysis):
    """The body of the case loop that follows the deck's line starting with analysis."""
    lines = deck_lines()
    start = next(i for i, line in enumerate(lines) if line.startswith(analysis))
    first = next(i for i in range(start, len(lines)) if lines[i].startswith("foreach case "))
    last = next(i for i in range(first, len(lines)) if lines[i] == "end")
    return lines[first + 1:last]


def body_block(body, start):
    """The lines of a loop body from the one starting with start to its own end."""
    first = next(i for i, line in enumerate(body) if line.strip().startswith(start))
    if not body[first].strip().startswith("if "):
        return body[first:first + 1]
    last = next(i for i in range(first, len(body)) if body[i].strip() == "end")
    return body[first:last + 1]


def form_block():
    """The deck's choice of form and its window check, from the top of its control block."""
    lines = deck_lines()
    first = lines.index(".control") + 1
    return lines[first:lines.index("* settled values, PD low; op is the first analysis, so its plot is op1")]


def run_case(tmp_path, circuit, values, analysis, block, names, printed=True, form="short"):
    """Run deck lines for a stand-in case x: the form, op values into op1, one analysis, the lines.

    The names are read from the log, and printed after the lines unless they print them.
    """
    deck = "\n".join(["* enable stand-in", "V1 a 0 1", "R1 a 0 1k", *circuit, ".control", *form_block(), "op",
                      *[f"let {name} = {value}" for name, value in values.items()],
                      *([analysis] if analysis else []), "set case = x", *block,
                      *[f"print {name}" for name in names if printed], ".endc", ".end", ""])
    return sim.read_figures(sim.run(deck, tmp_path, form=form), names)


def pwl(points):
    return "pwl(" + " ".join(f"{t:g}u {v:.6g}" for t, v in points) + ")"


def outputs(dm_points, cm_points):
    """A stand-in output pair for case x, built from its DM and CM waves."""
    return [f"Vdm dm 0 {pwl(dm_points)}", f"Vcm cm 0 {pwl(cm_points)}",
            "Boutp outp_x 0 v = v(cm) + v(dm) / 2", "Boutn outn_x 0 v = v(cm) - v(dm) / 2"]


def settle(tmp_path, dm_points, cm_points, form="short"):
    values = {"dm_x": DM_FINAL, "cm_x": CM_FINAL}
    found = run_case(tmp_path, outputs(dm_points, cm_points), values, deck_line("tran "),
                     loop_body("tran "), ["settle_x"], form=form)
    return found["settle_x"]


# DM reaches its final value at 1.2 us and CM at 0.5 us, before the 1 us start
DM_SETTLED = [(0, 0), (1.0, 0), (1.2, DM_FINAL), (4, DM_FINAL)]
CM_SETTLED = [(0, 0), (0.5, CM_FINAL), (4, CM_FINAL)]
EARLY_US = 0.2 * (1 - 0.01)


def bump(final, height):
    """A wave settled at 1.2 us that leaves its final value by height from 2.0 to 2.3 us."""
    return [(0, 0), (1.0, 0), (1.2, final), (2.0, final), (2.1, final + height),
            (2.2, final + height), (2.3, final), (4, final)]


def bump_exit_us(height, band):
    return 2.2 + 0.1 * (1 - band / abs(height))


# ---- the deck's own figures ----------------------------------------------------

def test_every_loop_runs_every_case():
    loops = [line for line in deck_lines() if line.startswith("foreach case ")]
    assert len(loops) == 3
    for line in loops:
        assert line.split()[2:] == CASES, line


def test_figures_come_from_their_cases():
    for figure, case in FIGURES.items():
        assert deck_line(f"let {figure} = ") == f"let {figure} = settle_{case}"
    printed = [word for line in deck_lines() if line.startswith("print t_settle") for word in line.split()[1:]]
    assert printed == list(FIGURES)


# ---- the 1 % and 10 mV bands ----------------------------------------------------

@pytest.mark.parametrize("share, leaves", [(0.0099, False), (0.0101, True)])
def test_dm_band_at_its_edge(pdk_root, tmp_path, share, leaves):
    height = share * abs(DM_FINAL)
    found = settle(tmp_path, bump(DM_FINAL, height), CM_SETTLED)
    expected = bump_exit_us(height, 0.01 * abs(DM_FINAL)) - 1 if leaves else EARLY_US
    print(f"DM off by {share:.2%} at 2.1 us: settles at {found:.4f} us", flush=True)
    assert found == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("height, leaves", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
def test_cm_band_at_its_edge(pdk_root, tmp_path, height, leaves):
    # DM settles at 1.2 us, so a CM that leaves its band later wins the pick
    found = settle(tmp_path, DM_SETTLED, bump(CM_FINAL, height))
    expected = bump_exit_us(height, 0.01) - 1 if leaves else EARLY_US
    print(f"CM off by {height * 1e3:+.1f} mV at 2.1 us: settles at {found:.4f} us", flush=True)
    assert found == pytest.approx(expected, abs=2e-3)


END_ERROR = "error: the output of x lies outside its band around the operating point in the end span"


@pytest.mark.parametrize("form, stop", [("short", 3.2), ("long", 6.0)])
@pytest.mark.parametrize("dm_share, cm_off, passes", [
    (0.0099, 0.0, True), (0.0101, 0.0, False), (0.0, 0.0099, True), (0.0, 0.0101, False),
])
def test_end_outside_a_band_voids(pdk_root, tmp_path, form, stop, dm_share, cm_off, passes):
    # both waves drift from their final values over the 0.1 us before the end span and stay there
    dm_end = DM_FINAL * (1 + dm_share)
    drift = [stop - 0.3, stop - 0.2]
    dm = [(0, 0), (1.0, 0), (1.2, DM_FINAL), (drift[0], DM_FINAL), (drift[1], dm_end), (7, dm_end)]
    cm = [(0, 0), (0.5, CM_FINAL), (drift[0], CM_FINAL), (drift[1], CM_FINAL + cm_off), (7, CM_FINAL + cm_off)]
    if passes:
        settle(tmp_path, dm, cm, form)
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            settle(tmp_path, dm, cm, form)
        assert END_ERROR in (tmp_path / "run.log").read_text()
    print(f"{form} form, end off by {dm_share:.2%} DM, {cm_off * 1e3:.1f} mV CM: {'kept' if passes else 'voided'}",
          flush=True)


@pytest.mark.parametrize("leaves_at, passes", [(3.05, False), (2.9, True)])
def test_an_exit_inside_the_end_span_voids_though_the_end_is_in_band(pdk_root, tmp_path, leaves_at, passes):
    # DM leaves its band by 2 % for 0.05 us and is back before the end at 3.2 us
    off = DM_FINAL * 1.02
    dm = [(0, 0), (1.0, 0), (1.2, DM_FINAL), (leaves_at, DM_FINAL), (leaves_at + 0.001, off),
          (leaves_at + 0.05, off), (leaves_at + 0.051, DM_FINAL), (7, DM_FINAL)]
    if passes:
        settle(tmp_path, dm, CM_SETTLED)
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            settle(tmp_path, dm, CM_SETTLED)
        assert END_ERROR in (tmp_path / "run.log").read_text()
    print(f"DM out of band from {leaves_at} us for 0.05 us: {'kept' if passes else 'voided'}", flush=True)


@pytest.mark.parametrize("stop, passes", [(3.2e-6, True), (3.19e-6, False), (2.5e-6, False)])
def test_a_window_shorter_than_the_limit_and_the_span_voids(pdk_root, tmp_path, stop, passes):
    block = [line.replace("let stop = 3.2e-6", f"let stop = {stop:g}") for line in form_block()]
    assert block != form_block() or stop == 3.2e-6
    deck = "\n".join(["* enable window", "V1 a 0 1", "R1 a 0 1k", ".control", *block, "op", "print stop",
                      ".endc", ".end", ""])
    if passes:
        assert sim.read_figures(sim.run(deck, tmp_path), ["stop"])["stop"] == pytest.approx(stop)
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            sim.run(deck, tmp_path)
        assert "the window ends before 2 us after the PD edge" in (tmp_path / "run.log").read_text()
    print(f"window to {stop * 1e6:.2f} us: {'kept' if passes else 'voided'}", flush=True)


def test_a_form_other_than_short_or_long_voids(pdk_root, tmp_path):
    deck = "\n".join(["* enable form", "V1 a 0 1", "R1 a 0 1k", ".control", *form_block(), "op", "print stop",
                      ".endc", ".end", ""])
    assert sim.read_figures(sim.run(deck, tmp_path / "long", form="long"), ["stop"])["stop"] == pytest.approx(6e-6)
    (tmp_path / "bad").mkdir()
    (tmp_path / "bad" / "run.sp").write_text(deck)
    (tmp_path / "bad" / ".spiceinit").write_text(sim.spiceinit().replace("bench_form=short", "bench_form=medium"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path / "bad", capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 1 and "not short or long" in result.stdout
    print("bench_form medium voided", flush=True)


def test_settled_before_the_start_voids(pdk_root, tmp_path):
    dm = [(0, 0), (0.6, 0), (0.8, DM_FINAL), (4, DM_FINAL)]
    with pytest.raises(sim.SimError, match="exited with 1"):
        settle(tmp_path, dm, CM_SETTLED)
    assert "error: the settling time of x is not positive" in (tmp_path / "run.log").read_text()
    print("outputs settled before 1 us: voided", flush=True)


# ---- the later of the two exits, and the sign of the time ----------------------

@pytest.mark.parametrize("dm_last, cm_last", [(1.4e-6, 1.1e-6), (1.1e-6, 1.4e-6), (0.7e-6, 1.3e-6), (1.3e-6, 0.7e-6)])
def test_later_exit_in_both_orders(pdk_root, tmp_path, dm_last, cm_last):
    body = loop_body("tran ")
    block = body_block(body, "let last = ") + body_block(body, "let settle_$case = ")
    found = run_case(tmp_path, [], {"dm_last_x": dm_last, "cm_last_x": cm_last}, None, block, ["settle_x"])
    print(f"exits {dm_last * 1e6:.1f} / {cm_last * 1e6:.1f} us: settles at {found['settle_x']:.3f} us", flush=True)
    assert found["settle_x"] == pytest.approx((max(dm_last, cm_last) - 1e-6) * 1e6, abs=1e-9)


@pytest.mark.parametrize("last, passes", [(1.001e-6, True), (1.0e-6, False), (0.999e-6, False), (0.2e-6, False)])
def test_time_not_positive_voids(pdk_root, tmp_path, last, passes):
    body = loop_body("tran ")
    block = body_block(body, "let last = ") + body_block(body, "let settle_$case = ") + body_block(body, "if settle_$case")
    values = {"dm_last_x": last, "cm_last_x": 0.5e-6}
    if passes:
        run_case(tmp_path, [], values, None, block, ["settle_x"])
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            run_case(tmp_path, [], values, None, block, ["settle_x"])
        assert "is not positive" in (tmp_path / "run.log").read_text()
    print(f"last exit at {last * 1e6:.3f} us: {'kept' if passes else 'voided'}", flush=True)


# ---- the settled output against the DC gain (DR17) -----------------------------

def gain_case(tmp_path, gain, dm):
    """The deck's 10 Hz gain loop on a stand-in of the given gain whose operating point read dm."""
    circuit = ["Vinp inp_x 0 dc 0 ac 0.5", "Vinn inn_x 0 dc 0 ac 0.5 180",
               f"Eoutp outp_x 0 inp_x inn_x {gain / 2}", f"Eoutn outn_x 0 inp_x inn_x {-gain / 2}"]
    values = {"dm_x": dm, "in_x": 0.4}
    return lambda: run_case(tmp_path, circuit, values, deck_line("ac "), loop_body("ac "), ["dc_gain_x"], printed=False)


@pytest.mark.parametrize("ratio, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_settled_output_against_the_dc_gain(pdk_root, tmp_path, ratio, passes):
    gain = -0.99
    run = gain_case(tmp_path, gain, 0.4 * gain * ratio)
    if passes:
        assert run()["dc_gain_x"] == pytest.approx(gain, rel=1e-9)
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            run()
        assert "more than 1 % off its input times the DC gain" in (tmp_path / "run.log").read_text()
    print(f"settled output {ratio:.4f} x input x gain: {'kept' if passes else 'voided'}", flush=True)


@pytest.mark.parametrize("gain, passes", [(-0.892, True), (-0.890, False), (-1.121, True), (-1.123, False)])
def test_dc_gain_within_a_db_of_unity(pdk_root, tmp_path, gain, passes):
    run = gain_case(tmp_path, gain, 0.4 * gain)
    if passes:
        assert run()["dc_gain_x"] == pytest.approx(gain, rel=1e-9)
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            run()
        assert "lies more than 1 dB from the notch's -1" in (tmp_path / "run.log").read_text()
    print(f"10 Hz gain {gain}: {'kept' if passes else 'voided'}", flush=True)


# ---- the supply current at the end against the operating point's (DR19) --------

@pytest.mark.parametrize("idd_ratio, iramp_ratio, passes", [
    (1.049, 1.0, True), (1.051, 1.0, False), (0.951, 1.0, True), (0.949, 1.0, False),
    (1.0, 1.049, True), (1.0, 1.051, False), (1.0, 0.951, True), (1.0, 0.949, False),
])
def test_end_current_against_the_operating_point(pdk_root, tmp_path, idd_ratio, iramp_ratio, passes):
    lines = deck_lines()
    first = next(i for i, line in enumerate(lines) if line.startswith("if abs(idd_end_ma"))
    block = lines[first:lines.index("end", first) + 1]
    values = {"idd_op_ma": 3.2, "idd_end_ma": 3.2 * idd_ratio, "iramp_op_ma": 1.6, "iramp_end_ma": 1.6 * iramp_ratio}
    run = lambda: run_case(tmp_path, [], values, None, block, ["idd_end_ma"])
    if passes:
        run()
    else:
        with pytest.raises(sim.SimError, match="exited with 1"):
            run()
        assert "more than 5 % off the operating point's" in (tmp_path / "run.log").read_text()
    print(f"end currents {idd_ratio:.3f} / {iramp_ratio:.3f} of the operating point's: "
          f"{'kept' if passes else 'voided'}", flush=True)


def test_zero_input_gain_restores_every_input():
    # each source set to 0 for the 10 Hz gain is set back before the transient
    lines = deck_lines()
    zeroed = {line.split()[1] for line in lines if line.startswith("alter ") and line.endswith("dc = 0")}
    restored = {line.split()[1]: line.split()[-1] for line in lines if line.startswith("alter ") and
                not line.endswith("dc = 0") and not line.split()[1].startswith("@")}
    assert zeroed == set(restored) == {"vinp_pd", "vinn_pd", "vinp_pd_unloaded", "vinn_pd_unloaded", "vinp_ramp",
                                       "vinn_ramp", "vinp_ramp_unloaded", "vinn_ramp_unloaded", "vfs"}
    for name, value in restored.items():
        source = next(line for line in lines if line.lower().startswith(name + " "))
        assert f"dc {value} " in source + " ", (name, source)
    assert lines.index(deck_line("ac ")) < min(i for i, line in enumerate(lines) if line.startswith("alter ") and
                                                 not line.endswith("dc = 0")) < lines.index(deck_line("tran "))


def test_waves_hold_the_operating_point_until_the_transient():
    # An operating point that ngspice finds only by its transient op starts from the
    # waves' values at 0 s, so those are the dc values: PD low and the ramp at VDD.
    # The transient's waves are set after the 10 Hz gain and before tran.
    lines = deck_lines()
    vpd = next(line for line in lines if line.startswith("Vpd "))
    vramp = next(line for line in lines if line.startswith("Vramp "))
    assert vpd == "Vpd pd 0 dc 0 pulse(0 0 0.995u 10n 10n 1 2)"
    assert vramp == "Vramp vramp 0 dc {vdd} pwl(0 {vdd} 0.8u {vdd} 1u {vdd})"
    pulse = deck_line("alter @vpd[pulse] = ")
    pwl = deck_line("alter @vramp[pwl] = ")
    assert pulse == "alter @vpd[pulse] = [ $&vdd_dc 0 0.995u 10n 10n 1 2 ]"
    assert pwl == "alter @vramp[pwl] = [ 0 0 0.8u 0 1u $&vdd_dc ]"
    assert deck_line("let vdd_dc = ") == "let vdd_dc = @vdd[dc]"
    assert (lines.index(deck_line("ac ")) < lines.index(deck_line("let vdd_dc = ")) < lines.index(pulse)
            < lines.index(deck_line("tran ")))
    assert lines.index(pwl) < lines.index(deck_line("tran "))


def test_altered_waves_drive_the_transient(pdk_root, tmp_path):
    # the alter lines of the deck, run on a resistor load: PD high until 1 us, the ramp
    # from 0 V at 0.8 us to VDD at 1 us, and both at their dc values for op
    lines = deck_lines()
    deck = "\n".join([
        "* enable bench test: the transient's waves",
        ".param vdd = 1.08",
        "Vdd vdd 0 dc {vdd}",
        next(line for line in lines if line.startswith("Vramp ")),
        next(line for line in lines if line.startswith("Vpd ")),
        "Rpd pd 0 1meg", "Rramp vramp 0 1meg",
        ".control", "op", "let op_pd = v(pd)", "let op_ramp = v(vramp)",
        deck_line("let vdd_dc = "), deck_line("alter @vpd[pulse] = "), deck_line("alter @vramp[pwl] = "),
        "tran 10n 1.5u",
        "meas tran pd_early find v(pd) at=0.5u", "meas tran pd_late find v(pd) at=1.2u",
        "meas tran ramp_early find v(vramp) at=0.5u", "meas tran ramp_late find v(vramp) at=1.2u",
        "let op_pd = op1.op_pd", "let op_ramp = op1.op_ramp",
        "print op_pd op_ramp", ".endc", ".end", ""])
    names = ["op_pd", "op_ramp", "pd_early", "pd_late", "ramp_early", "ramp_late"]
    found = sim.read_figures(sim.run(deck, tmp_path), names)
    print(", ".join(f"{name} {found[name]:.4f} V" for name in names), flush=True)
    assert found["op_pd"] == pytest.approx(0, abs=1e-9) and found["op_ramp"] == pytest.approx(1.08)
    assert found["pd_early"] == pytest.approx(1.08) and found["pd_late"] == pytest.approx(0, abs=1e-9)
    assert found["ramp_early"] == pytest.approx(0, abs=1e-9) and found["ramp_late"] == pytest.approx(1.08)


# ---- the figures as read from a log ----------------------------------------------

def test_missing_and_garbled_figures_fail(tmp_path):
    good = [f"{name} = 0.5" for name in FIGURES]
    log = tmp_path / "run.log"
    log.write_text("\n".join(good) + "\n")
    assert sim.read_figures(log, list(FIGURES)) == {name: 0.5 for name in FIGURES}
    log.write_text("\n".join(good[:-1]) + "\n")
    with pytest.raises(sim.SimError, match="no value for t_settle_ramp_unloaded_us"):
        sim.read_figures(log, list(FIGURES))
    log.write_text("\n".join(good[1:] + ["t_settle_us = 0.5us"]) + "\n")
    with pytest.raises(sim.SimError, match="has no number"):
        sim.read_figures(log, list(FIGURES))
    log.write_text("\n".join(good[1:] + ["t_settle_us = nan"]) + "\n")
    with pytest.raises(sim.SimError, match="is nan"):
        sim.read_figures(log, list(FIGURES))
    print("missing, unitful and nan figures refused", flush=True)


# ---- the whole deck on a dead bias (DR8) -------------------------------------------

def test_dead_bias_voids_the_run(pdk_root, tmp_path, patched_module):
    dead = patched_module(tmp_path / "copy", "enable_dead_bias.patch", "nilnotchkit/blocks/notch.py", "notch_dead")
    design = point.load(ROOT / "design" / "notch.toml")
    text = dead.netlist(design, benches.drawn(ROOT).counts)
    assert "Xoa1 VDD VSS PD VSS " in text
    cells = "\n".join([bias.netlist(design), ota.netlist(design), text])
    body = "\n".join(deck_lines()[1:])
    print("running the enable deck at tt with OA1's bias tied to VSS", flush=True)
    with pytest.raises(sim.SimError, match="exited with 1"):
        sim.run(sim.corner_header("* enable test run") + cells + "\n" + body + "\n", tmp_path / "run")
    voided = [line for line in (tmp_path / "run" / "run.log").read_text().splitlines() if line.startswith("error: ")]
    print(f"voided: {voided}", flush=True)
    assert voided


# ---- class-AB sinks below their full-scale DC current (DR17) ---------------------

def test_quarter_sinks_void_the_dc_gain_check(pdk_root, tmp_path, patched_copy):
    copy = patched_copy(tmp_path / "copy", "classab_sink_quarter.patch", ["design/notch.toml"])
    design = point.load(copy / "design" / "notch.toml")
    design["ota"]["output_stage"] = "class_ab"
    sizes, _ = ota.read(design)
    assert sizes["sink"] == (10.5, 2.0, 2)
    cells = "\n".join([bias.netlist(design), ota.netlist(design), notch.netlist(design, benches.drawn(ROOT).counts)])
    # the deck through its DC-gain check; the transient after it is left out
    lines = deck_lines()
    body = "\n".join(lines[1:lines.index("* last exits from both bands, counted from 1 us")] + [".endc", ".end"])
    print("running the enable deck's DC-gain check at tt with class-AB sinks idling at about 27 uA", flush=True)
    with pytest.raises(sim.SimError, match="exited with 1"):
        sim.run(sim.corner_header("* enable test run") + cells + "\n" + body + "\n", tmp_path / "run")
    text = (tmp_path / "run" / "run.log").read_text()
    print("\n".join(line for line in text.splitlines() if line.startswith(("dm_pd ", "dc_gain_pd ", "error: "))), flush=True)
    voided = [line for line in text.splitlines() if line.startswith("error: ")]
    assert len(voided) == 1
    assert re.fullmatch(r"error: the settled output of \w+ is more than 1 % off its input times the DC gain", voided[0])

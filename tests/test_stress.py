"""Stress bench tests"""

import re
from pathlib import Path

import pytest

from nilnotchkit import sim
from nilnotchkit.blocks import benches, bias, devicevoltage, notch, ota, point

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stress.sp"
COPIES = ("fast_follow", "fast_held", "slow_follow", "slow_held")
FIGURES = ("stress_ds_fast_v", "stress_ds_slow_v", "stress_gate_fast_v", "stress_gate_slow_v",
           "stress_ds_v", "stress_gate_v")
VDD = 1.2
QUIET = 0.6

# the nets that the deck reads, each where its stand-in draws it
NOTCH_NETS = ("ib1", "ib2", "tvocm", "tvref", "cm1", "cm2")
BIAS_NETS = ("sense",)
OTA_NETS = ("d1", "d2", "wk", "cd2")
GATE_NETS = ("sgp", "sgn", "pds")


def deck_nets():
    """The nets of the deck's two lists, as it names them below each copy."""
    lists = [line.split()[2:] for line in DECK.read_text().splitlines() if line.startswith("  foreach net ")]
    assert len(lists) == 2
    return lists


def source(net, excursion):
    """A source that holds net at QUIET, or moves it to a level from 0.5 to 0.6 us.

    A pair of levels moves it to the first from 0.5 us and to the second from 0.7 us.
    """
    if excursion is None:
        return f"V{net} {net} 0 dc {QUIET}"
    levels = excursion if isinstance(excursion, tuple) else (excursion,)
    points = [f"0 {QUIET}"]
    for start, level in zip((0.5, 0.7), levels):
        points += [f"{start}u {QUIET}", f"{start + 0.01:g}u {level}", f"{start + 0.1:g}u {level}",
                   f"{start + 0.11:g}u {QUIET}"]
    return f"V{net} {net} 0 pwl({' '.join(points)})"


def standin(copy, excursions, missing=(), vocm="wake"):
    """A stand-in notch for one copy: its nets at QUIET but where excursions names a level.

    VOCM follows PD as the cell's does, or stays at VSS (vocm="never") or at its
    enabled level (vocm="always").
    """
    level = {"wake": "v(pd) < 0.5 * v(vdd) ? 0.575 * v(vdd) : 0", "never": "0",
             "always": "0.575 * v(vdd)"}[vocm]
    lines = []
    for cell, nets in (("bias", BIAS_NETS + ("pds",)), ("oa1", OTA_NETS + GATE_NETS), ("oa2", OTA_NETS + GATE_NETS)):
        name = f"{cell}_{copy}"
        lines.append(f".subckt {name} vdd")
        for net in nets:
            key = f"x{cell}.{net}"
            if key not in missing:
                lines.append(source(net, excursions.get(key)))
        lines += [f"R{cell} vdd 0 1meg", ".ends"]
    lines += [f".subckt notch_{copy} vdd vss pd inp inn outp outn vocm",
              f"Bvocm vocm 0 v = {level}",
              "Routp outp vocm 1k", "Routn outn vocm 1k", "Rinp inp 0 1meg", "Rinn inn 0 1meg", "Rpd pd 0 1meg"]
    lines += [source(net, excursions.get(net)) for net in NOTCH_NETS if net not in missing]
    lines += [f"Xbias vdd bias_{copy}", f"Xoa1 vdd oa1_{copy}", f"Xoa2 vdd oa2_{copy}", ".ends"]
    return lines


def run(tmp_path, excursions=None, missing=(), vocm="wake"):
    """The committed deck on four stand-in copies; excursions maps a copy to its {net: level}."""
    excursions = excursions or {}
    text = DECK.read_text()
    for copy in COPIES:
        text, count = re.subn(rf"^(X{copy} .*) notch$", rf"\1 notch_{copy}", text, flags=re.M)
        assert count == 1, copy
    cells = [line for copy in COPIES for line in standin(copy, excursions.get(copy, {}), missing, vocm)]
    text = text.replace("\n.end\n", "\n" + "\n".join(cells) + "\n.end\n")
    return sim.read_figures(sim.run(text, tmp_path), FIGURES)


def expect(found, **figures):
    """Every figure at QUIET's distance from a rail but those given."""
    for name in FIGURES:
        wanted = figures.get(name.removesuffix("_v").removeprefix("stress_"), VDD - QUIET)
        assert found[name] == pytest.approx(wanted, abs=2e-3), name


# ---- the deck's own lists ------------------------------------------------------

def test_standin_draws_every_net_of_the_deck():
    drain_nets, gate_nets = deck_nets()
    drawn = set(NOTCH_NETS) | {f"xbias.{n}" for n in BIAS_NETS} | {f"xoa{k}.{n}" for k in (1, 2) for n in OTA_NETS}
    assert set(drain_nets) == drawn
    assert set(gate_nets) == {f"xoa{k}.{n}" for k in (1, 2) for n in GATE_NETS} | {"xbias.pds"}


def test_quiet_copies_read_their_distance_from_the_rails(tmp_path):
    expect(run(tmp_path))


# ---- a net just past each limit --------------------------------------------------

@pytest.mark.parametrize("net", ["ib1", "tvref", "cm2", "xbias.sense", "xoa1.d1", "xoa2.wk", "xoa2.cd2"])
def test_drain_net_below_vss_just_past_the_limit(tmp_path, net):
    found = run(tmp_path, {"fast_held": {net: VDD - 1.501}})
    expect(found, ds_fast=1.501, ds=1.501)


@pytest.mark.parametrize("net", ["ib2", "xoa1.d2", "xoa2.d1"])
def test_drain_net_above_vdd_just_past_the_limit(tmp_path, net):
    found = run(tmp_path, {"slow_follow": {net: 1.501}})
    expect(found, ds_slow=1.501, ds=1.501)


def test_sink_gate_below_vss_just_past_its_limit(tmp_path):
    # the gate also lies 1.001 V from its IBIAS line, across the hold switch
    found = run(tmp_path, {"slow_held": {"xoa2.sgn": VDD - 1.601}})
    expect(found, gate_slow=1.601, gate=1.601, ds_slow=1.001, ds=1.001)


@pytest.mark.parametrize("net", ["xoa1.pds", "xbias.pds"])
def test_slowed_pd_line_above_vdd_just_past_its_limit(tmp_path, net):
    found = run(tmp_path, {"fast_follow": {net: 1.601}})
    expect(found, gate_fast=1.601, gate=1.601)


def test_sink_gate_against_its_own_ibias_line(tmp_path):
    # 0.55 V from the line stays under the quiet nets' 0.6 V; 0.7 V sets the figure
    found = run(tmp_path, {"fast_follow": {"xoa1.sgp": QUIET + 0.55}})
    expect(found, gate_fast=QUIET + 0.55, gate=QUIET + 0.55)
    found = run(tmp_path / "above", {"fast_follow": {"xoa1.sgp": QUIET + 0.7}})
    expect(found, gate_fast=QUIET + 0.7, gate=QUIET + 0.7, ds_fast=0.7, ds=0.7)


# ---- the worst of unequal values, in both orders -----------------------------------

@pytest.mark.parametrize("first, second", [(1.40, 1.45), (1.45, 1.40)])
def test_worst_of_both_input_cases(tmp_path, first, second):
    found = run(tmp_path, {"fast_follow": {"xoa1.wk": VDD - first}, "fast_held": {"xoa1.wk": VDD - second}})
    expect(found, ds_fast=1.45, ds=1.45)


@pytest.mark.parametrize("first, second", [(1.40, 1.45), (1.45, 1.40)])
def test_worst_of_two_nets(tmp_path, first, second):
    found = run(tmp_path, {"slow_held": {"ib2": VDD - first, "xoa2.d2": second}})
    expect(found, ds_slow=1.45, ds=1.45)


@pytest.mark.parametrize("fast, slow", [(1.30, 1.35), (1.35, 1.30)])
def test_worst_of_both_edges(tmp_path, fast, slow):
    found = run(tmp_path, {"fast_follow": {"xoa2.d1": fast}, "slow_follow": {"xoa2.d1": slow}})
    expect(found, ds_fast=fast, ds_slow=slow, ds=1.35)


@pytest.mark.parametrize("low, high", [(0.05, 0.10), (0.10, 0.05)])
def test_worst_of_both_rails(tmp_path, low, high):
    # one net that leaves VSS downward and then VDD upward
    found = run(tmp_path, {"fast_held": {"xoa1.cd2": (-low, VDD + high)}})
    expect(found, ds_fast=VDD + max(low, high), ds=VDD + max(low, high))


# ---- inputs that must void the run ---------------------------------------------------

def test_missing_net_voids_the_run(tmp_path):
    with pytest.raises(sim.SimError):
        run(tmp_path, missing=("xoa2.cd2",))


@pytest.mark.parametrize("net", ["xoa1.sgn", "xbias.pds"])
def test_missing_gate_net_voids_the_run(tmp_path, net):
    with pytest.raises(sim.SimError):
        run(tmp_path, missing=(net,))


def test_copy_that_never_wakes_voids_the_run(tmp_path):
    with pytest.raises(sim.SimError, match="exited with 1"):
        run(tmp_path, vocm="never")
    assert "so it did not wake" in (tmp_path / "run.log").read_text()


def test_copy_that_never_sleeps_voids_the_run(tmp_path):
    with pytest.raises(sim.SimError, match="exited with 1"):
        run(tmp_path, vocm="always")
    assert "so it did not sleep" in (tmp_path / "run.log").read_text()


# ---- the device scan that checks the deck's nets ------------------------------------

SCAN_CIRCUIT = """* scan stand-in
.subckt cell a b
Vg g 0 pwl(0 0 1u {gate} 2u {gate})
Ra a b 1k
.ends
Vtop top 0 pwl(0 0 1u {top} 2u {top})
X1 top 0 cell
"""

# at 2 us a sits at top, b at VSS and g at gate
SCAN_DEVICES = """* the devices that the scan reads, on the stand-in's nets
.subckt cell a b
XM1 a g b 0 sg13_lv_nmos w=1u l=1u
XM2 g a b a sg13_lv_pmos w=1u l=1u
.ends
X1 top 0 cell
"""


def scan_raw(tmp_path, top, gate):
    deck = SCAN_CIRCUIT.format(top=top, gate=gate) + ".control\nset filetype=binary\ntran 10n 2u\nwrite scan.raw\n.endc\n.end\n"
    sim.run(deck, tmp_path)
    return tmp_path / "scan.raw"


@pytest.mark.parametrize("top, gate, device", [(1.0, 0.4, "x1.xm1"), (0.4, 1.0, "x1.xm2")])
def test_scan_finds_the_largest_pair_in_both_orders(tmp_path, top, gate, device):
    ds, other = devicevoltage.scan(scan_raw(tmp_path, top, gate), SCAN_DEVICES)
    assert (ds.device, ds.pair) == (device, "ds")
    assert ds.volts == pytest.approx(1.0, abs=1e-6)
    assert ds.time_s >= 1e-6 - 1e-12
    assert other.volts == pytest.approx(1.0, abs=1e-6)


def test_scan_of_a_net_that_the_raw_file_lacks(tmp_path):
    raw = scan_raw(tmp_path, 1.0, 0.4)
    with pytest.raises(devicevoltage.ScanError, match="no voltage of x1.n9"):
        devicevoltage.scan(raw, SCAN_DEVICES.replace("XM1 a g b 0", "XM1 a n9 b 0"))


def test_scan_of_a_deck_without_devices(tmp_path):
    with pytest.raises(devicevoltage.ScanError, match="no sg13_lv device"):
        devicevoltage.scan(scan_raw(tmp_path, 1.0, 0.4), SCAN_CIRCUIT.format(top=1, gate=1))


def test_scan_of_a_missing_or_cut_raw_file(tmp_path):
    with pytest.raises(devicevoltage.ScanError, match="missing"):
        devicevoltage.read_raw(tmp_path / "none.raw")
    raw = scan_raw(tmp_path, 1.0, 0.4)
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(devicevoltage.ScanError, match="bytes of values"):
        devicevoltage.read_raw(cut)
    text = tmp_path / "text.raw"
    text.write_text("Title: not a raw file\n")
    with pytest.raises(devicevoltage.ScanError, match="not an ngspice binary raw file"):
        devicevoltage.read_raw(text)


def test_bench_nets_hold_the_largest_device_voltages_at_tt(pdk_root, tmp_path):
    # The deck reads chosen nets; a scan of every sg13_lv device's terminals in the same
    # run must find no drain-source voltage above its figure, and no other pair above
    # what the rows allow once stress_ds is met (its figure plus the 0.1 V between the
    # kit's two limits) or the gate figure.
    design = point.load(ROOT / "design" / "notch.toml")
    cells = "\n".join([bias.netlist(design), ota.netlist(design), notch.netlist(design, benches.drawn(ROOT).counts)])
    body = DECK.read_text().replace("\n.control\ntran 2n 3u\n", "\n.control\ntran 2n 3u\nset filetype=binary\nwrite stress.raw\n", 1)
    assert "write stress.raw" in body
    deck = sim.corner_header("* stress test run") + cells + "\n" + "\n".join(body.splitlines()[1:]) + "\n"
    print("running the stress bench at tt with every node written", flush=True)
    log = sim.run(deck, tmp_path)
    found = sim.read_figures(log, FIGURES)
    ds, other = devicevoltage.scan(tmp_path / "stress.raw", deck)
    (tmp_path / "stress.raw").unlink()
    print(f"bench: ds {found['stress_ds_v']:.4f} V, gate {found['stress_gate_v']:.4f} V; scan: ds {ds.volts:.4f} V "
          f"({ds.device}), other {other.volts:.4f} V ({other.device} {other.pair})", flush=True)
    assert ds.volts <= found["stress_ds_v"] + 1e-3
    assert other.volts <= max(found["stress_ds_v"] + 0.1, found["stress_gate_v"]) + 1e-3
    assert found["stress_ds_v"] <= max(ds.volts, other.volts) + 1e-3
    assert found["stress_gate_v"] <= other.volts + 1e-3

"""Noise shares of the notch's devices"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from nilnotchkit import sim
from nilnotchkit.blocks import benches, bias, noiseshare, notch, ota, point

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise.sp"

# one device of each kind, the values chosen so that every share is a round number
DEVICES = {
    "n.xdut.xoa1.xm3": ("nsg13_lv_pmos", {"nsg13_lv_pmos": 9.0, "nsg13_lv_pmos_flicker": [0.0, 3.0],
                                          "nsg13_lv_pmos_idid": 2.0, "nsg13_lv_pmos_igig": 1.0}),
    "n.xdut.xoa2.xm1": ("nsg13_lv_nmos", {"nsg13_lv_nmos": 5.0, "nsg13_lv_nmos_flicker": [1.0, 0.0],
                                          "nsg13_lv_nmos_idid": 2.0}),
    "n.xdut.xr1ap_1": ("nr1", {"nr1": 7.0, "nr1_body thermal noise": 2.0, "nr1_body 1/f noise": 0.0,
                               "nr1_end 1 resistance thermal noise": 0.5}),
    "n.xdut.xr2p_1": ("nr1", {"nr1": 1.0, "nr1_body thermal noise": 2.0}),
    "n.xdut.xr3n_2": ("nr1", {"nr1": 1.0, "nr1_body thermal noise": 1.0}),
    "n.xdut.xr4p_1": ("nr1", {"nr1": 1.0, "nr1_body thermal noise": 1.5}),
    "r.xdut.xcap_1": ("r1", {"r1": 0.0, "r1_thermal": 0.0, "r1_1overf": 0.0}),
}


def summary(devices=DEVICES, total=None, extra=()):
    """A noise summary as the bench's print all writes it, values in V rms."""
    lines = ["inoise_total = 1.0e-04", "inoise_total_n.xdut.xoa1.xm3.nsg13_lv_pmos = 1e-05"]
    power = 0.0
    for device, (own_total, sources) in devices.items():
        for name, values in sources.items():
            for value in values if isinstance(values, list) else [values]:
                lines.append(f"onoise_total_{device}.{name} = {math.sqrt(value):.12e}")
                power += value if name != own_total else 0.0
    lines.append(f"onoise_total = {math.sqrt(power):.12e}")
    bench = power if total is None else total
    lines.append(f"bench_total_v2 = {bench:.12e}")
    return "\n".join(lines + list(extra)) + "\n"


def figures_of(tmp_path, text):
    path = tmp_path / noiseshare.SHARES_FILE
    path.write_text(text)
    return noiseshare.shares(*noiseshare.read(path))


# ---- the sums ---------------------------------------------------------------------

def test_sources_add_up_and_device_totals_are_left_out(tmp_path):
    figures, largest = figures_of(tmp_path, summary())
    # sources: OA1 6, OA2 3, R1 2.5, R2 2, R3 1, R4 1.5, in all 16
    expected = {"oa1_share_pct": 37.5, "oa2_share_pct": 18.75, "r1_share_pct": 15.625, "r2_share_pct": 12.5,
                "r3_share_pct": 6.25, "r4_share_pct": 9.375, "resistor_share_pct": 43.75, "oa1_flicker_pct": 18.75,
                "oa2_flicker_pct": 6.25, "rest_share_pct": 0.0, "accounted_pct": 100.0}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-9), name
    assert figures["ota_to_resistor"] == pytest.approx(9 / 7)
    print(f"shares {figures}", flush=True)
    assert largest[:3] == [("OA1.M3", pytest.approx(37.5)), ("OA2.M1", pytest.approx(18.75)),
                           ("R1AP", pytest.approx(15.625))]


def test_largest_in_both_orders(tmp_path):
    swapped = dict(DEVICES)
    swapped["n.xdut.xr2p_1"] = ("nr1", {"nr1": 1.0, "nr1_body thermal noise": 7.0})
    _, largest = figures_of(tmp_path, summary(swapped))
    assert [name for name, _ in largest[:2]] == ["R2P", "OA1.M3"]
    _, largest = figures_of(tmp_path, summary())
    assert [name for name, _ in largest[:2]] == ["OA1.M3", "OA2.M1"]
    print("largest device follows the values in both orders", flush=True)


def test_unit_array_counts_as_one_element(tmp_path):
    devices = dict(DEVICES)
    devices["n.xdut.xr2p_2"] = ("nr1", {"nr1": 1.0, "nr1_body thermal noise": 5.0})
    _, largest = figures_of(tmp_path, summary(devices))
    assert ("R2P", pytest.approx(100 * 7 / 21)) in largest


@pytest.mark.parametrize("scale, kept", [(1.049, True), (0.951, True), (1.051, False), (0.949, False)])
def test_accounted_share_at_its_edge(tmp_path, scale, kept):
    # the devices add up to 16; the bench's own total is 16 / scale
    text = summary(total=16 / scale)
    if kept:
        figures, _ = figures_of(tmp_path, text)
        assert figures["accounted_pct"] == pytest.approx(100 * scale)
    else:
        with pytest.raises(noiseshare.ShareError, match="add up to"):
            figures_of(tmp_path, text)
    print(f"devices at {100 * scale:.1f} % of the total: {'kept' if kept else 'refused'}", flush=True)


# ---- inputs that must fail ----------------------------------------------------------

@pytest.mark.parametrize("text, words", [
    (summary(extra=["onoise_total_n.xdut.xoa1.xm4.nsg13_lv_pmos = 1.0e-05x"]), "no number"),
    (summary(extra=["onoise_total_n.xdut.xoa1.xm4.nsg13_lv_pmos = nan"]), "not a noise figure"),
    (summary(extra=["onoise_total_n.xdut.xoa1.xm4.nsg13_lv_pmos = -1e-06"]), "not a noise figure"),
    (summary(extra=["Warning: something ngspice said"]), "unparsed line"),
    (summary(extra=["bench_total_v2 = 1e-08"]), "printed twice"),
    (summary().replace("bench_total_v2", "other_total"), "unparsed line"),
    ("\n".join(line for line in summary().splitlines() if not line.startswith("bench_total_v2")), "no bench_total_v2"),
    (summary({k: v for k, v in DEVICES.items() if "xoa2" not in k}), "no device of OA1 or OA2"),
    (summary({k: v for k, v in DEVICES.items() if "xr3" not in k}), "one of R1 to R4"),
    ("", "no bench_total_v2"),
])
def test_garbled_summary_fails(tmp_path, text, words):
    with pytest.raises(noiseshare.ShareError, match=words):
        figures_of(tmp_path, text)
    print(f"refused: {words}", flush=True)


def test_missing_summary_fails_the_script(tmp_path):
    result = subprocess.run([sys.executable, "-m", "nilnotchkit.blocks.noiseshare"], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "is missing" in result.stderr
    print(f"script without a summary: exit {result.returncode}, {result.stderr.strip()}", flush=True)


# ---- the bench on the schematic -------------------------------------------------------

def run_noise(folder, design, primitives=None):
    """The committed noise bench at tt on the schematic of design, and its shares."""
    pairs = {key: point.pair_size(name, primitives or point.PRIMITIVES) for key, name in ota.PAIRS.items()}
    cells = "\n".join([notch.netlist(design, benches.drawn(ROOT).counts), ota.netlist(design, pairs=pairs),
                       bias.netlist(design)])
    deck = sim.corner_header("* noise bench test run") + cells + "\n" + BENCH.read_text().split("\n", 1)[1]
    log = sim.run(deck, folder)
    found = sim.read_figures(log, ["out_noise_uv", "dr_db"])
    figures, largest = noiseshare.shares(*noiseshare.read(folder / noiseshare.SHARES_FILE))
    return found, figures, largest


def test_devices_add_up_to_the_bench_total(pdk_root, tmp_path):
    print("running the noise bench at tt on the schematic", flush=True)
    found, figures, largest = run_noise(tmp_path, point.load(ROOT / "design" / "notch.toml"))
    print(f"DR {found['dr_db']:.2f} dB; devices add up to {figures['accounted_pct']:.3f} % of the bench's "
          f"integral; OA1 {figures['oa1_share_pct']:.2f} %, OA2 {figures['oa2_share_pct']:.2f} %, "
          f"R1 to R4 {figures['resistor_share_pct']:.2f} %; largest {largest[0]}", flush=True)
    assert figures["accounted_pct"] == pytest.approx(100, abs=1)
    assert figures["oa1_share_pct"] + figures["oa2_share_pct"] + figures["resistor_share_pct"] + \
        figures["rest_share_pct"] == pytest.approx(figures["accounted_pct"])


def test_noisier_loads_raise_the_ota_share(pdk_root, tmp_path, patched_copy):
    copy = patched_copy(tmp_path / "copy", "ota_loads_quarter.patch", ["design/notch.toml"])
    noisy = point.load(copy / "design" / "notch.toml")
    assert ota.read(noisy)[0]["load"] != ota.read(point.load(ROOT / "design" / "notch.toml"))[0]["load"]
    print("running the noise bench at tt on the schematic and on the copy with quarter-area loads", flush=True)
    _, drawn, _ = run_noise(tmp_path / "drawn", point.load(ROOT / "design" / "notch.toml"))
    _, quarter, largest = run_noise(tmp_path / "quarter", noisy)
    print(f"OA1 share {drawn['oa1_share_pct']:.2f} % drawn, {quarter['oa1_share_pct']:.2f} % with quarter-area "
          f"loads; OTAs to resistors {drawn['ota_to_resistor']:.3f} and {quarter['ota_to_resistor']:.3f}; "
          f"largest {largest[0]}", flush=True)
    assert quarter["oa1_share_pct"] > drawn["oa1_share_pct"] + 5
    assert quarter["ota_to_resistor"] > drawn["ota_to_resistor"]
    assert largest[0][0] in ("OA1.M3", "OA1.M4")

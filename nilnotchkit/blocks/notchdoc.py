"""Tables and plots of the notch page"""

import math
import os
import re
import shutil
from pathlib import Path

import numpy as np

from nilnotchkit import plots, sim
from nilnotchkit.blocks import benches, notch, otadoc, point
from nilnotchkit.blocks.otadoc import Column, DocError, display, significant
from nilnotchkit.scaling import engine, network

ROOT = Path(__file__).resolve().parents[2]
PAGE = ROOT / "doc" / "notch.md"
RUNS = ROOT / "build" / "runs" / "doc" / "notch"
NETLISTS = ROOT / "build" / "netlists"
THD_BENCHES = ("thd", "thd_3mhz", "thd_cm_low", "thd_cm_high", "thd_3p5mhz", "thd_1p2", "thd_1p4", "thd_3mhz_1p2")
BENCHES = ("supply", "enable", "stress", "noise", *THD_BENCHES, "notch")
NOMINAL = ("--samples", "0")
# the spare thd decks above full scale are benches of this configuration only
SPARE_CONFIG = "signoff/notch_spare.toml"
COMMAND = " ".join(otadoc.command(BENCHES, NOMINAL, SPARE_CONFIG))
# the powerdown bench runs only at the corners of its rows, ipd and ipd_hot
POWERDOWN_CORNERS = ("tt", "ss_hot", "ff_hot", "rhigh_clow_hot")
POWERDOWN_COMMAND = " ".join(otadoc.command(("powerdown",), NOMINAL))
MC_OPTIONS = ("--corner", "tt")
MC_COMMAND = " ".join(otadoc.command(("notch",), MC_OPTIONS))
SWEEP_CORNERS = ("tt", "ss_hot", "ff_cold")
NOISE_CORNERS = ("tt", "ff_hot", "ss_cold")
TAG = "notchdoc"
GENERATOR = "nilnotchkit.blocks.notchdoc (make doc)"
BLOCKS = ("elements", "corners", "powerdown", "mc")

HEADER = f"""\
<!-- The tables and plots of this page are written by `make doc` (nilnotchkit.blocks.notchdoc)
from these runs: `{COMMAND}` at the seven corners;
`{POWERDOWN_COMMAND}` at its rows' corners;
`{MC_COMMAND}` over 30 mismatch samples;
and signoff's own decks of the notch and noise benches, run again with their data written out.
The prose is hand-written. -->
"""

CORNER_COLUMNS = (
    Column("supply.idd_ma", "supply (mA)", ".3f"),
    Column("supply.ibias_ua", "IBIAS (uA)", ".2f"),
    Column("notch.dc_gain_db", "DC gain (dB)", ".3f"),
    Column("notch.depth_db", "depth (dB)", ".1f"),
    Column("notch.f_notch_mhz", "f_notch (MHz)", ".2f"),
    Column("notch.edge_mhz", "-3 dB edge (MHz)", ".3f"),
    Column("notch.passband_err_db", "passband error (dB)", ".2f"),
    Column("noise.dr_db", "DR (dB)", ".2f"),
    Column("thd.thd_db thd_3mhz.thd_db thd_3p5mhz.thd_db", "THD 1 / 3 / 3.5 MHz (dB)", ".1f"),
    Column("thd_cm_low.thd_db thd_cm_high.thd_db", "THD 1 MHz, CM -50 / +50 mV (dB)", ".1f"),
    Column("thd_1p2.thd_db thd_1p4.thd_db", "THD 1 MHz, 1.2 / 1.4 x full scale (dB)", ".1f"),
    Column("enable.t_settle_us enable.t_settle_unloaded_us", "enable, loaded / unloaded (us)", ".3f"),
    Column("enable.t_settle_sleep_us enable.t_settle_sleep_unloaded_us", "from sleep (us)", ".3f"),
    Column("enable.t_settle_ramp_us enable.t_settle_ramp_unloaded_us", "after a ramp (us)", ".3f"),
    Column("stress.stress_ds_v stress.stress_gate_v", "wake-up, drain-source / gate (V)", ".3f"),
)

# rows stress_ds_hv and stress_gate_hv add a run of the stress bench at ss_cold with VDD at 1.32 V
STRESS_POINT = ("stress", "ss_cold vdd=1.32")

POWERDOWN_COLUMNS = (
    Column("powerdown.ipd_ua", "PD high, worst (uA)", significant(2)),
    Column("powerdown.ipd_powerup_ua", "from power-up (uA)", significant(2)),
    Column("powerdown.ipd_enabled_ua", "after an enable (uA)", significant(2)),
    Column("powerdown.ipd_held_ua", "inputs held at the enabled VOCM (uA)", significant(2)),
)

ELEMENT_HEADINGS = ("element", "units a side", "drawn at tt", "engine", "difference")


def check_netlists(design):
    """Refuse netlists in build/ that the design point no longer writes."""
    otadoc.check_netlists(design)
    path = NETLISTS / "notch.spice"
    if not path.is_file():
        raise DocError(f"the netlist {display(path)} is missing; run make gds")
    if path.read_text() != notch.netlist(design, benches.drawn(ROOT).counts, point.units()):
        raise DocError(f"{display(path)} is not what design/notch.toml writes; run make gds")


def element_rows():
    """Whole units against the engine's values at the design point's y1 and y2."""
    net, _ = engine.design(*benches.factors(point.load()))
    drawn = benches.drawn(ROOT)
    rows = []
    for name in network.RESISTORS + network.CAPACITORS:
        value, drawn_value = getattr(net, name), getattr(drawn.typical, name)
        if name in network.RESISTORS:
            texts = (f"{drawn_value / 1e3:.3f} kOhm", f"{value / 1e3:.3f} kOhm")
        else:
            texts = (f"{drawn_value * 1e12:.4f} pF", f"{value * 1e12:.4f} pF")
        rows.append([name, str(drawn.counts[name]), *texts, f"{100 * (drawn_value / value - 1):+.2f} %"])
    return rows


def stress_point_text(figures):
    """The wake-up figures of the stress bench's run at ss_cold with VDD at 1.32 V."""
    bench, label = STRESS_POINT
    names = ("stress_ds_v", "stress_gate_v")
    missing = [name for name in names if (bench, label, name) not in figures]
    if missing:
        raise DocError(f"no figure {', '.join(missing)} of the {bench} bench at {label}")
    ds, gate = (figures[bench, label, name] for name in names)
    return (f"With ss devices at -40 C and VDD at 1.32 V (the run of rows stress_ds_hv and "
            f"stress_gate_hv), the wake-up figures read {ds:.3f} / {gate:.3f} V.")


# ---- data runs for the plots ---------------------------------------------------

def data_run(source, folder, writes):
    """signoff's own deck of one bench run, run again with wrdata lines before its .endc."""
    source, folder = Path(source), Path(folder)
    deck = source / "run.sp"
    if not deck.is_file() or not (source / "cells.spice").is_file():
        raise DocError(f"{display(source)} holds no deck and cells of a signoff run")
    text = deck.read_text()
    if text.count(".endc") != 1:
        raise DocError(f"{display(deck)} must hold exactly one .endc")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source / "cells.spice", folder / "cells.spice")
    print(f"running {display(deck)} again in {display(folder)}", flush=True)
    return sim.run(text.replace(".endc", "\n".join(writes) + "\n.endc"), folder)


def sweep(source, folder):
    """|H| in dB over the notch bench's wide sweep, from one corner's run."""
    log = data_run(source, folder, ["set wr_singlescale", "set wr_vecnames", "wrdata sweep.txt h_db"])
    figures = sim.read_figures(log, ["f_notch_mhz", "edge_mhz"])
    table = sim.read_table(Path(folder) / "sweep.txt", ("frequency", "h_db"))
    return table[:, 0], table[:, 1], figures


def noise_density(source, folder):
    """The differential output noise density over the noise bench's integration sweep."""
    log = data_run(source, folder, ["setplot $spectrum_plot", "set wr_singlescale", "set wr_vecnames",
                                    "wrdata density.txt onoise_spectrum"])
    figures = sim.read_figures(log, ["dr_db", "out_noise_uv"])
    table = sim.read_table(Path(folder) / "density.txt", ("frequency", "onoise_spectrum"))
    return table[:, 0], table[:, 1], figures


def plot_noise(path, runs):
    figure, axis = plots.figure(size=(6.4, 3.6))
    for (name, (freqs, density, figures)), colour in zip(runs.items(), ("k", "C3", "C0")):
        axis.loglog(freqs, density * 1e9, colour,
                    label=f"{name}, {figures['out_noise_uv']:.1f} uV rms, DR {figures['dr_db']:.2f} dB")
    axis.grid(True, which="both", lw=0.3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise, OUTP - OUTN (nV/sqrt(Hz))")
    axis.legend(loc="upper right")
    figure.tight_layout()
    plots.save_svg(figure, path, GENERATOR)


def required_db(freqs, f_notch_hz):
    w = math.sqrt(10) * np.asarray(freqs) / f_notch_hz
    return 20 * np.log10(np.abs(1 - 0.1 * w * w) / np.sqrt((1 - w * w) ** 2 + w * w))


def plot_sweeps(path, sweeps):
    figure, axis = plots.figure()
    for (name, (freqs, h_db, figures)), colour in zip(sweeps.items(), ("k", "C0", "C3")):
        axis.semilogx(freqs, h_db, colour, label=f"{name}, notch at {figures['f_notch_mhz']:.2f} MHz")
    freqs, _, figures = sweeps["tt"]
    axis.semilogx(freqs, required_db(freqs, figures["f_notch_mhz"] * 1e6), "k:",
                  label="required H(s), scaled to the tt notch")
    axis.axvspan(5e6, 20e6, color="0.9", zorder=0, label="depth window, 5 to 20 MHz")
    axis.set_xlim(1e3, 1e8)
    axis.set_ylim(-70, 5)
    axis.grid(True, which="both", lw=0.3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|(OUTP - OUTN) / (INP - INN)| (dB)")
    axis.legend(loc="lower left")
    figure.tight_layout()
    plots.save_svg(figure, path, GENERATOR)


# ---- the page ---------------------------------------------------------------

MISMATCH = re.compile(r"depth_db=(\S+?)\.\.(\S+?)\(sigma (\S+?)\)")


def mc_table(output, spec, where, samples=30):
    """Least, mean and sigma of the depth over the samples' logs, checked against the printed range."""
    ranges = [MISMATCH.search(line) for line in output.splitlines() if line.startswith("notch tt mismatch:")]
    if len(ranges) != 1 or ranges[0] is None:
        raise DocError(f"{where}: no single 'notch tt mismatch' line with a depth_db range")
    least, most, sigma = (float(text) for text in ranges[0].groups())
    logs = sorted(Path(spec, "notch").glob("tt_sample_*/run.log"))
    if len(logs) != samples:
        raise DocError(f"{where}: {len(logs)} mismatch samples, not {samples}")
    depth = np.array([sim.read_figures(log, ["depth_db"])["depth_db"] for log in logs])
    # signoff prints the range to five significant digits and the sigma to three
    for name, found, printed, tolerance in (("least", depth.min(), least, 1e-4),
                                            ("greatest", depth.max(), most, 1e-4),
                                            ("sigma", depth.std(ddof=1), sigma, 5e-3)):
        if not math.isclose(found, printed, rel_tol=tolerance):
            raise DocError(f"{where}: the samples' logs give a {name} depth of {found:g} dB, "
                           f"but signoff printed {printed:g} dB")
    return otadoc.markdown(("samples", "least depth (dB)", "mean (dB)", "greatest (dB)", "sigma (dB)"),
                           [[str(len(depth)), f"{depth.min():.2f}", f"{depth.mean():.2f}",
                             f"{depth.max():.2f}", f"{depth.std(ddof=1):.3f}"]])


def write_doc(page=PAGE, runs=RUNS, jobs=None):
    page, runs = Path(page).resolve(), Path(runs).resolve()
    jobs = jobs or os.cpu_count() or 1
    names, _ = otadoc.corners()
    if not page.is_file():
        raise DocError(f"the page {display(page)} is missing")
    otadoc.rewrite(page.read_text(), dict.fromkeys(BLOCKS, ""), display(page), HEADER, TAG)
    check_netlists(point.load())
    runs.mkdir(parents=True, exist_ok=True)

    # run the notch benches at every corner
    folder = runs / "corners"
    output, log = otadoc.run_signoff(folder, jobs, BENCHES, NOMINAL, config=SPARE_CONFIG)
    printed = otadoc.parse_output(output, BENCHES, names, display(log), points=(STRESS_POINT,))
    wanted = [pair for column in CORNER_COLUMNS for pair in column.names()]
    figures = otadoc.logged_figures(printed, wanted, folder / "spec", display(log))
    print(f"read {len(figures)} figures of {len(printed)} bench runs", flush=True)

    # run the powerdown bench at its own corners
    pd_folder = runs / "powerdown"
    pd_output, pd_log = otadoc.run_signoff(pd_folder, jobs, ("powerdown",), NOMINAL)
    pd_printed = otadoc.parse_output(pd_output, ("powerdown",), POWERDOWN_CORNERS, display(pd_log))
    pd_wanted = [pair for column in POWERDOWN_COLUMNS for pair in column.names()]
    pd_figures = otadoc.logged_figures(pd_printed, pd_wanted, pd_folder / "spec", display(pd_log))

    # run the depth over the mismatch samples
    mc_folder = runs / "mc"
    mc_output, mc_log = otadoc.run_signoff(mc_folder, jobs, ("notch",), MC_OPTIONS)
    mc = mc_table(mc_output, mc_folder / "spec", display(mc_log))

    # run the sweeps for the plot
    sweeps = {name: sweep(folder / "spec" / "notch" / name, runs / f"sweep_{name}") for name in SWEEP_CORNERS}
    for name, (_, _, found) in sweeps.items():
        if not math.isclose(found["f_notch_mhz"], figures["notch", name, "f_notch_mhz"], rel_tol=1e-4):
            raise DocError(f"the sweep at {name} puts the notch at {found['f_notch_mhz']} MHz, but the "
                           f"bench run at {figures['notch', name, 'f_notch_mhz']} MHz")
    plot_sweeps(page.with_name("notch.svg"), sweeps)
    densities = {name: noise_density(folder / "spec" / "noise" / name, runs / f"noise_{name}")
                 for name in NOISE_CORNERS}
    for name, (_, _, found) in densities.items():
        if not math.isclose(found["dr_db"], figures["noise", name, "dr_db"], rel_tol=1e-4):
            raise DocError(f"the noise run at {name} gives DR {found['dr_db']} dB, but the "
                           f"bench run {figures['noise', name, 'dr_db']} dB")
    plot_noise(page.with_name("notch_noise.svg"), densities)

    y1, y2 = benches.factors(point.load())
    run = f"`{COMMAND}` (run folder {display(folder)})"
    captions = {
        "elements": ("Element values of one half: whole rppd and cap_cmim units at tt against the "
                     f"scaling engine's values at y1 = {y1:g} and y2 = {y2:g}, the design point's "
                     "[notch] factors (nilnotchkit.blocks.benches.drawn)."),
        "corners": f"Figures of the notch benches on the schematic from {run}.",
        "powerdown": (f"Power-down current from VDD at the corners of the ipd and ipd_hot rows from "
                      f"`{POWERDOWN_COMMAND}` (run folder {display(pd_folder)}); the first column is the "
                      f"greatest of the other three."),
        "mc": f"Notch depth at tt over 30 fixed-seed mismatch samples from `{MC_COMMAND}` "
              f"(run folder {display(mc_folder)}).",
    }
    tables = {
        "elements": otadoc.markdown(ELEMENT_HEADINGS, element_rows()),
        "corners": (otadoc.corner_table(CORNER_COLUMNS, figures, names) + "\n\n"
                    + otadoc.caption(stress_point_text(figures))),
        "powerdown": otadoc.corner_table(POWERDOWN_COLUMNS, pd_figures, POWERDOWN_CORNERS),
        "mc": mc,
    }
    blocks = {name: otadoc.caption(captions[name]) + "\n\n" + tables[name] for name in BLOCKS}
    page.write_text(otadoc.rewrite(page.read_text(), blocks, display(page), HEADER, TAG))
    return page

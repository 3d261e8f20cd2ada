"""gm/Id lookup tables"""

import argparse
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nilnotchkit import kit, sim
from nilnotchkit.blocks import spice

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "design" / "gmid"
RUNS = ROOT / "build" / "runs" / "gmid"

DEVICES = (spice.NMOS, spice.PMOS)
CORNERS = {
    "tt_27": ("tt", 27),
    "ss_m40": ("ss", -40),
    "ss_125": ("ss", 125),
    "ff_m40": ("ff", -40),
    "ff_125": ("ff", 125),
}
LENGTHS_UM = (0.13, 0.25, 0.5, 0.75, 1.0, 2.0, 4.0)
W_UM = 10.0
NG = 1
VDS_V = 0.6

# The sweep starts below 0 V because the long nmos at ff and 125 C has a threshold of
# about 0.1 V, and its rows must still reach Vov = -0.15 V.
VGS_START_V = -0.3
VGS_STOP_V = 1.2
VGS_STEP_V = 0.02
VOV_LOW_V = -0.15
VOV_HIGH_V = 0.45

COLUMNS = ("l_um", "vov_v", "vgs_v", "id_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz", "vdsat_v")
UNITS = ("um", "V", "V", "uA/um", "1/V", "1", "GHz", "V")
LOOKED_UP = ("id_w_ua_um", "vov_v", "vgs_v", "gm_gds", "ft_ghz", "vdsat_v")
DIGITS = 6

DATA_FILE = "sweep.txt"
OUTPUTS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "fug", "vth", "vdss")

# The tables use the model's ids, which leaves out the leakage that the drain source
# also carries. The pmos drain junction leaks about 0.7 nA at 125 C.
ID_REL_TOL = 0.01
ID_ABS_TOL_A = 2e-9
# gm/Id against the central slope of ln(Id) over two 20 mV steps, which agree within
# 0.3 % at tt, so a gm vector of another device or another point stands out.
GM_REL_TOL = 0.02
VTH_SPREAD_V = 0.03
FT_REL_TOL = 1e-3


class TableError(ValueError):
    pass


def file_name(device, corner):
    return f"{device}_{corner}.tsv"


def corner_section(corner):
    if corner not in CORNERS:
        raise TableError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    return CORNERS[corner]


def check_device(device):
    if device not in DEVICES:
        raise TableError(f"device {device!r} is not one of {', '.join(DEVICES)}")


def _prefix(device, index):
    return f"@n.x{index}.n{device}"


def deck(device, corner):
    """One DC sweep of |Vgs| for every swept L, each device on its own drain source."""
    check_device(device)
    section, temp = corner_section(corner)
    # The pmos sources are turned round, so that every sweep value is |Vgs| or |Vds|.
    if device == spice.NMOS:
        gate_source = "Vgs g 0 0"
        drain = "Vds{k} d{k} 0 {vds}"
    else:
        gate_source = "Vgs 0 g 0"
        drain = "Vds{k} 0 d{k} {vds}"

    lines = [
        f"* gm/Id sweep of {device}, mos_{section} at {temp} C",
        sim.model_header(section, temp=temp),
        gate_source,
    ]
    for k, l in enumerate(LENGTHS_UM, 1):
        lines.append(drain.format(k=k, vds=VDS_V))
        lines.append(spice.mos(k, f"d{k}", "g", "0", "0", device, (W_UM, l, NG)))

    saves, lets, names, counts = [], [], ["v-sweep"], []
    for k in range(1, len(LENGTHS_UM) + 1):
        prefix = _prefix(device, k)
        saves.append(" ".join(f"{prefix}[{o}]" for o in OUTPUTS) + f" i(vds{k})")
        lets.append(f"let id_{k} = -i(vds{k})")
        names.append(f"id_{k}")
        for output in OUTPUTS:
            lets.append(f"let {output}_{k} = {prefix}[{output}]")
            names.append(f"{output}_{k}")
    for name in names[1:]:
        counts.append(f"let points_{name} = length({name})")
    counts.append("print " + " ".join(f"points_{name}" for name in names[1:]))

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *(f"save {s}" for s in saves),
        f"dc Vgs {VGS_START_V} {VGS_STOP_V} {VGS_STEP_V}",
        *lets,
        # A vector that was not saved reads as a scalar of the last point, so print every length.
        *counts,
        f"wrdata {DATA_FILE} {' '.join(names[1:])}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def sweep_columns():
    names = ["v-sweep"]
    for k in range(1, len(LENGTHS_UM) + 1):
        names.append(f"id_{k}")
        names += [f"{o}_{k}" for o in OUTPUTS]
    return names


def expected_points():
    return round((VGS_STOP_V - VGS_START_V) / VGS_STEP_V) + 1


def read_sweep(folder):
    """The swept vectors of one run, by L, after checking that each is what it says."""
    folder = Path(folder)
    columns = sweep_columns()
    points = expected_points()
    labels = [f"points_{name}" for name in columns[1:]]
    figures = sim.read_figures(folder / "run.log", labels)
    short = [label for label in labels if int(figures[label]) != points]
    if short:
        raise sim.SimError(f"{folder}: {', '.join(short)} not {points} long, so a vector was not saved")
    data = sim.read_table(folder / DATA_FILE, columns)
    if len(data) != points:
        raise sim.SimError(f"{folder / DATA_FILE} holds {len(data)} rows, not {points}")

    # Use the grid itself for |Vgs|, because the sweep column carries rounding noise at 0 V.
    grid = np.round(VGS_START_V + VGS_STEP_V * np.arange(points), 6)
    if np.max(np.abs(data[:, 0] - grid)) > 1e-6:
        raise sim.SimError(f"{folder / DATA_FILE}: the sweep column is not the |Vgs| grid")
    vgs = grid

    result = {}
    width = 1 + len(OUTPUTS)
    for k, l in enumerate(LENGTHS_UM):
        block = data[:, 1 + k * width:1 + (k + 1) * width]
        vectors = {"vgs": vgs, "id": block[:, 0]}
        vectors.update({o: block[:, 1 + i] for i, o in enumerate(OUTPUTS)})
        result[l] = window(folder, l, vectors)
    return result


def window(folder, l, v):
    """The points of one L over the Vov window, checked against each other."""
    where = f"{folder}: L = {l} um"
    vov = v["vgs"] - np.abs(v["vth"])
    keep = (vov > VOV_LOW_V - VGS_STEP_V / 2) & (vov < VOV_HIGH_V + VGS_STEP_V / 2)
    inside = np.flatnonzero(keep)
    if (inside.size == 0 or inside[0] == 0 or inside[-1] == len(vov) - 1
            or vov[inside[0]] > VOV_LOW_V + VGS_STEP_V or vov[inside[-1]] < VOV_HIGH_V - VGS_STEP_V):
        raise sim.SimError(f"{where}: the |Vgs| sweep does not span Vov from {VOV_LOW_V} to {VOV_HIGH_V} V")

    # compare gm/Id with the slope of ln(Id)
    if np.any(v["ids"][inside[0] - 1:inside[-1] + 2] <= 0):
        raise sim.SimError(f"{where}: ids is not positive over the window")
    slope = (np.log(v["ids"][inside + 1]) - np.log(v["ids"][inside - 1])) / (2 * VGS_STEP_V)
    error = np.abs(v["gm"][inside] / v["ids"][inside] / slope - 1)
    if np.max(error) > GM_REL_TOL:
        worst = inside[np.argmax(error)]
        raise sim.SimError(f"{where}: gm/Id differs from d ln(Id)/dVgs by {np.max(error):.3g} "
                           f"at |Vgs| = {v['vgs'][worst]:.3f} V")

    # cut to the window
    v = {name: vector[keep] for name, vector in v.items()}
    v["vov"] = vov[keep]

    # compare ids with the drain source
    limit = ID_REL_TOL * np.abs(v["id"]) + ID_ABS_TOL_A
    worst = np.argmax(np.abs(v["ids"] - v["id"]) - limit)
    if abs(v["ids"][worst] - v["id"][worst]) > limit[worst]:
        raise sim.SimError(f"{where}: ids = {v['ids'][worst]:.4g} A but the drain source carries "
                           f"{v['id'][worst]:.4g} A at |Vgs| = {v['vgs'][worst]:.3f} V")

    # check that vth stays put
    if np.ptp(v["vth"]) > VTH_SPREAD_V:
        raise sim.SimError(f"{where}: vth moves by {np.ptp(v['vth']):.3g} V over the window")

    # The model's cgg leaves out the gate overlap, so add cgsol and cgdol. The model's own
    # fug counts them too and must agree.
    cgg = v["cgg"] + v["cgsol"] + v["cgdol"]
    v["ft"] = v["gm"] / (2 * math.pi * cgg)
    error = np.abs(v["ft"] / v["fug"] - 1)
    if np.max(error) > FT_REL_TOL:
        raise sim.SimError(f"{where}: gm / (2 pi Cgg) differs from the model's fug by {np.max(error):.3g}")

    # check the signs
    for output in ("gm", "gds", "cgg"):
        if np.any(v[output] <= 0):
            raise sim.SimError(f"{where}: {output} is not positive over the window")
    if np.any(v["vdss"] == 0) or np.ptp(np.sign(v["vdss"])) != 0:
        raise sim.SimError(f"{where}: vdss changes sign or reaches 0 over the window")
    return v


def rows(vectors):
    """Table rows, L by L."""
    table = []
    for l, v in vectors.items():
        for i in range(len(v["vgs"])):
            table.append((
                l, v["vov"][i], v["vgs"][i],
                v["ids"][i] / W_UM * 1e6,
                v["gm"][i] / v["ids"][i],
                v["gm"][i] / v["gds"][i],
                v["ft"][i] * 1e-9,
                abs(v["vdss"][i]),
            ))
    return table


def number(value):
    text = f"{value:.{DIGITS}g}"
    return "0" if float(text) == 0 else text


def header(device, corner):
    section, temp = corner_section(corner)
    units = ", ".join(f"{c} ({u})" for c, u in zip(COLUMNS, UNITS))
    return [
        f"# {device} gm/Id table, written by python -m nilnotchkit.blocks.gmid",
        f"# {kit.KIT} cornerMOSlv.lib section mos_{section}, temperature {temp} C",
        f"# W = {W_UM:g} um, ng = {NG}, bulk at source, |Vds| = {VDS_V:g} V, "
        f"|Vgs| in {VGS_STEP_V * 1000:g} mV steps",
        "# |Vgs| and |Vds| count positive towards conduction (Vsg and Vsd for the pmos)",
        "# Vov = |Vgs| - |vth| and vdsat = |vdss|, both from the model's operating point",
        "# fT = gm / (2 pi (cgg + cgsol + cgdol)), so that it counts the gate overlap",
        f"# columns: {units}",
    ]


def write(path, device, corner, table):
    lines = header(device, corner) + ["\t".join(COLUMNS)]
    lines += ["\t".join(number(x) for x in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


@dataclass
class Table:
    device: str
    corner: str
    path: Path
    data: np.ndarray

    def column(self, name, l_um):
        if name not in COLUMNS:
            raise TableError(f"{name!r} is not a column of {self.path}")
        selected = self.data[self.data[:, 0] == l_um]
        return selected[:, COLUMNS.index(name)]


def load(device, corner, folder=TABLES):
    """One committed table, refused if its file is missing, garbled or not finite."""
    check_device(device)
    section, temp = corner_section(corner)
    path = Path(folder) / file_name(device, corner)
    if not path.is_file():
        raise TableError(f"the table {path} is missing")
    lines = path.read_text().splitlines()

    # check the comment lines and the column header
    comments = header(device, corner)
    if lines[:len(comments)] != comments:
        raise TableError(f"{path}: the comment lines do not say {device} at mos_{section}, {temp} C")
    found = lines[len(comments)] if len(lines) > len(comments) else "nothing"
    if tuple(found.split("\t")) != COLUMNS:
        raise TableError(f"{path}: the header is {found!r}, not {' '.join(COLUMNS)!r}")

    # read the rows
    try:
        data = sim.parse_rows(lines[len(comments) + 1:], COLUMNS, path, len(comments) + 2)
    except sim.SimError as error:
        raise TableError(str(error)) from None

    # check the lengths and the |Vgs| order
    lengths = tuple(sorted(set(data[:, 0])))
    if lengths != LENGTHS_UM:
        raise TableError(f"{path}: L = {lengths} um, not {LENGTHS_UM}")
    for l in LENGTHS_UM:
        if np.any(np.diff(data[data[:, 0] == l, 2]) <= 0):
            raise TableError(f"{path}: |Vgs| does not rise at L = {l} um")
    return Table(device, corner, path, data)


def lookup(table, l_um, gm_id):
    """Id/W, Vov, |Vgs|, gm/gds, fT and Vdsat at a gm/Id on the strong inversion side.

    Only the rows from the peak of gm/Id upwards in |Vgs| are used, where gm/Id falls
    monotonically. Id/W is interpolated in its logarithm, the rest linearly.
    """
    if l_um not in LENGTHS_UM:
        raise TableError(f"L = {l_um} um was not swept; the table holds {LENGTHS_UM}")
    if not math.isfinite(gm_id):
        raise TableError(f"gm/Id = {gm_id} is not a number")
    # keep the branch above the gm/Id peak
    ratio = table.column("gm_id_per_v", l_um)
    peak = int(np.argmax(ratio))
    ratio = ratio[peak:]
    if ratio.size < 2 or np.any(np.diff(ratio) >= 0):
        raise TableError(f"{table.path}: gm/Id does not fall monotonically above its peak at L = {l_um} um")
    low, high = ratio[-1], ratio[0]
    if not low <= gm_id <= high:
        raise TableError(f"gm/Id = {gm_id:g} /V lies outside {low:.4g} to {high:.4g} /V at L = {l_um} um "
                         f"in {table.path}")

    # turn the branch round for np.interp
    x = ratio[::-1]
    result = {}
    for name in LOOKED_UP:
        y = table.column(name, l_um)[peak:][::-1]
        if name == "id_w_ua_um":
            result[name] = float(np.exp(np.interp(gm_id, x, np.log(y))))
        else:
            result[name] = float(np.interp(gm_id, x, y))
    return result


def gm_id_at_density(table, l_um, id_w_ua_um):
    """gm/Id at a current density Id/W (uA/um), on the strong inversion side.

    The inverse of lookup over the same rows: gm/Id is interpolated linearly in
    ln(Id/W), so lookup of the result gives the density back.
    """
    if l_um not in LENGTHS_UM:
        raise TableError(f"L = {l_um} um was not swept; the table holds {LENGTHS_UM}")
    if not math.isfinite(id_w_ua_um) or id_w_ua_um <= 0:
        raise TableError(f"Id/W = {id_w_ua_um} uA/um is not a positive number")

    # keep the branch above the gm/Id peak
    ratio = table.column("gm_id_per_v", l_um)
    peak = int(np.argmax(ratio))
    ratio = ratio[peak:]
    density = table.column("id_w_ua_um", l_um)[peak:]
    if ratio.size < 2 or np.any(np.diff(ratio) >= 0):
        raise TableError(f"{table.path}: gm/Id does not fall monotonically above its peak at L = {l_um} um")
    if np.any(density <= 0) or np.any(np.diff(density) <= 0):
        raise TableError(f"{table.path}: Id/W does not rise above the gm/Id peak at L = {l_um} um")
    low, high = density[0], density[-1]
    if not low <= id_w_ua_um <= high:
        raise TableError(f"Id/W = {id_w_ua_um:g} uA/um lies outside {low:.4g} to {high:.4g} uA/um "
                         f"at L = {l_um} um in {table.path}")
    return float(np.interp(math.log(id_w_ua_um), np.log(density), ratio))


def sweep(device, corner, folder):
    log = sim.run(deck(device, corner), folder)
    print(f"  {device} {corner}: ran {log}", flush=True)
    return rows(read_sweep(folder))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nilnotchkit.blocks.gmid",
                                     description="Sweep the kit's low-voltage MOS and write gm/Id tables.")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder for the ngspice runs")
    parser.add_argument("--out", type=Path, default=TABLES, help="folder for the tables")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    args = parser.parse_args(argv)

    jobs = [(d, c) for d in DEVICES for c in CORNERS]
    print(f"gm/Id sweep: {len(jobs)} runs, {args.workers} at a time, in {args.runs}", flush=True)
    start = time.monotonic()

    def one(job):
        device, corner = job
        return sweep(device, corner, args.runs / f"{device}_{corner}")

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        tables = list(pool.map(one, jobs))

    args.out.mkdir(parents=True, exist_ok=True)
    for (device, corner), table in zip(jobs, tables):
        path = args.out / file_name(device, corner)
        write(path, device, corner, table)
        load(device, corner, args.out)
        print(f"  wrote {path} ({len(table)} rows)", flush=True)
    print(f"gm/Id sweep: done in {time.monotonic() - start:.1f} s", flush=True)


if __name__ == "__main__":
    main()

"""Pair offset: Pelgrom estimate and Monte Carlo"""

import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nilnotchkit import kit, sim
from nilnotchkit.primitives import netlist

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "pair_offset.sp"
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"

# Id/gm of the offset bench's pairs: an ngspice operating point at tt gives gm/Id of
# 19 to 22 /V for the three pairs
ID_OVER_GM_V = 0.05


def pelgrom_parameters(name=kit.KIT):
    """Read A_VT (V um) and A_beta (um) of sg13_lv_nmos from the kit's mismatch file."""
    path = kit.model_dir(name) / MISMATCH_FILE
    if not path.is_file():
        raise sim.SimError(f"the kit's mismatch file {path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    try:
        return values["sg13g2_lv_nmos_delvto_mm"], values["sg13g2_lv_nmos_factuo_mm"]
    except KeyError as error:
        raise sim.SimError(f"{path} has no {error.args[0]}") from None


def offset_sigma(pair, id_over_gm=ID_OVER_GM_V, name=kit.KIT):
    """Pelgrom's input offset sigma of a pair, in V.

    The kit scales each device's delvto and factuo by 1/sqrt(W L) of that device, so a
    half made of several units averages to 1/sqrt of the half's whole area, and the
    difference of two halves adds a factor sqrt(2).
    """
    a_vt, a_beta = pelgrom_parameters(name)
    per_half = math.hypot(a_vt, a_beta * id_over_gm) / math.sqrt(pair.half_area)
    return math.sqrt(2) * per_half


def _deck(pairs, seed, body):
    cells = "\n".join(netlist.pair_netlist(p) for p in pairs)
    return "\n".join([
        f"* pair offset, Monte Carlo sample {seed}",
        sim.model_header("tt", mismatch=True, temp=27),
        f".option seed={seed}",
        ".param vdd=1.2",
        cells,
        body,
    ])


def bench_body(path=BENCH):
    """The offset deck without its title line, which the runner writes."""
    if not path.is_file():
        raise sim.SimError(f"the bench {path} is missing")
    lines = path.read_text().splitlines()
    return "\n".join(lines[1:]) + "\n"


def monte_carlo(pairs, folder, samples=30, workers=2):
    """Offsets (mV) of each pair's schematic over fixed seeds 1..samples."""
    folder = Path(folder)
    body = bench_body()
    names = [f"{p.name}_vos_mv" for p in pairs]

    def one(seed):
        log = sim.run(_deck(pairs, seed, body), folder / f"seed{seed}")
        return sim.read_figures(log, names)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, range(1, samples + 1)))
    return {p.name: [r[f"{p.name}_vos_mv"] for r in results] for p in pairs}


def sigma(values):
    if len(values) < 2:
        raise ValueError("a sigma needs at least two samples")
    return statistics.stdev(values)


def agrees(measured, predicted, low=0.6, high=1.45):
    """Whether a 30-sample sigma is consistent with the prediction.

    The bounds hold the 99.9 % interval of a 30-sample sigma estimate, and exclude a
    factor of 2 either way.
    """
    if predicted <= 0 or measured <= 0:
        raise ValueError(f"sigmas must be positive: measured {measured}, predicted {predicted}")
    return low <= measured / predicted <= high

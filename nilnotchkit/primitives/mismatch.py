"""Pair offset and mirror ratio: Pelgrom estimates and Monte Carlo"""

import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nilnotchkit import kit, sim
from nilnotchkit.primitives import netlist

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "pair_offset.sp"
MIRROR_BENCH = ROOT / "benches" / "mirror_ratio.sp"
MISMATCH_FILE = "sg13g2_moslv_mismatch.lib"

# Id/gm of the offset bench's pairs: an ngspice operating point at tt gives gm/Id of
# 19 to 22 /V for the three pairs
ID_OVER_GM_V = 0.05


def pelgrom_parameters(name=kit.KIT, device="nmos"):
    """Read A_VT (V um) and A_beta (um) of sg13_lv_nmos or sg13_lv_pmos from the kit's mismatch file."""
    if device not in ("nmos", "pmos"):
        raise sim.SimError(f"device {device!r} is not nmos or pmos")
    path = kit.model_dir(name) / MISMATCH_FILE
    if not path.is_file():
        raise sim.SimError(f"the kit's mismatch file {path} is missing")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    try:
        return values[f"sg13g2_lv_{device}_delvto_mm"], values[f"sg13g2_lv_{device}_factuo_mm"]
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


def _samples(deck, names, folder, samples, workers):
    """The named figures of deck(seed) over fixed seeds 1..samples, each run in its own folder."""
    folder = Path(folder)

    def one(seed):
        return sim.read_figures(sim.run(deck(seed), folder / f"seed{seed}"), names)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, range(1, samples + 1)))
    return {name: [r[name] for r in results] for name in names}


def monte_carlo(pairs, folder, samples=30, workers=2):
    """Offsets (mV) of each pair's schematic over fixed seeds 1..samples."""
    body = bench_body()
    found = _samples(lambda seed: _deck(pairs, seed, body), [f"{p.name}_vos_mv" for p in pairs],
                     folder, samples, workers)
    return {p.name: found[f"{p.name}_vos_mv"] for p in pairs}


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


def letter_area(mirror, letter):
    """Gate area (um2) of one letter's units together: each unit is two fingers."""
    return mirror.units(letter) * 2 * mirror.finger_w * mirror.l


def ratio_sigma(mirror, letter, gm_over_id, name=kit.KIT):
    """Pelgrom's sigma of an output's current ratio error against the reference, as a fraction.

    The output's current follows the difference of its threshold from the reference
    diode's, times gm/Id, and the difference of their current factors. Each side
    averages over its units, so each contributes 1/sqrt of its whole area.
    """
    a_vt, a_beta = pelgrom_parameters(name, mirror.device)
    inverse = 1 / letter_area(mirror, "A") + 1 / letter_area(mirror, letter)
    return math.sqrt(inverse * ((gm_over_id * a_vt) ** 2 + a_beta ** 2))


def bench_instance(mirror, path=MIRROR_BENCH):
    """The name under which the mirror bench places a mirror."""
    names = [line.split()[0] for line in _bench_lines(path)
             if line.upper().startswith("X") and line.split()[-1] == mirror.name]
    if len(names) != 1:
        raise sim.SimError(f"the bench {path} places {mirror.name} {len(names)} times, not once")
    return names[0].lower()


def _bench_lines(path):
    if not path.is_file():
        raise sim.SimError(f"the bench {path} is missing")
    return path.read_text().splitlines()


def _mirror_deck(mirrors, seed, control, path=MIRROR_BENCH):
    """The mirror bench's circuit with its own control block replaced, at tt."""
    lines = _bench_lines(path)
    if ".control" not in lines:
        raise sim.SimError(f"the bench {path} has no .control block")
    circuit = lines[1:lines.index(".control")]
    header = [f"* mirror ratio, sample {seed}", sim.model_header("tt", mismatch=seed > 0, temp=27)]
    if seed > 0:
        header.append(f".option seed={seed}")
    cells = [netlist.mirror_netlist(m) for m in mirrors]
    return "\n".join(header + cells + circuit + control + [".end", ""])


def gm_over_id(mirrors, mirror, folder, path=MIRROR_BENCH):
    """gm/Id (1/V) of a mirror's first reference unit in the mirror bench at tt, without
    mismatch; mirrors are all that the bench places."""
    model = netlist.MODELS[mirror.device]
    device = f"@n.{bench_instance(mirror, path)}.xa1.n{model}"
    deck = _mirror_deck(mirrors, 0, [".control", "op", f"let gm_over_id = {device}[gm] / {device}[ids]",
                                      "print gm_over_id", ".endc"], path)
    log = sim.run(deck, Path(folder) / f"{mirror.name}_op")
    # a pmos prints its drain current negative
    return abs(sim.read_figures(log, ["gm_over_id"])["gm_over_id"])


def mirror_monte_carlo(mirrors, figures, folder, samples=30, workers=2, path=MIRROR_BENCH):
    """The named figures of the mirror bench on the schematics over fixed seeds 1..samples."""
    lines = _bench_lines(path)
    control = lines[lines.index(".control"):lines.index(".endc") + 1]
    return _samples(lambda seed: _mirror_deck(mirrors, seed, control, path), figures, folder, samples, workers)

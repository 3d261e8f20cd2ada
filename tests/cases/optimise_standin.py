"""A stand-in evaluator for the study's tests: figures from a formula, no ngspice

Written for tests/test_optimise.py. Each figure is a smooth function of the trial's
values, so that TPE has something to learn; a trial whose tail is 9 fingers fails, as
a run that does not converge would. Run as a script, it joins a shared study as one
worker: python tests/cases/optimise_standin.py URL NAME WORKER SEED TRIALS BATCH
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from nilnotchkit import optimise  # noqa: E402

NAMES = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "rhigh_clow_hot", "rlow_chigh_cold")
FAILING_TAIL = 9


def figures(values, names=NAMES):
    found = {}
    for k, corner in enumerate(names):
        spread = 1 + 0.01 * k
        found[f"supply/{corner}/idd_ma"] = spread * (0.25 + 0.012 * values["tail"] + 0.004 * values["cmfb_tail"]
                                                     + 0.03 * values["sink"] + 0.05 * (values["y1"] + values["y2"]))
        found[f"noise/{corner}/dr_db"] = 66.5 + 3 * math.log10(values["y1"] * values["y2"] + 1) / spread \
            + 0.03 * values["tail"]
        found[f"notch/{corner}/depth_db"] = 30 + 0.3 * values["tail"]
        found[f"notch/{corner}/dc_gain_db"] = 0.01 * k
        found[f"model/{corner}/dc_gain_db"] = 0.0
        found[f"notch/{corner}/passband_err_db"] = 0.2 + 3 / values["tail"]
        found[f"notch/{corner}/f_notch_mhz"] = 8 + 0.05 * values["tail"]
        for name in ("dm_pm_deg", "dm_pm_unloaded_deg", "cm_pm_deg", "cm_pm_unloaded_deg"):
            found[f"loops/{corner}/{name}"] = 45 + values["cmfb_tail"]
        for name in ("sink1p_ua", "sink1n_ua", "sink2p_ua", "sink2n_ua"):
            found[f"idle/{corner}/{name}"] = 11.5 * values["sink"] / spread
        found[f"model/{corner}/demand_ua"] = 40 + 20 * (values["y1"] + values["y2"])
        if corner in optimise.THD_CORNERS:
            for bench in optimise.THD_BENCHES:
                found[f"{bench}/{corner}/thd_db"] = -50 - values["sink"]
    return found


def outcome(values, names=NAMES):
    error = "stand-in: the run did not converge" if values["tail"] == FAILING_TAIL else None
    return optimise.score({"figures": figures(values, names), "error": error}, "class_ab", list(names))


def evaluator(batch, numbered):
    return [outcome(values) for _, values in numbered]


if __name__ == "__main__":
    url, name, worker, seed, trials, batch = sys.argv[1:7]
    optimise.run_study(evaluator, int(trials), int(seed), int(batch), url, name, fresh=False, worker=worker,
                       folder=Path(".") / worker, log=lambda line: None)

"""The PCell library's temp folder when builds run side by side"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# four builds side by side, all in one shared temp folder: every one of a fixed count of
# rounds with the fix, and rounds up to a fixed count with it reverted, which stop at
# the first round in which a build fails (under load a round fails less often)
BUILDS = 4
ROUNDS = {"fixed": 8, "reverted": 40}

# Each build imports KLayout, says it is ready and waits for the round's start file, so
# that the builds reach the PCell registration together whatever the load on the machine.
# Started one after another, they overlapped on an idle 2-core run but in none of 32
# runs under eight busy test workers.
LOAD = """
import os, sys, time
import klayout.db
from nilnotchkit import kit
open(sys.argv[1] + '.ready.' + str(os.getpid()), 'w').close()
while not os.path.exists(sys.argv[1]):
    time.sleep(0.001)
kit.load_pcells()
print('registered', kit.__file__)
"""
# polls of 10 ms for all builds of a round to be ready before it fails
READY_POLLS = 30000


def rounds(package, shared, count, until_failure=False):
    """Run count rounds of BUILDS registrations side by side, or fewer when until_failure
    and a round has a failed build; return each one's output and exit code."""
    env = dict(os.environ, PYTHONPATH=str(package), TMPDIR=str(shared), OMP_NUM_THREADS="1")
    results = []
    for number in range(count):
        start = Path(shared).parent / f"start_{number}"
        # run from the copy, because python -c puts its working folder first on the path
        runs = [subprocess.Popen([sys.executable, "-c", LOAD, str(start)], env=env, cwd=package,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
                for _ in range(BUILDS)]
        for _ in range(READY_POLLS):
            if len(list(start.parent.glob(f"{start.name}.ready.*"))) == BUILDS:
                break
            time.sleep(0.01)
        else:
            raise AssertionError(f"round {number}: not every build got ready")
        start.touch()
        for run in runs:
            output, _ = run.communicate(timeout=300)
            results.append((run.returncode, output))
        if until_failure and any(code != 0 for code, _ in results):
            break
    return results


def package(folder, patch=None):
    (folder / "nilnotchkit").mkdir(parents=True)
    for name in ("__init__.py", "kit.py"):
        (folder / "nilnotchkit" / name).write_text((ROOT / "nilnotchkit" / name).read_text())
    if patch:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "cases" / patch)], cwd=folder, check=True)
    return folder


def test_builds_side_by_side_register_the_library(pdk_root, tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    package_folder = package(tmp_path / "fixed")
    results = rounds(package_folder, shared, ROUNDS["fixed"])
    failed = [output for code, output in results if code != 0]
    print(f"{len(results)} registrations side by side, {len(failed)} failed", flush=True)
    assert not failed, failed[0]
    assert all(f"registered {package_folder / 'nilnotchkit' / 'kit.py'}" in output for _, output in results)


def test_the_reverted_fix_loses_modules_side_by_side(pdk_root, tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    results = rounds(package(tmp_path / "reverted", "kit_shared_temp.patch"), shared, ROUNDS["reverted"],
                     until_failure=True)
    failed = [output for code, output in results if code != 0]
    print(f"{len(results)} registrations side by side with the fix reverted, {len(failed)} failed", flush=True)
    assert failed
    # each fails in the kit's loader: mostly at the removal of a temp module that another
    # build deleted first, which names the temp file, now and then at the import of one
    # that another build was still writing or had deleted, reported under the source's name
    for output in failed:
        print(output.strip().splitlines()[-1], flush=True)
    assert all("sg13g2_pycell_lib" in output for output in failed), failed

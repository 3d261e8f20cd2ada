"""The PCell library's temp folder when builds run side by side"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# four builds side by side, a fixed count of rounds, all in one shared temp folder
BUILDS = 4
ROUNDS = {"fixed": 8, "reverted": 8}
LOAD = "from nilnotchkit import kit; kit.load_pcells(); print('registered', kit.__file__)"


def rounds(package, shared, count):
    """Run count rounds of BUILDS registrations side by side; return each one's output
    and exit code."""
    env = dict(os.environ, PYTHONPATH=str(package), TMPDIR=str(shared), OMP_NUM_THREADS="1")
    results = []
    for _ in range(count):
        # run from the copy, because python -c puts its working folder first on the path
        runs = [subprocess.Popen([sys.executable, "-c", LOAD], env=env, cwd=package, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True) for _ in range(BUILDS)]
        for run in runs:
            output, _ = run.communicate(timeout=300)
            results.append((run.returncode, output))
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
    results = rounds(package(tmp_path / "reverted", "kit_shared_temp.patch"), shared, ROUNDS["reverted"])
    failed = [output for code, output in results if code != 0]
    print(f"{len(results)} registrations side by side with the fix reverted, {len(failed)} failed", flush=True)
    assert failed
    # each fails in the kit's loader: mostly at the removal of a temp module that another
    # build deleted first, which names the temp file, now and then at the import of one
    # that another build was still writing or had deleted, reported under the source's name
    for output in failed:
        print(output.strip().splitlines()[-1], flush=True)
    assert all("sg13g2_pycell_lib" in output for output in failed), failed

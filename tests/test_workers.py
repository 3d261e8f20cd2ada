"""Test workers from the process's CPU affinity"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import worker_count

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cores, workers", [({0}, 1), ({5}, 1), ({0, 1}, 2), (set(range(8)), 8), (set(), 1)])
def test_workers_follow_the_cores_given(cores, workers):
    assert worker_count(cores) == workers


def test_the_count_is_this_process_s_affinity():
    assert worker_count() == len(os.sched_getaffinity(0))


def test_nothing_to_compare():
    assert True


@pytest.mark.parametrize("cpus, workers", [("0", 1), ("0,1", 2)])
def test_a_run_held_to_some_cores_starts_that_many_workers(cpus, workers):
    if shutil.which("taskset") is None:
        pytest.fail("taskset (util-linux) is not installed")
    allowed = sorted(os.sched_getaffinity(0))
    if len(allowed) < 2:
        pytest.fail(f"this process may run on {len(allowed)} core, and the case needs two")
    cpus = ",".join(str(allowed[int(k)]) for k in cpus.split(","))
    command = ["taskset", "-c", cpus, sys.executable, "-m", "pytest", "-n", "auto", "-p", "no:cacheprovider",
               f"{Path(__file__).name}::test_nothing_to_compare"]
    result = subprocess.run(command, cwd=ROOT / "tests", capture_output=True, text=True, timeout=300)
    print(f"taskset -c {cpus}: {result.stdout.strip().splitlines()[-1]}", flush=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(rf"\b{workers} workers? \[1 item\]", result.stdout), result.stdout

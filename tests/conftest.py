"""Shared test fixtures"""

import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from nilnotchkit import kit
from nilnotchkit.primitives import params

ROOT = Path(__file__).resolve().parents[1]


def worker_count(cores=None):
    """One test worker for each core that this process may run on."""
    cores = os.sched_getaffinity(0) if cores is None else cores
    return max(1, len(cores))


def pytest_xdist_auto_num_workers(config):
    # `-n auto` would count the machine's cores, not the ones that taskset leaves
    return worker_count()


@pytest.fixture
def pdk_root(monkeypatch):
    # a test that needs the kit fails without it, never skips
    root = os.environ.get("PDK_ROOT", "")
    if not root or not (Path(root) / kit.KIT).is_dir():
        pytest.fail(f"{kit.KIT} is not installed under PDK_ROOT={root!r}")
    monkeypatch.setenv("PDK_ROOT", root)
    return Path(root)


@pytest.fixture(scope="session")
def design():
    return params.load(ROOT / "design" / "primitives.toml")


def copy_with_patch(folder, case, parts):
    """A copy of the named parts of the project in folder, with tests/cases/CASE applied."""
    folder = Path(folder)
    for part in parts:
        (folder / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, folder / part)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / "tests" / "cases" / case)], cwd=folder, check=True)
    return folder


def load_patched(folder, case, part, name):
    """The module at part, loaded under name from a copy with the case's patch applied."""
    copy_with_patch(folder, case, [part])
    spec = importlib.util.spec_from_file_location(name, Path(folder) / part)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def patched_copy():
    return copy_with_patch


@pytest.fixture
def patched_module():
    return load_patched

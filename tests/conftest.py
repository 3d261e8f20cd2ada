"""Shared test fixtures"""

import os
from pathlib import Path

import pytest

from nilnotchkit import kit
from nilnotchkit.primitives import params

ROOT = Path(__file__).resolve().parents[1]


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

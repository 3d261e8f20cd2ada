"""Kit access tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from nilnotchkit import kit

ROOT = Path(__file__).resolve().parents[1]


def run_cli(arguments, env):
    return subprocess.run([sys.executable, "-m", "nilnotchkit.cli", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def cli_env():
    return dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")


def test_unknown_kit_is_refused(pdk_root):
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_empty_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as error:
        kit.kit_root()
    assert str(tmp_path / kit.KIT) in str(error.value)


def test_real_kit_root(pdk_root):
    root = kit.kit_root()
    assert root == pdk_root / "ihp-sg13g2"
    assert root.is_dir()


def test_pcell_library_has_nmos(pdk_root):
    library = kit.load_pcells()
    assert library.name() == kit.PCELL_LIBRARY
    assert "nmos" in library.layout().pcell_names()


def test_cli_refuses_unknown_kit(tmp_path):
    print("running nilnotchkit build --kit nokit")
    result = run_cli(["build", "--kit", "nokit", "--root", str(tmp_path)], cli_env())
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_cli_without_pdk_root(tmp_path):
    print("running nilnotchkit build without PDK_ROOT")
    env = cli_env()
    env.pop("PDK_ROOT", None)
    result = run_cli(["build", "--root", str(tmp_path)], env)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert list(tmp_path.iterdir()) == []

import os
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def copy_without_venv(folder: Path) -> Path:
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, folder / name)
    for name in ("src", "designs"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    assert not (folder / ".venv").exists()
    return folder


def plan(folder: Path, *goals: str) -> list[str]:
    result = subprocess.run(["make", "-n", *goals], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first(lines: list[str], text: str) -> int:
    return next(index for index, line in enumerate(lines) if text in line)


# Fresh clone

@pytest.mark.parametrize("goal", [(), ("test",)])
def test_make_sets_up_the_venv_first(tmp_path, goal):
    lines = plan(copy_without_venv(tmp_path), *goal)
    venv = first(lines, "-m venv .venv")
    install = first(lines, ".venv/bin/pip install")
    assert "-e '.[test,doc]'" in lines[install]
    assert venv < install < first(lines, ".venv/bin/python -m dowse.")
    if goal:
        assert install < first(lines, ".venv/bin/python -m pytest")


def test_venv_renewed_after_pyproject(tmp_path):
    folder = copy_without_venv(tmp_path)
    stamp = folder / ".venv" / "installed"
    stamp.parent.mkdir()
    stamp.touch()
    past = time.time() - 60
    os.utime(folder / "pyproject.toml", (past, past))
    assert not any("-m venv" in line for line in plan(folder, "venv"))

    os.utime(folder / "pyproject.toml", (past + 120, past + 120))
    assert any("-m venv" in line for line in plan(folder, "venv"))

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "tools" / "find-python"
PYPROJECT = ROOT / "pyproject.toml"


@pytest.fixture
def path_dir(tmp_path):
    # only the stubs and the few commands the script calls, so that no real Python is found
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in ("sed", "cut", "head"):
        (folder / tool).symlink_to(shutil.which(tool))
    return folder


def stub(folder, name, text):
    path = folder / name
    path.write_text(f"#!/bin/sh\necho '{text}'\n")
    path.chmod(0o755)
    return path


def find(folder, *args, pyproject=PYPROJECT):
    env = {"PATH": str(folder)}
    return subprocess.run(["/bin/sh", str(SCRIPT), str(pyproject), *args],
                          env=env, capture_output=True, text=True, timeout=30)


# CHOICE
def test_python311_is_picked_before_python3(path_dir):
    stub(path_dir, "python3", "Python 3.13.5")
    chosen = stub(path_dir, "python3.11", "Python 3.11.2")
    result = find(path_dir)
    assert result.returncode == 0
    assert result.stdout.strip() == str(chosen)


def test_python3_is_picked_when_it_is_311(path_dir):
    chosen = stub(path_dir, "python3", "Python 3.11.7")
    result = find(path_dir)
    assert result.returncode == 0
    assert result.stdout.strip() == str(chosen)


def test_python3_after_a_wrong_python311(path_dir):
    stub(path_dir, "python3.11", "Python 3.12.0")
    chosen = stub(path_dir, "python3", "Python 3.11.9")
    result = find(path_dir)
    assert result.returncode == 0
    assert result.stdout.strip() == str(chosen)


def test_named_interpreter_is_used(path_dir):
    stub(path_dir, "python3.11", "Python 3.11.2")
    chosen = stub(path_dir, "mypython", "Python 3.11.4")
    result = find(path_dir, "mypython")
    assert result.stdout.strip() == str(chosen)


# REFUSALS
def test_only_a_wrong_version_fails_with_one_line(path_dir):
    stub(path_dir, "python3", "Python 3.13.5")
    result = find(path_dir)
    assert result.returncode == 1
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 1
    assert "needs Python 3.11" in lines[0]
    assert "is 3.13" in lines[0]


def test_version_just_below_fails(path_dir):
    stub(path_dir, "python3", "Python 3.10.14")
    result = find(path_dir)
    assert result.returncode == 1
    assert "is 3.10" in result.stdout


def test_no_python_fails(path_dir):
    result = find(path_dir)
    assert result.returncode == 1
    assert "found no python3.11 or python3 on PATH" in result.stdout


def test_garbled_version_fails(path_dir):
    stub(path_dir, "python3", "not a python")
    result = find(path_dir)
    assert result.returncode == 1
    assert "is unreadable" in result.stdout


def test_wrong_named_interpreter_fails(path_dir):
    stub(path_dir, "python3.11", "Python 3.11.2")
    stub(path_dir, "mypython", "Python 3.13.5")
    result = find(path_dir, "mypython")
    assert result.returncode == 1
    assert "mypython is 3.13" in result.stdout


def test_unreadable_requirement_fails(path_dir, tmp_path):
    stub(path_dir, "python3.11", "Python 3.11.2")
    pyproject = tmp_path / "pyproject.toml"
    pyproject.write_text('[project]\nname = "x"\n')
    result = find(path_dir, pyproject=pyproject)
    assert result.returncode == 1
    assert "cannot read requires-python" in result.stdout


# MAKEFILE
def test_make_stops_on_a_wrong_interpreter(path_dir):
    wrong = stub(path_dir, "python3", "Python 3.13.5")
    env = dict(os.environ, MAKEFLAGS="")
    result = subprocess.run(["make", "-n", "install", f"PYTHON={wrong}"], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "pacsink needs Python 3.11" in result.stderr

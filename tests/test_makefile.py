import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MAKE = shutil.which("make")
PYTHON_313 = Path("/usr/bin/python3.13")
PYTHON_311 = Path("/usr/bin/python3.11")
SHIM = '#!/bin/sh\necho "pyenv: python3.12: command not found" >&2\nexit 1\n'


@pytest.fixture(autouse=True)
def tools():
    if MAKE is None:
        pytest.fail("make is not on the PATH, and the Makefile can't be tested without it")
    for path in (PYTHON_313, PYTHON_311):
        if not path.is_file():
            pytest.fail(f"{path} is missing, and the interpreter pick can't be tested without it")


def bin_folder(root, links, scripts=()):
    folder = root / "bin"
    folder.mkdir()
    for name, target in links.items():
        (folder / name).symlink_to(target)
    for name in scripts:
        (folder / name).write_text(SHIM)
        (folder / name).chmod(0o755)
    return folder


def make(folder, *arguments, netlister=None):
    # make runs its recipes with /bin/sh by absolute path, so a PATH of only this folder is enough
    env = {"PATH": str(folder)}
    if netlister is not None:
        env["LOUGYR_NETLISTER"] = netlister
    return subprocess.run([MAKE, "--no-print-directory", "-C", str(ROOT), *arguments], env=env,
                          capture_output=True, text=True, timeout=60)


def stops_with_one_line(tmp_path, folder, netlister, *words):
    before = sorted(tmp_path.rglob("*"))
    venv = tmp_path / "venv"
    for arguments in (["interpreter"], [f"{venv}/stamp", f"VENV={venv}"]):
        result = make(folder, *arguments, netlister=netlister)
        assert result.returncode != 0
        assert result.stdout == ""
        lines = result.stderr.splitlines()
        assert len(lines) == 1, result.stderr
        assert all(word in lines[0] for word in words), lines[0]
    assert sorted(tmp_path.rglob("*")) == before


def test_no_interpreter_stops_with_one_line(tmp_path):
    folder = bin_folder(tmp_path, {}, ["python3.12", "python3"])
    stops_with_one_line(tmp_path, folder, None, "3.10")


def test_hdl21_forced_without_its_python_stops_with_one_line(tmp_path):
    folder = bin_folder(tmp_path, {"python3": PYTHON_313, "python3.13": PYTHON_313})
    stops_with_one_line(tmp_path, folder, "hdl21", "python3.12", "python3.11", "python3.10")


def test_wrong_path_name_stops_with_one_line(tmp_path):
    folder = bin_folder(tmp_path, {"python3.11": PYTHON_311})
    stops_with_one_line(tmp_path, folder, "hdl22", "hdl22", "neither")


@pytest.mark.parametrize("links, scripts, netlister, picked", [
    ({"python3": PYTHON_313, "python3.13": PYTHON_313}, [], None, "python3.13 jinja2"),
    ({"python3": PYTHON_313}, [], None, "python3 jinja2"),
    ({"python3": PYTHON_313, "python3.13": PYTHON_313, "python3.11": PYTHON_311}, [], None, "python3.11 hdl21"),
    ({"python3.13": PYTHON_313, "python3.11": PYTHON_311}, [], "jinja2", "python3.13 jinja2"),
    ({"python3.11": PYTHON_311}, [], "jinja2", "python3.11 jinja2"),
    ({"python3": PYTHON_313, "python3.11": PYTHON_311}, ["python3.12"], None, "python3.11 hdl21"),
    ({"python3": PYTHON_313, "python3.11": PYTHON_311, "python3.12": PYTHON_313}, [], None, "python3.11 hdl21"),
], ids=["only 3.13", "only python3 of 3.13", "3.11 beside 3.13", "jinja2 forced, newest", "jinja2 forced, only 3.11",
        "broken 3.12 shim", "3.13 named python3.12"])
def test_interpreter_and_path(tmp_path, links, scripts, netlister, picked):
    folder = bin_folder(tmp_path, links, scripts)

    result = make(folder, "interpreter", netlister=netlister)

    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{folder}/{picked}\n"
    assert result.stderr == ""


def test_command_line_overrides_the_pick(tmp_path):
    folder = bin_folder(tmp_path, {"python3.11": PYTHON_311})

    result = make(folder, "interpreter", f"PYTHON_BASE={PYTHON_313}")

    assert result.stdout == f"{PYTHON_313} jinja2\n"

"""Tool and kit check of the build."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "scripts" / "check-env"
TOOLS = ["ngspice", "magic", "netgen", "klayout", "signoff"]


def run_check(path, pdk_root):
    env = {"PATH": path, "PDK_ROOT": pdk_root}
    result = subprocess.run(["/bin/sh", str(CHECK)], env=env, capture_output=True, text=True)
    print(f"PATH={path} PDK_ROOT={pdk_root}: exit {result.returncode}, {result.stderr.strip()!r}")
    return result


def tool_dir(tmp_path, missing=None):
    """A PATH folder holding python3 and every tool except the missing one."""
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "python3").symlink_to(sys.executable)
    for tool in TOOLS:
        if tool == missing:
            continue
        found = shutil.which(tool)
        if found is None:
            pytest.fail(f"{tool} is not on this machine's PATH, so the check cannot be tested")
        (folder / tool).symlink_to(found)
    return str(folder)


def test_full_set_passes(tmp_path):
    result = run_check(tool_dir(tmp_path), os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert result.returncode == 0
    assert result.stderr == ""


def test_missing_ngspice_fails(tmp_path):
    result = run_check(tool_dir(tmp_path, missing="ngspice"), os.environ.get("PDK_ROOT", "/opt/pdk"))
    assert result.returncode != 0
    assert result.stderr.strip() == "error: ngspice is not on PATH"


def test_missing_kit_fails(tmp_path):
    result = run_check(tool_dir(tmp_path), "nokit")
    assert result.returncode != 0
    assert result.stderr.strip() == "error: no sky130A kit under nokit"


def test_unset_kit_root_fails(tmp_path):
    result = subprocess.run(["/bin/sh", str(CHECK)], env={"PATH": tool_dir(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.strip() == "error: PDK_ROOT is not set"


def test_make_stops_at_missing_kit():
    env = dict(os.environ, PDK_ROOT="nokit")
    result = subprocess.run(["make", "-C", str(ROOT), "env"], env=env, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "error: no sky130A kit under nokit" in result.stderr.splitlines()

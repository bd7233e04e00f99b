# ngspice runs and their printed figures

import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ldo.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class SimulationError(Exception):
    """A run that crashed, timed out or printed no readable figure."""


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"no model library at {path}")
    return path


def corners(path=LIMITS):
    """Operating corners of the specification, by name."""
    data = tomllib.loads(Path(path).read_text())
    return {corner["name"]: corner for corner in data["corner"]}


def parse_figures(text, names):
    """Pick 'name = number' lines for the given names; every name must appear once as a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise SimulationError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise SimulationError(f"{name} is not a number: {value!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return found


def run(deck, workdir, names, timeout=120):
    """Run one deck in batch mode on one thread and return its figures."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "deck.sp"
    path.write_text(deck)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path}: no result after {timeout} s") from error
    (workdir / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise SimulationError(f"{path}: ngspice failed, see {workdir / 'run.log'}")
    return parse_figures(result.stdout, names)

# Regulator benches in plain ngspice

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from verdrop.spice import ROOT, SimulationError

BENCHES = ROOT / "benches"
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s.*)?$")


def bench_deck(name, cells, params, benches=BENCHES, header=()):
    """A bench deck as sign-off runs it: its title, the models, the parameters, the cells, then its own lines."""
    path = Path(benches) / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"no bench deck {path}")
    title, *body = path.read_text().splitlines()
    lines = [title, *header]
    lines += [f".param {key}={value}" for key, value in params.items()]
    for cell in map(Path, cells):
        if not cell.is_file():
            raise SimulationError(f"no cell netlist {cell}")
        lines.append(f".include {cell.resolve()}")
    return "\n".join(lines + body) + "\n"


def printed_figures(text):
    """Every 'name = number' line that a run printed. Lines whose value is no number are not figures; a figure
    printed twice with two values, or printed as nan or inf, fails. A measure line (one with a tail such as
    'from=') is taken from the last run of a repeated analysis."""
    found = {}
    measured = set()
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        name, value, tail = match.group(1), match.group(2), match.group(3)
        try:
            number = float(value)
        except ValueError:
            continue
        if math.isnan(number) or math.isinf(number):
            raise SimulationError(f"{name} is printed as {value}")
        if tail:
            if name in found and name not in measured:
                raise SimulationError(f"{name} is printed both as a figure and as a measure")
            measured.add(name)
        elif name in measured or (name in found and found[name] != number):
            raise SimulationError(f"{name} is printed twice, as {found[name]} and {number}")
        found[name] = number
    return found


def run_bench(name, cells, params, workdir, timeout=300, benches=BENCHES, header=(), root=ROOT):
    """Run one bench on the given cells in batch mode on one thread and return all that it printed. The decks
    find the project's scripts through ROOT, as under sign-off."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(bench_deck(name, cells, params, benches, header))
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True,
                                timeout=timeout, env={**os.environ, "ROOT": str(root)})
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: no result after {timeout} s") from error
    log = result.stdout + result.stderr
    (workdir / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M | re.I):
        raise SimulationError(f"{deck}: ngspice failed, see {workdir / 'run.log'}")
    return printed_figures(result.stdout)

# ngspice ac and pz runs of linear netlists

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from verdrop.spice import SimulationError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROOT_LINE = re.compile(rf"^\s*(pole\(\d+\)|zero\(\d+\)|all)\s*=\s*({NUMBER})\s*,\s*({NUMBER})\s*$")


def ngspice(deck, workdir, timeout=60):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    (workdir / "deck.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{workdir}: no result after {timeout} s") from error
    text = result.stdout + result.stderr
    (workdir / "run.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*(Error|error)\b", text, re.M):
        raise SimulationError(f"{workdir}: ngspice failed, see {workdir / 'run.log'}")
    return result.stdout


def run_ac(title, netlist, probes, workdir, start=1.0, stop=1e10, per_decade=20):
    """Run 'ac dec' on a netlist and return the frequencies and each probe's complex response.

    probes maps a name to an ngspice vector expression, such as 'v(out)/v(in)'.
    """
    names = list(probes)
    lets = [f"let {name} = {expression}" for name, expression in probes.items()]
    deck = "\n".join([title, *netlist, ".control", f"ac dec {per_decade} {start:g} {stop:g}", *lets,
                      f"wrdata response.txt {' '.join(names)}", ".endc", ".end", ""])
    ngspice(deck, workdir)
    path = Path(workdir) / "response.txt"
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} cannot be read: {error}") from error
    if table.shape[1] != 3 * len(names) or table.shape[0] < 2:
        raise SimulationError(f"{path} has {table.shape[1]} columns, expected {3 * len(names)}")
    freq = table[:, 0]
    responses = {name: table[:, 3 * i + 1] + 1j * table[:, 3 * i + 2] for i, name in enumerate(names)}
    return freq, responses


def run_pz(title, netlist, inputs, outputs, kind, workdir):
    """Poles and zeros in rad/s of one transfer, from ngspice 'pz'.

    inputs and outputs are node pairs, kind is 'vol' or 'cur' for the input.
    """
    # poles and zeros run apart, because ngspice prints a lone root as 'all = ...' without its kind
    found = {}
    for analysis in ("pol", "zer"):
        deck = "\n".join([title, *netlist, ".control",
                          f"pz {inputs[0]} {inputs[1]} {outputs[0]} {outputs[1]} {kind} {analysis}",
                          "print all", ".endc", ".end", ""])
        text = ngspice(deck, Path(workdir) / analysis)
        roots = []
        for line in text.splitlines():
            match = ROOT_LINE.match(line)
            if match:
                roots.append(complex(float(match.group(2)), float(match.group(3))))
        found[analysis] = roots
    if not found["pol"]:
        raise SimulationError(f"{workdir}: pz printed no pole")
    return found["pol"], found["zer"]

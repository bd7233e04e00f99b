# Pass array gate voltages from the pass_dc bench

import argparse
import re
import shutil
import subprocess
import sys

from verdrop.sizing import devices
from verdrop.spice import ROOT, SimulationError, corners

CONFIG = "signoff/ldo.toml"
BENCH = "pass_dc"
VOUT = 1.2

# figure name: (fingers, current into VOUT in A)
FIGURES = {
    "vg40_5ma": (40, 5e-3),
    "vg40_2ua": (40, 2e-6),
    "vg20_5ma": (20, 5e-3),
    "vg20_2ua": (20, 2e-6),
}

LINE = re.compile(rf"^{BENCH} (\S+): (.*)$")
PAIR = re.compile(r"^\s*([A-Za-z_]\w*)=(\S+)\s*$")


def parse(text, names=tuple(corners()), figures=tuple(FIGURES)):
    """Figures by corner from the lines that signoff sim prints; every corner and figure must appear once."""
    table = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, rest = match.groups()
        if corner in table:
            raise SimulationError(f"{BENCH} {corner} is printed twice")
        values = {}
        for item in rest.split(","):
            pair = PAIR.match(item)
            if not pair:
                raise SimulationError(f"{BENCH} {corner}: cannot read {item.strip()!r}")
            try:
                values[pair.group(1)] = float(pair.group(2))
            except ValueError as error:
                raise SimulationError(f"{BENCH} {corner}: {pair.group(1)} is not a number") from error
        missing = [name for name in figures if name not in values]
        if missing:
            raise SimulationError(f"{BENCH} {corner}: not printed: {', '.join(missing)}")
        table[corner] = values
    absent = [name for name in names if name not in table]
    if absent:
        raise SimulationError(f"{BENCH}: no figures for {', '.join(absent)}")
    return table


def run_bench(config=CONFIG, extracted=False, timeout=600):
    """Run the bench at every corner of the configuration, on the schematic or the extracted netlists."""
    if shutil.which("signoff") is None:
        raise SimulationError("signoff is not on PATH")
    command = ["signoff", "sim", config, BENCH] + ([] if extracted else ["--schematic"])
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{' '.join(command)}: no result after {timeout} s") from error
    if result.returncode != 0:
        raise SimulationError(f"{' '.join(command)} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return parse(result.stdout)


def single_finger(corner, fingers, current, directory=devices.DEFAULT_DIR):
    """Gate voltage from the sizing sweep of one 5/0.5 um finger, scaled to the array."""
    sweep = devices.load(corner, directory)["native"]
    return VOUT + sweep.at_current(current / fingers)["vgs"]


def report(table):
    lines = ["| Corner | " + " | ".join(FIGURES) + " |", "|---" * (len(FIGURES) + 1) + "|"]
    for corner, values in table.items():
        lines.append(f"| {corner} | " + " | ".join(f"{values[name]:.3f}" for name in FIGURES) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the pass array's gate voltages at every corner.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--extracted", action="store_true", help="simulate the extracted cells")
    args = parser.parse_args(argv)
    print(report(run_bench(args.config, args.extracted)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

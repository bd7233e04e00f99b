# Device operating points per corner

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from verdrop.sizing.ac import ngspice
from verdrop.spice import ROOT, SimulationError, corners, model_library

FIELDS = ["id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd"]
DEFAULT_DIR = ROOT / "build" / "sizing" / "op"


class OperatingPointError(Exception):
    """An operating-point file that is missing, garbled or short of a device or field."""


@dataclass(frozen=True)
class Device:
    """One finger of a device, swept in its gate voltage with the other terminals held."""
    name: str
    model: str
    w: float
    l: float
    polarity: str
    source: str
    drain: str
    body: str
    start: float
    stop: float


# The fingers the regulator is built from. Terminal voltages are expressions of the corner's
# supply 'vdd'; the sweep runs the gate-source voltage magnitude from 'start' to 'stop'.
DEVICES = [
    Device("native", "sky130_fd_pr__nfet_03v3_nvt", 5.0, 0.5, "n", "1.2", "vdd", "0", -0.8, 0.8),
    Device("nunit", "sky130_fd_pr__nfet_01v8_lvt", 0.5, 1.0, "n", "0", "0.5", "0", -0.2, 1.2),
    Device("punit", "sky130_fd_pr__pfet_01v8_lvt", 1.0, 1.0, "p", "vdd", "vdd-0.5", "vdd", -0.3, 1.2),
    Device("punit_svt", "sky130_fd_pr__pfet_01v8", 1.0, 1.0, "p", "vdd", "vdd-0.5", "vdd", -0.3, 1.4),
    Device("psense", "sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.5, "p", "1.2", "0.6", "1.2", -0.3, 1.2),
    Device("nlong", "sky130_fd_pr__nfet_01v8_lvt", 1.0, 4.0, "n", "0", "0.6", "0", -0.2, 1.2),
    Device("plong", "sky130_fd_pr__pfet_01v8_lvt", 1.0, 4.0, "p", "vdd", "0.6", "vdd", -0.3, 1.2),
]
STEP = 0.002


def terminal(expression, vdd):
    return float(eval(expression, {"__builtins__": {}}, {"vdd": vdd}))


def deck(corner, devices=DEVICES, step=STEP):
    """One deck per corner: every device on its own sources, swept one after the other."""
    vdd = corner["vdd"]
    lines = [f"* device operating points at {corner['name']}",
             f".lib {model_library()} {corner['process']}",
             f".temp {corner['temp']}"]
    control = [".control", "set wr_singlescale"]
    for index, device in enumerate(devices, start=1):
        source = terminal(device.source, vdd)
        drain = terminal(device.drain, vdd)
        body = terminal(device.body, vdd)
        lines += [f"vs{index} s{index} 0 {source:.4f}", f"vd{index} d{index} 0 {drain:.4f}",
                  f"vb{index} b{index} 0 {body:.4f}", f"vg{index} g{index} s{index} 0",
                  f"x{index} d{index} g{index} s{index} b{index} {device.model} w={device.w} l={device.l}"]

        # the gate source sits on the source node, so the sweep is VGS (negative for PMOS)
        sign = 1 if device.polarity == "n" else -1
        start, stop = sign * device.start, sign * device.stop
        instance = f"@m.x{index}.m{device.model}"
        vectors = [f"{instance}[{field}]" for field in FIELDS[1:]]
        current = f"i(vd{index})"
        control += [f"save {current} {' '.join(vectors)}",
                    f"dc vg{index} {start:.4f} {stop:.4f} {sign * step:.4f}",
                    f"wrdata {device.name}.txt {current} {' '.join(vectors)}",
                    "destroy all"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def run_corner(corner, workdir, devices=DEVICES):
    """Sweep every device at one corner and return its tables."""
    workdir = Path(workdir)
    ngspice(deck(corner, devices), workdir, timeout=180)
    tables = {}
    for device in devices:
        path = workdir / f"{device.name}.txt"
        if not path.is_file():
            raise SimulationError(f"{path} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 1 + len(FIELDS) or data.shape[0] < 10:
            raise SimulationError(f"{path} has {data.shape} values, expected {1 + len(FIELDS)} columns")
        sign = 1.0 if device.polarity == "n" else -1.0
        table = {"vgs": list(sign * data[:, 0])}

        # the drain source sees current into the drain for NMOS and out of it for PMOS
        table["id"] = list(-sign * data[:, 1])
        for offset, field in enumerate(FIELDS[1:], start=2):
            values = data[:, offset]
            table[field] = list(np.abs(values) if field.startswith("c") else values)
        tables[device.name] = {"model": device.model, "w": device.w, "l": device.l, "polarity": device.polarity,
                               "source": device.source, "drain": device.drain, "body": device.body,
                               "sweep": table}
    return tables


def write(directory=DEFAULT_DIR, names=None):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, corner in corners().items():
        if names and name not in names:
            continue
        print(f"sweeping devices at {name}", flush=True)
        tables = run_corner(corner, directory / "runs" / name)
        data = {"generator": "python -m verdrop.sizing.devices", "corner": corner, "devices": tables}
        path = directory / f"{name}.json"
        path.write_text(json.dumps(data, indent=1) + "\n")
        paths.append(path)
    return paths


# reading the files back

class Sweep:
    """A device's sweep, read at a drain current or a gate-source voltage."""

    def __init__(self, name, table):
        self.name = name
        self.vgs = np.asarray(table["vgs"], dtype=float)
        self.values = {field: np.asarray(table[field], dtype=float) for field in FIELDS}
        current = self.values["id"]
        rising = np.nonzero(np.diff(current) > 0)[0]
        if len(rising) < 10:
            raise OperatingPointError(f"{name}: the drain current does not rise with the gate voltage")

        # keep the points where the current rises, for reading by current
        keep = np.concatenate([[True], np.diff(np.maximum.accumulate(current)) > 0]) & (current > 0)
        self._log_id = np.log(current[keep])
        self._index = np.nonzero(keep)[0]

    def at_current(self, current):
        """Every field and VGS at a drain current, interpolated on log current."""
        if current <= 0:
            raise OperatingPointError(f"{self.name}: a current of {current:g} A cannot be read")
        low, high = math.exp(self._log_id[0]), math.exp(self._log_id[-1])
        if not low <= current <= high:
            raise OperatingPointError(f"{self.name}: {current:g} A lies outside the sweep, {low:.3g} to {high:.3g} A")
        x = math.log(current)
        point = {"vgs": float(np.interp(x, self._log_id, self.vgs[self._index]))}
        for field in FIELDS:
            point[field] = float(np.interp(x, self._log_id, self.values[field][self._index]))
        return point

    def at_vgs(self, vgs):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise OperatingPointError(f"{self.name}: VGS of {vgs:g} V lies outside the sweep")
        point = {"vgs": vgs}
        for field in FIELDS:
            point[field] = float(np.interp(vgs, self.vgs, self.values[field]))
        return point


class Corner:
    """The operating points of one corner."""

    def __init__(self, data, source="operating-point data"):
        try:
            self.corner = data["corner"]
            self.name = self.corner["name"]
            devices = data["devices"]
        except (KeyError, TypeError) as error:
            raise OperatingPointError(f"{source}: no {error} entry") from error
        self.sweeps = {}
        for device in DEVICES:
            if device.name not in devices:
                raise OperatingPointError(f"{source}: device {device.name} is missing")
            table = devices[device.name].get("sweep") if isinstance(devices[device.name], dict) else None
            if not isinstance(table, dict):
                raise OperatingPointError(f"{source}: device {device.name} has no sweep")
            for field in ["vgs"] + FIELDS:
                values = table.get(field)
                if not isinstance(values, list) or len(values) < 10:
                    raise OperatingPointError(f"{source}: {device.name} field {field} is missing or short")
                if len(values) != len(table["vgs"]):
                    raise OperatingPointError(f"{source}: {device.name} field {field} has {len(values)} points, "
                                              f"vgs has {len(table['vgs'])}")
                if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
                    raise OperatingPointError(f"{source}: {device.name} field {field} holds a value that is not a number")
            self.sweeps[device.name] = Sweep(f"{source}: {device.name}", table)

    def __getitem__(self, name):
        return self.sweeps[name]


def load(name, directory=DEFAULT_DIR):
    """Operating points of one corner; fails with a clear message on a missing or garbled file."""
    path = Path(directory) / f"{name}.json"
    if not path.is_file():
        raise OperatingPointError(f"no operating-point file {path}; run 'python -m verdrop.sizing.devices'")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise OperatingPointError(f"{path} is not readable JSON: {error}") from error
    corner = Corner(data, str(path))
    if corner.name != name:
        raise OperatingPointError(f"{path} holds corner {corner.name}, not {name}")
    return corner


def load_all(directory=DEFAULT_DIR):
    return {name: load(name, directory) for name in corners()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the regulator's device fingers at every corner.")
    parser.add_argument("--out", default=DEFAULT_DIR, type=Path)
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    args = parser.parse_args(argv)
    try:
        paths = write(args.out, args.corner)
    except SimulationError as error:
        print(f"error: {error}")
        return 1
    for path in paths:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Regulator extractions compared

import argparse
import math
import re
import shlex
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from verdrop.primitives.mimload import corner_header
from verdrop.regulator.quick import OPTIONS as OP_OPTIONS
from verdrop.regulator.quick import VREF
from verdrop.spice import ROOT, SimulationError, corners, run

CELL = "verdrop_ldo"
PORTS = ["VIN", "VOUT", "VSS", "VREF"]
LOAD_MA = 5.0
CLOAD = "50p"
EDGE_AT = 1e-6
EDGE = 100e-9
STOP = 3e-6

# A tight error tolerance with a 1 us ceiling found the dip within 4 mV of runs with a 1 ns ceiling
STEP_OPTIONS = ".options klu reltol=1e-4 trtol=1"

VOUT_LIMIT_MV = 0.5
UNDERSHOOT_LIMIT_MV = 5.0

# Strip the extracted lines from a copy of the config for sign-off's own rc netlist. With them,
# signoff extract copies build/pex/verdrop_ldo.spice, and the comparison would be of one netlist with itself.
RC_COMMAND = ("mkdir -p build && grep -v '^extracted = ' signoff/ldo.toml > build/ldo_rc.toml && "
              "signoff extract build/ldo_rc.toml verdrop_ldo")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


@dataclass(frozen=True)
class Netlist:
    name: str
    files: tuple
    command: str


NETLISTS = (
    Netlist("schematic", ("designs/ldo/verdrop_ldo.spice", "designs/ldo/verdrop_ldo_core.spice"), "make views"),
    Netlist("signoff rc", ("build/extracted/verdrop_ldo.spice",), RC_COMMAND),
    Netlist("own", ("build/pex/verdrop_ldo.spice",), "make extract"),
)


@dataclass(frozen=True)
class Result:
    corner: str
    netlist: str
    vout_v: float
    vin_ma: float
    undershoot_mv: float
    step_s: float
    resistors: int
    capacitors: int


# netlist text

def spice_number(text):
    """A SPICE value such as 3.81109, 8.2e-15 or 0.0982f."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def statements(text):
    """Word lists of the statements in text, continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.split() for line in joined]


def element_counts(text, source="netlist"):
    """Resistors and capacitors of a netlist. A netlist with no closed .subckt, or with an element whose
    value cannot be read, fails."""
    resistors = capacitors = 0
    opened = closed = 0
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            opened += 1
        elif keyword == ".ends":
            closed += 1
        elif keyword[0] in "rc":
            if len(words) < 4:
                raise SimulationError(f"{source}: element without a value: {' '.join(words)}")
            try:
                spice_number(words[3])
            except ValueError as error:
                raise SimulationError(f"{source}: unreadable value in {' '.join(words)}") from error
            if keyword[0] == "r":
                resistors += 1
            else:
                capacitors += 1
    if opened == 0:
        raise SimulationError(f"{source}: no .subckt")
    if opened != closed:
        raise SimulationError(f"{source}: {opened} .subckt and {closed} .ends")
    return resistors, capacitors


def subckt_ports(text):
    """Ports of every subcircuit in text, by lower-case name."""
    found = {}
    for words in statements(text):
        if words[0].lower() == ".subckt" and len(words) > 1:
            found[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return found


def check_ports(texts, source="netlist", cell=CELL, ports=PORTS):
    found = {}
    for text in texts:
        found.update(subckt_ports(text))
    if cell not in found:
        raise SimulationError(f"{source}: no .subckt {cell}")
    if [port.upper() for port in found[cell]] != ports:
        raise SimulationError(f"{source}: {cell} has the ports {' '.join(found[cell])}, not {' '.join(ports)}")


def elements(text):
    """Element statements, in order, with the name of the .ends dropped."""
    return [tuple(words[:1]) if words[0].lower() == ".ends" else tuple(words) for words in statements(text)]


# judgement

def feeds_load(vin_ma, load_ma):
    """True when VIN supplies at least the load. A point where it does not is a false one, which the
    res_xhigh_po body model allows above some 90 V a segment."""
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (vin_ma, load_ma)):
        raise ValueError(f"cannot judge a VIN current of {vin_ma!r} mA against {load_ma!r} mA")
    return vin_ma >= load_ma


def differences(own, reference):
    """VOUT and undershoot of own less those of reference, both in mV."""
    return (own.vout_v - reference.vout_v) * 1e3, own.undershoot_mv - reference.undershoot_mv


def judge(vout_mv, undershoot_mv, vout_limit_mv=VOUT_LIMIT_MV, undershoot_limit_mv=UNDERSHOOT_LIMIT_MV):
    """Names of the differences larger than their limits, in either direction."""
    pairs = {"VOUT": (vout_mv, vout_limit_mv), "undershoot": (undershoot_mv, undershoot_limit_mv)}
    failed = []
    for name, (value, limit) in pairs.items():
        for number in (value, limit):
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise ValueError(f"cannot judge a {name} difference of {value!r} mV against {limit!r} mV")
        if limit < 0:
            raise ValueError(f"negative {name} limit {limit} mV")
        if abs(value) > limit:
            failed.append(name)
    return failed


# report

COLUMNS = ("corner", "netlist", "VOUT at 5 mA (V)", "VIN (mA)", "undershoot (mV)", "step run (s)", "R", "C")


def table_row(result):
    return (result.corner, result.netlist, f"{result.vout_v:.6f}", f"{result.vin_ma:.4f}",
            f"{result.undershoot_mv:.1f}", f"{result.step_s:.1f}", str(result.resistors), str(result.capacitors))


def table(results):
    rows = [COLUMNS] + [table_row(result) for result in results]
    widths = [max(len(row[index]) for row in rows) for index in range(len(COLUMNS))]
    lines = []
    for row in rows:
        cells = [cell.ljust(width) if index < 2 else cell.rjust(width)
                 for index, (cell, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def difference_line(corner, vout_mv, undershoot_mv, failed, vout_limit_mv, undershoot_limit_mv):
    verdict = "past the limit in " + " and ".join(failed) if failed else "within the limits"
    return (f"{corner}: own less signoff rc, VOUT {vout_mv:+.3f} mV (limit {vout_limit_mv:g}), "
            f"undershoot {undershoot_mv:+.1f} mV (limit {undershoot_limit_mv:g}), {verdict}")


# decks

def deck_top(corner, files, title):
    lines = [f"* {title}",
             corner_header(corner).rstrip("\n"),
             f".temp {corner['temp']}"]
    lines += [f".include {Path(name).resolve()}" for name in files]
    lines += [f"xldo vin vout 0 vref {CELL}",
              f"vin vin 0 {corner['vdd']}",
              f"vref vref 0 {VREF}"]
    return lines


def op_deck(corner, files, label):
    lines = deck_top(corner, files, f"{CELL} {label} at {corner['name']}, {LOAD_MA:g} mA")
    lines += [f"iload vout 0 {LOAD_MA:g}m",
              OP_OPTIONS,
              ".control",
              "op",
              "let vout_v = v(vout)",
              "let vin_ma = -i(vin)*1e3",
              "set numdgt=10",
              "print vout_v vin_ma",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def step_deck(corner, files, label):
    lines = deck_top(corner, files, f"{CELL} {label} at {corner['name']}, 0 to {LOAD_MA:g} mA step")
    lines += ["vcl vout cl 0",
              f"cl cl 0 {CLOAD}",
              f"iload vout 0 pwl(0 0 {EDGE_AT:g} 0 {EDGE_AT + EDGE:g} {LOAD_MA:g}m)",
              STEP_OPTIONS,
              ".control",
              f"tran 1n {STOP:g} 0 1u",
              f"meas tran before avg v(vout) from={EDGE_AT / 2:g} to={EDGE_AT:g}",
              f"meas tran low min v(vout) from={EDGE_AT:g} to={STOP:g}",
              f"meas tran supply_before avg i(vin) from={EDGE_AT / 2:g} to={EDGE_AT:g}",
              f"meas tran supply_after avg i(vin) from={STOP - 1e-6:g} to={STOP:g}",
              f"meas tran charge_after avg i(vcl) from={STOP - 1e-6:g} to={STOP:g}",
              "let undershoot_mv = (before - low)*1e3",
              "let vin_before_ma = -supply_before*1e3",
              "let vin_less_cl_ma = (-supply_after - charge_after)*1e3",
              "set numdgt=10",
              "print undershoot_mv vin_before_ma vin_less_cl_ma",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# runs

def read_netlist(netlist, root=ROOT):
    """Texts of a netlist's files; a missing one fails with the command that makes it."""
    texts = []
    for name in netlist.files:
        path = Path(root) / name
        if not path.is_file():
            raise SimulationError(f"{netlist.name}: no {name}, make it with: {netlist.command}")
        texts.append(path.read_text())
    return texts


def measure(corner, netlist, files, counts, workdir):
    label = f"{corner['name']} {netlist.name}"
    slug = netlist.name.replace(" ", "_")

    # Run the op at full load and reject a false point
    print(f"{label}: op at {LOAD_MA:g} mA", file=sys.stderr, flush=True)
    point = run(op_deck(corner, files, netlist.name), Path(workdir) / slug / "op", ["vout_v", "vin_ma"],
                timeout=600)
    if not feeds_load(point["vin_ma"], LOAD_MA):
        raise SimulationError(f"{label}: false op, VIN gives {point['vin_ma']:.4f} mA for a {LOAD_MA:g} mA load")

    # Run the step and time it. CL still rings in the last 1 us, so take its current off VIN's before the
    # comparison with the load.
    print(f"{label}: step 0 to {LOAD_MA:g} mA", file=sys.stderr, flush=True)
    start = time.monotonic()
    step = run(step_deck(corner, files, netlist.name), Path(workdir) / slug / "step",
               ["undershoot_mv", "vin_before_ma", "vin_less_cl_ma"], timeout=600)
    elapsed = time.monotonic() - start
    if not (feeds_load(step["vin_before_ma"], 0.0) and feeds_load(step["vin_less_cl_ma"], LOAD_MA)):
        raise SimulationError(f"{label}: false point in the step, VIN gives {step['vin_before_ma']:.4f} mA "
                              f"before the edge and {step['vin_less_cl_ma']:.4f} mA besides CL in the last 1 us")
    print(f"{label}: VOUT {point['vout_v']:.6f} V, undershoot {step['undershoot_mv']:.1f} mV, "
          f"step run {elapsed:.1f} s", file=sys.stderr, flush=True)
    return Result(corner["name"], netlist.name, point["vout_v"], point["vin_ma"], step["undershoot_mv"], elapsed,
                  *counts)


def revision(root=ROOT):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "commit unknown"
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def limit(text):
    value = float(text)
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"not a limit: {text}")
    return value


def compare(names, out, vout_limit_mv, undershoot_limit_mv, command, netlists=NETLISTS, root=ROOT):
    """Print the table and the differences, and return the exit status."""
    known = corners()
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SimulationError(f"unknown corners {' '.join(unknown)}, known are {' '.join(known)}")

    # Read every netlist before the first run
    inputs = {}
    for netlist in netlists:
        texts = read_netlist(netlist, root)
        counts = [element_counts(text, name) for name, text in zip(netlist.files, texts)]
        check_ports(texts, netlist.name)
        inputs[netlist.name] = texts, tuple(map(sum, zip(*counts)))

    # Refuse a sign-off netlist that is a copy of the own one
    own, reference = inputs["own"][0][0], inputs["signoff rc"][0][0]
    if elements(own) == elements(reference):
        raise SimulationError(f"the signoff rc netlist holds the same elements as the own one, so sign-off "
                              f"copied build/pex; make its rc netlist with: {RC_COMMAND}")

    # Run every corner and netlist
    results = []
    for name in names:
        for netlist in netlists:
            files = [Path(root) / file for file in netlist.files]
            results.append(measure(known[name], netlist, files, inputs[netlist.name][1], Path(out) / name))

    # Report
    lines = [f"pexcompare: {command}, {revision(root)}", table(results)]
    failures = []
    for name in names:
        by_netlist = {result.netlist: result for result in results if result.corner == name}
        vout_mv, undershoot_mv = differences(by_netlist["own"], by_netlist["signoff rc"])
        failed = judge(vout_mv, undershoot_mv, vout_limit_mv, undershoot_limit_mv)
        failures += [f"{name} {item}" for item in failed]
        lines.append(difference_line(name, vout_mv, undershoot_mv, failed, vout_limit_mv, undershoot_limit_mv))
    lines.append("pexcompare: " + (f"FAIL, {', '.join(failures)}" if failures else "PASS"))
    report = "\n".join(lines) + "\n"
    print(report, end="")
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "report.txt").write_text(report)
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m verdrop.regulator.pexcompare",
                                     description="Compare the own extraction of verdrop_ldo with sign-off's rc "
                                                 "extraction and the schematic, at 5 mA and after one load step.")
    parser.add_argument("--corners", nargs="+", default=["tt", "fs_hot"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "pexcompare")
    parser.add_argument("--vout-limit", type=limit, default=VOUT_LIMIT_MV, help="mV")
    parser.add_argument("--undershoot-limit", type=limit, default=UNDERSHOOT_LIMIT_MV, help="mV")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    command = " ".join(["python -m verdrop.regulator.pexcompare", shlex.join(argv)]).strip()
    try:
        return compare(args.corners, args.out, args.vout_limit, args.undershoot_limit, command)
    except (SimulationError, OSError) as error:
        print(f"pexcompare: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

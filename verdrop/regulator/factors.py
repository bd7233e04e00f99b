# Predicted against probed loop figures

import argparse
import csv
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from verdrop.sizing import loops
from verdrop.spice import ROOT, corners

DEFAULT_FOLDER = ROOT / "build" / "signoff" / "ldo"
BENCH_ROWS = {"vloop": "vloop_pm", "iloop": "iloop_pm"}
COLUMNS = ["row", "where", "value", "unit", "netlist"]
RATIO_LOW, RATIO_HIGH = 0.5, 2.0
MARGIN_LIMIT_DEG = 15.0

# relative, as the reader and values.csv both print 6 digits
AGREEMENT = 1e-3

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
QUANTITY = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FactorError(Exception):
    """Probe output that cannot be read or compared."""


@dataclass
class Point:
    bench: str
    corner: str
    cload: float
    load: float
    where: str
    netlist: str = ""
    pm_deg: float | None = None
    ugf_hz: float | None = None
    state: str = "crossing"

    @property
    def label(self):
        return self.where.split(" ", 1)[1] if " " in self.where else self.where


@dataclass
class Row:
    bench: str
    corner: str
    probed: int = 0
    compared: list = field(default_factory=list)
    missing: list = field(default_factory=list)
    reasons: list = field(default_factory=list)
    failures: list = field(default_factory=list)
    least: tuple | None = None
    greatest: tuple | None = None
    largest: tuple | None = None

    @property
    def judged(self):
        return not self.reasons

    @property
    def status(self):
        if self.failures:
            return "FAIL: " + "; ".join(self.failures)
        if self.reasons:
            return "not judged: " + "; ".join(sorted(set(self.reasons)))
        if not self.compared:
            return "FAIL: no point to compare"
        return "pass"

    @property
    def failed(self):
        return self.status.startswith("FAIL")


def quantity(text):
    match = QUANTITY.match(text.strip())
    if not match:
        raise FactorError(f"{text!r} is not a number with an optional unit prefix")
    return float(match.group(1)) * SUFFIX[match.group(2)]


# report.json

def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise FactorError(f"no {path}; run 'signoff run signoff/ldo.toml' first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FactorError(f"{path} is not JSON: {error}") from error
    try:
        items = report["checks"]["spec"]["items"]
        names = {item["name"] for item in items}
    except (KeyError, TypeError) as error:
        raise FactorError(f"{path} holds no spec check with named items") from error
    missing = [row for row in BENCH_ROWS.values() if row not in names]
    if missing:
        raise FactorError(f"{path}: the spec check has no row {', '.join(missing)}")
    return report


# values.csv

def parse_where(where, known):
    """Corner, load capacitance and load current of a 'tt cload=50p iload=0' cell."""
    words = where.split()
    if not words or words[0] not in known:
        raise FactorError(f"{where!r} does not start with a corner of {', '.join(known)}")
    settings = {}
    for word in words[1:]:
        name, sign, value = word.partition("=")
        if not sign or name in settings:
            raise FactorError(f"{where!r}: cannot read {word!r}")
        settings[name] = quantity(value)
    if set(settings) != {"cload", "iload"}:
        raise FactorError(f"{where!r} must give exactly cload and iload")
    return words[0], settings["cload"], settings["iload"]


def read_values(folder, known):
    """Margins of both loops from spec/values.csv, by bench and run-folder name."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise FactorError(f"no {path}")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or rows[0] != COLUMNS:
        raise FactorError(f"{path}: the header is not {','.join(COLUMNS)}")
    benches = {row: bench for bench, row in BENCH_ROWS.items()}
    found = {bench: {} for bench in BENCH_ROWS}
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(COLUMNS):
            raise FactorError(f"{path} line {number}: {len(row)} fields, not {len(COLUMNS)}")
        name, where, value, unit, netlist = row
        if name not in benches:
            continue
        if unit != "deg":
            raise FactorError(f"{path} line {number}: the margin is in {unit!r}, not deg")
        try:
            margin = float(value)
        except ValueError as error:
            raise FactorError(f"{path} line {number}: the margin {value!r} is not a number") from error
        if not math.isfinite(margin):
            raise FactorError(f"{path} line {number}: the margin is not finite")
        corner, cload, load = parse_where(where, known)
        bench = benches[name]
        folder_name = where.replace(" ", "_").replace("=", "_")
        if folder_name in found[bench]:
            raise FactorError(f"{path} line {number}: a second {name} at {where}")
        found[bench][folder_name] = Point(bench, corner, cload, load, where, netlist, pm_deg=margin)
    return found


# run logs

def log_figures(run):
    """Printed figures of one run; the reader's lines are in post.log, the deck's in run.log."""
    log = run / "run.log"
    if not log.is_file():
        raise FactorError(f"no {log}")
    figures = {}
    lines = log.read_text(errors="replace").splitlines()
    post = run / "post.log"
    if post.is_file():
        lines += post.read_text(errors="replace").splitlines()
    for line in lines:
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    false_op = any("false op" in line for line in lines) or (run / "false_point.txt").is_file()

    # a run that ngspice ended with an error, or whose reader never ran, is voided, not missed
    voided = not post.is_file() or any(line.lstrip().startswith("Error") for line in lines)
    return figures, false_op, voided


def number(figures, name, run):
    values = figures.get(name)
    if not values:
        return None
    if len(set(values)) > 1:
        raise FactorError(f"{run}: {name} is printed {len(values)} times with different values")
    try:
        value = float(values[0])
    except ValueError as error:
        raise FactorError(f"{run}: {name} = {values[0]!r} is not a number") from error
    if not math.isfinite(value):
        raise FactorError(f"{run}: {name} is not finite")
    return value


def read_points(folder, known=None, benches=tuple(BENCH_ROWS), from_logs=(), netlist=""):
    """Every probed point of the loops, with its margin, crossing and state.

    For the benches in from_logs the margin is read from each run's log instead of values.csv,
    which must then hold no row of that bench.
    """
    folder = Path(folder)
    known = list(known or corners())
    values = read_values(folder, known)
    named = {point.netlist for rows in values.values() for point in rows.values()}
    if len(named) > 1:
        raise FactorError(f"values.csv mixes the {' and '.join(sorted(named))} netlists")
    netlist = netlist or next(iter(named), "")
    points = []
    for bench in benches:
        if bench in from_logs and values[bench]:
            raise FactorError(f"values.csv holds {BENCH_ROWS[bench]} rows, so its margins cannot come from the logs")
        spec = folder / "spec" / bench
        if not spec.is_dir():
            raise FactorError(f"no {spec}; both loop benches must have run")
        runs = sorted(path.name for path in spec.iterdir() if path.is_dir())
        for name in values[bench]:
            if name not in runs:
                raise FactorError(f"{values[bench][name].where}: {bench} has a margin but no run folder {spec / name}")
        for name in runs:
            run = spec / name
            figures, false_op, voided = log_figures(run)
            ugf = number(figures, "ugf_hz", run)
            logged = number(figures, "pm_deg", run)
            false_op = false_op or number(figures, "false_point", run) == 1
            where = re.sub(r"_(cload|iload)_", r" \1=", name)
            point = values[bench].get(name)
            if bench in from_logs and logged is not None:
                point = Point(bench, *parse_where(where, known), where, netlist, pm_deg=logged)
            if point is None:
                if ugf is not None or logged is not None:
                    raise FactorError(f"{run}: the log gives a crossing but values.csv has no "
                                      f"{BENCH_ROWS[bench]} there")
                state = "voided" if voided else "false op" if false_op else "no crossing"
                point = Point(bench, *parse_where(where, known), where, netlist, state=state)
            else:
                if ugf is None:
                    raise FactorError(f"{run}: a margin of {point.pm_deg:g} deg but no readable ugf_hz")
                if ugf <= 0:
                    raise FactorError(f"{run}: ugf_hz = {ugf:g} is not positive")
                if logged is not None and abs(logged - point.pm_deg) > AGREEMENT * max(1.0, abs(logged)):
                    raise FactorError(f"{run}: pm_deg = {logged:g} in the log against {point.pm_deg:g} in values.csv")
                point.ugf_hz = ugf
            points.append(point)
    return points


# comparison

def ratio_and_difference(prediction, point):
    """Predicted over probed unity-gain frequency, and predicted less probed margin in degrees."""
    return prediction.ugf_hz / point.ugf_hz, prediction.pm_deg - point.pm_deg


def judge(row):
    """Failures of a row against the ratio and margin bars."""
    failures = []
    if row.least and row.least[0] < RATIO_LOW:
        failures.append(f"ratio {row.least[0]:.3g} below {RATIO_LOW:g} at {row.least[1]}")
    if row.greatest and row.greatest[0] > RATIO_HIGH:
        failures.append(f"ratio {row.greatest[0]:.3g} above {RATIO_HIGH:g} at {row.greatest[1]}")
    if row.largest and abs(row.largest[0]) > MARGIN_LIMIT_DEG:
        failures.append(f"margin off by {row.largest[0]:+.1f} deg at {row.largest[1]}")
    return failures


def compare(points, predict):
    """One row per corner and loop, with the worst ratio and margin difference over its points."""
    rows = {}
    for point in points:
        key = (point.bench, point.corner)
        row = rows.setdefault(key, Row(point.bench, point.corner))
        prediction = predict(point.bench, point.corner, point.load, point.cload, point.netlist or "unknown")
        if not prediction.judged and not prediction.reason.strip():
            raise FactorError(f"{point.bench} {point.where}: the model gave no reason for an unjudged point")
        if not prediction.judged:
            row.reasons.append(prediction.reason)
        if point.state != "crossing":
            row.missing.append(f"{point.label} ({point.state})")
            if point.state == "no crossing" and prediction.judged and prediction.ugf_hz is not None:
                row.failures.append(f"the model crosses at {point.label}, the probe does not")
            continue
        row.probed += 1
        if prediction.ugf_hz is None or prediction.pm_deg is None:
            if prediction.judged:
                row.failures.append(f"the model has no crossing at {point.label}")
            continue
        ratio, difference = ratio_and_difference(prediction, point)
        row.compared.append(point.label)
        if row.least is None or ratio < row.least[0]:
            row.least = (ratio, point.label)
        if row.greatest is None or ratio > row.greatest[0]:
            row.greatest = (ratio, point.label)
        if row.largest is None or abs(difference) > abs(row.largest[0]):
            row.largest = (difference, point.label)
    for row in rows.values():
        if row.judged:
            row.failures += judge(row)
    order = {name: index for index, name in enumerate(corners())}
    return sorted(rows.values(), key=lambda row: (list(BENCH_ROWS).index(row.bench), order.get(row.corner, 99)))


def table(rows):
    lines = ["| Loop | Corner | Probed | Compared | UGF ratio, least | at | UGF ratio, greatest | at "
             "| Largest PM difference, deg | at | Result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        least = f"{row.least[0]:.3f} | {row.least[1]}" if row.least else "- | -"
        greatest = f"{row.greatest[0]:.3f} | {row.greatest[1]}" if row.greatest else "- | -"
        largest = f"{row.largest[0]:+.1f} | {row.largest[1]}" if row.largest else "- | -"
        lines.append(f"| {row.bench} | {row.corner} | {row.probed} | {len(row.compared)} | {least} | {greatest} "
                     f"| {largest} | {row.status} |")
    missing = [f"{row.bench} {row.corner}: {point}" for row in rows for point in row.missing]
    if missing:
        lines += ["", "Probed points without a margin:"] + [f"- {line}" for line in missing]
    return "\n".join(lines)


def verdict(rows):
    """Exit status and the closing line."""
    if any(row.failed for row in rows):
        failed = sum(row.failed for row in rows)
        return 1, f"FAIL: {failed} of {len(rows)} rows fail"
    if all(not row.judged for row in rows):
        return 0, f"NOT JUDGED: none of the {len(rows)} rows is judged, as the model does not follow the built core"
    unjudged = sum(not row.judged for row in rows)
    note = f", {unjudged} not judged" if unjudged else ""
    return 0, f"PASS: {len(rows) - unjudged} rows within a ratio of {RATIO_LOW:g} to {RATIO_HIGH:g} and " \
              f"{MARGIN_LIMIT_DEG:g} deg{note}"


def main(argv=None, predict=None):
    parser = argparse.ArgumentParser(description="Compare the sizing model's loop figures with the probes'.")
    parser.add_argument("folder", nargs="?", default=DEFAULT_FOLDER, type=Path,
                        help="output of signoff run (default build/signoff/ldo)")
    parser.add_argument("--sim", action="store_true",
                        help="the folder is from 'signoff sim', which writes no report.json")
    parser.add_argument("--netlist", choices=["schematic", "layout"],
                        help="the probed netlist, needed where margins are read from the run logs")
    parser.add_argument("--loop", action="append", choices=list(BENCH_ROWS),
                        help="compare only this loop (repeatable); both by default")
    args = parser.parse_args(argv)
    benches = tuple(args.loop or BENCH_ROWS)

    predict = predict or loops.predict
    try:
        print(f"reading the loop probes in {args.folder}", flush=True)
        if not args.sim:
            read_report(args.folder)
        if len(benches) < len(BENCH_ROWS):
            print(f"only {' and '.join(benches)} is compared, as asked", flush=True)
        # sign-off leaves out a row where a run gave no value; a whole run judges the extraction
        values = read_values(args.folder, list(corners()))
        from_logs = tuple(bench for bench in benches if not values[bench])
        for bench in from_logs:
            print(f"values.csv holds no {BENCH_ROWS[bench]} row, as sign-off leaves out a row where a run "
                  f"gave no value; the {bench} margins are read from the run logs", flush=True)
        netlist = args.netlist or ("" if args.sim else "layout")
        if from_logs and not netlist:
            raise FactorError("the run logs do not name the netlist; give --netlist schematic or layout")
        points = read_points(args.folder, benches=benches, from_logs=from_logs, netlist=netlist)
        netlists = sorted({point.netlist for point in points if point.netlist})
        print(f"{len(points)} probed points on the {' and '.join(netlists) or 'unknown'} netlist; "
              f"asking the sizing model", flush=True)
        rows = compare(points, predict)
    except (FactorError, loops.PredictionError) as error:
        print(f"factors: {error}")
        return 1
    print(table(rows))
    status, line = verdict(rows)
    print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())

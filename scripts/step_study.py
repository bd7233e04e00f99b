#!/usr/bin/env python3
# Load-step study runner

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "build" / "study"
LOOP_READER = "python3 -m verdrop.regulator.loopread"
BENCHES = {
    "step": ("benches/step.sp", ["undershoot_mv", "overshoot_mv"], None),
    "dc": ("benches/dc.sp", ["vout_v", "iq_ua"], None),
    "iloop": ("benches/iloop.sp", ["pm_deg", "ugf_hz"], LOOP_READER),
    "vloop": ("benches/vloop.sp", ["pm_deg", "ugf_hz"], LOOP_READER),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def compile_candidate(description):
    """Compile a candidate's placement description into its own study folder."""
    name = Path(description).stem
    folder = STUDY / name
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run([sys.executable, "-m", "verdrop.compiler", str(description), "--spice", str(folder)],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    return name, folder


def config(name, folder, bench, tag):
    """A scratch sign-off configuration with the candidate's schematics and one bench."""
    deck, may_fail, post = BENCHES[bench]
    path = STUDY / f"{name}.{tag}.toml"
    path.write_text("\n".join([
        'include = "signoff/ldo.limits.toml"',
        "[spice]",
        'include = ["designs/primitives/verdrop_cload.spice"]',
        'options = "klu"',
        "[[cell]]",
        'name = "verdrop_ldo_core"',
        f'schematic = "{(folder / "verdrop_ldo_core.spice").relative_to(ROOT)}"',
        "[[cell]]",
        'name = "verdrop_ldo"',
        f'schematic = "{(folder / "verdrop_ldo.spice").relative_to(ROOT)}"',
        "[[bench]]",
        f'name = "{bench}"',
        f'deck = "{deck}"',
        *([f'post = "{post}"'] if post else []),
        f"may_fail = {may_fail!r}", ""]))
    return path


def run_point(name, folder, bench, corner, points, cpu):
    """One signoff sim run of a bench at one corner and point; returns every printed figure."""
    tag = "_".join([bench, corner] + [f"{key}{value}" for key, value in points])
    path = config(name, folder, bench, tag)
    command = ["signoff", "sim", str(path.relative_to(ROOT)), bench, "--schematic", "--samples", "0", "--corner", corner]
    for key, value in points:
        command += ["--at", f"{key}={value}"]
    if cpu is not None:
        command = ["taskset", "-c", str(cpu)] + command
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=1800)
    logs = list((ROOT / "build" / "signoff" / f"{name}.{tag}.sim.{bench}" / "spec" / bench).glob("*/run.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{name} {tag}: expected one run log, found {len(logs)}")
    text = logs[0].read_text(errors="replace")

    # the loop benches' reader prints its figures into its own log beside the run's
    post = logs[0].with_name("post.log")
    if BENCHES[bench][2]:
        if not post.is_file():
            raise RuntimeError(f"{name} {tag}: the reader wrote no {post}")
        text += "\n" + post.read_text(errors="replace")
    return read_figures(text)


def read_figures(text):
    """Every 'name = number' line of a run log; a name printed without a number is left out,
    and a garbled number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise RuntimeError(f"garbled figure: {line.strip()!r}") from error
    return figures


def compare_model(name, corner, point, figures, where):
    """The turn-on model's first undershoot and overshoot beside the bench's, with their ratio."""
    from verdrop.sizing import stepmodel
    from verdrop.spice import SimulationError, corners

    cload = float(point["cload"].replace("p", "e-12"))
    vdd = float(point.get("vdd", corners()[corner]["vdd"]))
    work = STUDY / "model" / f"{name}.{corner}.{point['cload']}.{vdd}"
    try:
        result = stepmodel.predict(STUDY / name / "verdrop_ldo_core.spice", corners()[corner], vdd, cload, work)
    except (stepmodel.ModelError, SimulationError) as error:
        print(f"{where}: model error {error}", flush=True)
        return True
    for label, bench in (("undershoot_mv", "drop_r1_mv"), ("overshoot_mv", "rise_f1_mv")):
        if label not in result:
            print(f"{where}: model {label} not modelled ({result.get('overshoot_reason')})", flush=True)
            continue
        if bench not in figures:
            print(f"{where}: bench printed no {bench}", flush=True)
            return True
        ratio = result[label] / figures[bench]
        print(f"{where}: model {label} {result[label]:.1f}, bench {bench} {figures[bench]:.1f}, "
              f"ratio {ratio:.2f}", flush=True)
    return False


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run study benches on candidate placement descriptions.")
    parser.add_argument("candidates", nargs="+")
    parser.add_argument("--bench", default="step", choices=sorted(BENCHES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--at", action="append", default=[], help="KEY=V1,V2")
    parser.add_argument("--show", default="", help="comma-separated figures to print, all if empty")
    parser.add_argument("--cpus", default="", help="comma-separated cpus to pin runs to")
    parser.add_argument("--model", action="store_true",
                        help="with the step bench, print the turn-on model's first undershoot and overshoot beside the bench's")
    args = parser.parse_args(argv)

    grid = [[]]
    for item in args.at:
        key, values = item.split("=", 1)
        grid = [point + [(key, value)] for point in grid for value in values.split(",")]
    corners = args.corner.split(",")
    cpus = [int(cpu) for cpu in args.cpus.split(",")] if args.cpus else [None]
    jobs = []
    for description in args.candidates:
        name, folder = compile_candidate(description)
        for corner in corners:
            for point in grid:
                jobs.append((name, folder, corner, point))

    show = [name for name in args.show.split(",") if name]
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(cpus)) as pool:
        futures = {pool.submit(run_point, name, folder, args.bench, corner, point,
                               cpus[index % len(cpus)]): (name, corner, point)
                   for index, (name, folder, corner, point) in enumerate(jobs)}
        for future in concurrent.futures.as_completed(futures):
            name, corner, point = futures[future]
            where = " ".join([name, args.bench, corner] + [f"{key}={value}" for key, value in point])
            try:
                figures = future.result()
            except Exception as error:
                print(f"{where}: error {error}", flush=True)
                failed = True
                continue
            listed = {key: figures[key] for key in show if key in figures} if show else figures
            text = ", ".join(f"{key}={value:.4g}" for key, value in listed.items())
            print(f"{where}: {text}", flush=True)
            if args.model and args.bench == "step":
                failed |= compare_model(name, corner, dict(point), figures, where)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

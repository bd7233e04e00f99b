# Mirror gain and leakage over corners

import argparse
import sys
from pathlib import Path

from verdrop import cells
from verdrop.spice import ROOT, SimulationError, corners, model_library, run

CURRENTS = {"100n": 1e-7, "1u": 1e-6, "4u": 4e-6}
OUT_DROP = 0.6


def figure_names():
    names = [f"gain_{label}" for label in CURRENTS] + [f"vdiode_{label}" for label in CURRENTS]
    return names + ["leak_na"]


def deck(spec, corner, netlist):
    """Deck that forces the diode current and holds OUT, for one mirror at one corner."""
    vdd = corner["vdd"]
    lines = [
        f"* {spec.name} gain and leakage at {corner['name']}",
        f".lib {model_library()} {corner['process']}",
        f".include {netlist}",
        f".temp {corner['temp']}",
        f"vrail rail 0 {vdd}",
    ]
    if spec.polarity == "n":
        lines += [
            "iin rail in dc 0",
            f"vout out 0 {OUT_DROP}",
            f"x1 in out 0 {spec.name}",
        ]
        diode = "v(in)"
    else:
        lines += [
            "iin in 0 dc 0",
            f"vout out 0 {vdd - OUT_DROP}",
            f"x1 in out rail 0 {spec.name}",
        ]
        diode = "v(rail)-v(in)"
    sense = "-i(vout)" if spec.polarity == "n" else "i(vout)"
    control = [".control", "op", f"let leak_na = {sense}*1e9", "print leak_na"]
    for label, current in CURRENTS.items():
        control += [
            f"alter iin dc = {current}",
            "op",
            f"let gain_{label} = {sense}/{current}",
            f"let vdiode_{label} = {diode}",
            f"print gain_{label} vdiode_{label}",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def characterise(spec, corner, netlist, workdir):
    return run(deck(spec, corner, netlist), workdir, figure_names())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mirror gain and leakage at every corner.")
    parser.add_argument("--spice", default="build/spice", type=Path)
    parser.add_argument("--out", default="build/characterise/mirrors", type=Path)
    args = parser.parse_args(argv)
    table = ["| Mirror | Corner | F at 0.1 uA | F at 1 uA | F at 4 uA | Diode V at 4 uA | OUT leakage, nA |",
             "|---|---|---|---|---|---|---|"]
    try:
        for spec in cells.MIRRORS:
            netlist = (args.spice / f"{spec.name}.spice").resolve()
            for name, corner in corners().items():
                print(f"simulating {spec.name} at {name}", flush=True)
                values = characterise(spec, corner, netlist, args.out / spec.name / name)
                table.append(f"| {spec.name} | {name} | {values['gain_100n']:.2f} | {values['gain_1u']:.2f} "
                             f"| {values['gain_4u']:.2f} | {values['vdiode_4u']:.3f} | {values['leak_na']:.1f} |")
    except SimulationError as error:
        print(f"error: {error}")
        return 1
    text = "\n".join(table) + "\n"
    (args.out / "table.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

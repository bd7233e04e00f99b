# Mirror gain and leakage over corners

import argparse
import sys
from pathlib import Path

from verdrop import cells
from verdrop.spice import SimulationError, corners, model_library, run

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


def pfet_leakage(corner, length, workdir):
    """Leakage of one 1 um pfet_01v8_lvt at VSG = 0 and VSD = 0.6 V, in nA."""
    vdd = corner["vdd"]
    text = f"""* pfet_01v8_lvt leakage at L = {length} um, {corner['name']}
.lib {model_library()} {corner['process']}
.temp {corner['temp']}
vs s 0 {vdd}
vd d 0 {vdd - OUT_DROP}
x1 d s s s sky130_fd_pr__pfet_01v8_lvt w=1 l={length}
.control
op
let leak_na = i(vd)*1e9
print leak_na
.endc
.end
"""
    return run(text, workdir, ["leak_na"])["leak_na"]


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
        table += ["", "| Corner | pfet_01v8_lvt leakage per um, L = 0.35 um | L = 1.0 um |", "|---|---|---|"]
        for name in ("ff_hot", "fs_hot"):
            corner = corners()[name]
            print(f"simulating one pfet_01v8_lvt at {name}", flush=True)
            short = pfet_leakage(corner, 0.35, args.out / "pfet" / f"{name}_short")
            long = pfet_leakage(corner, 1.0, args.out / "pfet" / f"{name}_long")
            table.append(f"| {name} | {short:.1f} nA | {long:.1f} nA |")
    except SimulationError as error:
        print(f"error: {error}")
        return 1
    text = "\n".join(table) + "\n"
    (args.out / "table.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Device facts of the plan

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from verdrop.spice import SimulationError, corners, model_library, run

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40, 27, 125)
ALL_PAIRS = tuple((process, temp) for process in PROCESSES for temp in TEMPERATURES)

VIN = 1.6
VSOURCE = 1.2
VDS_PROBE = 0.5
PROBE_W = 10
PFET_L = 0.35
FINGER_W = 5
FINGER_L = 0.5
LOAD = 5e-3
NO_LOAD = 2e-6

# Sweep the pass gate in 1 mV steps
SWEEP = (0.0, 2.0, 0.001)

# Name gate figures by fingers and array current
GATES = {
    "vg_80f_5ma": (80, LOAD),
    "vg_80f_2ua": (80, NO_LOAD),
    "vg_40f_5ma": (40, LOAD),
    "vg_40f_2ua": (40, NO_LOAD),
}

QUANTITIES = {
    "vth_pfet": "pfet_01v8_lvt threshold, L = 0.35 um",
    "vth_nlvt": "nfet_01v8_lvt threshold, L = 0.5 um, VSB = 1.2 V",
    "vth_native": "nfet_03v3_nvt threshold, L = 0.5 um, VSB = 1.2 V",
    "idss_ua_um": "nfet_03v3_nvt current at VGS = 0 and VDS = 0.4 V, uA per um",
    "vg_80f_5ma": "Pass gate, 80 fingers, 5 mA",
    "vg_80f_2ua": "Pass gate, 80 fingers, 2 uA",
    "vg_40f_5ma": "Pass gate, 40 fingers, 5 mA",
    "vg_40f_2ua": "Pass gate, 40 fingers, 2 uA",
}


def label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def figure_names():
    return [f"{quantity}_{label(temp)}" for temp in TEMPERATURES for quantity in QUANTITIES]


def deck(process):
    """Threshold probes and one pass finger, with an op and a gate sweep at every temperature."""
    nvt = "sky130_fd_pr__nfet_03v3_nvt"
    lvt = "sky130_fd_pr__nfet_01v8_lvt"
    pvt = "sky130_fd_pr__pfet_01v8_lvt"
    lines = [
        f"* Device facts at {process}",
        f".lib {model_library()} {process}",
        f"vrail rail 0 {VIN}",
        f"vlow low 0 {VIN - VDS_PROBE}",
        f"vsource src 0 {VSOURCE}",
        f"vhigh high 0 {VSOURCE + VDS_PROBE}",
        f"vdrain drain 0 {VIN}",
        f"vgate gate 0 {VSOURCE}",
        "* Probe gates are tied to their drains because the model's vth moves a few mV with VGS",
        f"xpfet low low rail rail {pvt} w={PROBE_W} l={PFET_L}",
        f"xnlvt high high src 0 {lvt} w={PROBE_W} l=0.5",
        f"xnative high high src 0 {nvt} w={PROBE_W} l=0.5",
        f"xpass drain gate src 0 {nvt} w={FINGER_W} l={FINGER_L}",
        ".control",
    ]
    for temp in TEMPERATURES:
        tag = label(temp)
        lines += [
            f"option temp={temp}",
            "op",
            f"let vth_pfet_{tag} = @m.xpfet.m{pvt}[vth]",
            f"let vth_nlvt_{tag} = @m.xnlvt.m{lvt}[vth]",
            f"let vth_native_{tag} = @m.xnative.m{nvt}[vth]",
            f"print vth_pfet_{tag}",
            f"print vth_nlvt_{tag}",
            f"print vth_native_{tag}",
            "dc vgate {} {} {}".format(*SWEEP),
            "let idrain = -i(vdrain)",
            f"meas dc idss_{tag} find idrain at={VSOURCE}",
            f"let idss_ua_um_{tag} = idss_{tag}/{FINGER_W}*1e6",
            f"print idss_ua_um_{tag}",
        ]
        for name, (fingers, current) in GATES.items():
            lines.append(f"meas dc {name}_{tag} find v(gate) when idrain={current / fingers:.6g}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(process, workdir):
    """Figures of one process, keyed by temperature, from one ngspice run."""
    raw = run(deck(process), workdir, figure_names())
    for name, value in raw.items():
        if not math.isfinite(value):
            raise SimulationError(f"{process}: {name} is {value}")
    return {temp: {quantity: raw[f"{quantity}_{label(temp)}"] for quantity in QUANTITIES}
            for temp in TEMPERATURES}


def measure_all(root, log=print):
    """Figures keyed by process and then temperature, one run and one folder per process."""
    results = {}
    for process in PROCESSES:
        log(f"simulating device facts at {process}")
        results[process] = measure(process, Path(root) / process)
    return results


@dataclass(frozen=True)
class Fact:
    text: str
    quantity: str
    pairs: tuple
    pick: str
    figure: float
    at: tuple = None
    tolerance: float = 0.01
    unit: str = "V"


def pick(values, how):
    """Least or greatest of values keyed by (process, temp), with its key."""
    if not values:
        raise ValueError("nothing to pick from")
    if how == "least":
        key = min(values, key=values.get)
    elif how == "greatest":
        key = max(values, key=values.get)
    elif how == "only":
        if len(values) != 1:
            raise ValueError("a single value was expected")
        key = next(iter(values))
    else:
        raise ValueError(f"unknown pick {how!r}")
    return key, values[key]


def within(measured, figure, tolerance=0.01):
    return abs(measured - figure) <= tolerance


def evaluate(fact, results):
    """Measured value of a fact and the (process, temp) it was taken at."""
    values = {(process, temp): results[process][temp][fact.quantity] for process, temp in fact.pairs}
    return pick(values, fact.pick)


def spread(text, quantity, temp, least, greatest, least_at=None, greatest_at=None, **options):
    pairs = tuple((process, temp) for process in PROCESSES)
    return [
        Fact(f"{text}, {temp} C, least", quantity, pairs, "least", least,
             (least_at, temp) if least_at else None, **options),
        Fact(f"{text}, {temp} C, greatest", quantity, pairs, "greatest", greatest,
             (greatest_at, temp) if greatest_at else None, **options),
    ]


def signoff_pairs():
    return tuple(dict.fromkeys((corner["process"], corner["temp"]) for corner in corners().values()))


def plan_facts():
    facts = []

    # Spread thresholds over process
    thresholds = {
        "vth_pfet": ("pfet_01v8_lvt |Vth|", {-40: (0.31, 0.65), 27: (0.18, 0.51), 125: (-0.02, 0.31)}),
        "vth_nlvt": ("nfet_01v8_lvt Vth", {-40: (0.70, 0.77), 27: (0.65, 0.72), 125: (0.58, 0.65)}),
        "vth_native": ("nfet_03v3_nvt Vth", {-40: (-0.06, 0.06), 27: (-0.16, -0.04), 125: (-0.30, -0.18)}),
    }
    for quantity, (text, rows) in thresholds.items():
        for temp, (least, greatest) in rows.items():
            extra = {"least_at": "fs", "greatest_at": "sf"} if quantity == "vth_pfet" and temp == -40 else {}
            facts += spread(text, quantity, temp, least, greatest, **extra)

    # Add native current at zero drive
    facts += spread("nfet_03v3_nvt current at VGS = 0", "idss_ua_um", 125, 11, 18,
                    tolerance=0.5, unit="uA/um")

    # Add pass array gate levels
    facts += [
        Fact("80 fingers, 5 mA, least of 15", "vg_80f_5ma", ALL_PAIRS, "least", 1.17, ("sf", 125)),
        Fact("80 fingers, 5 mA, greatest of 15", "vg_80f_5ma", ALL_PAIRS, "greatest", 1.41, ("fs", -40)),
        Fact("80 fingers, 2 uA, least of 15", "vg_80f_2ua", ALL_PAIRS, "least", 0.67),
        Fact("80 fingers, 2 uA, greatest of 15", "vg_80f_2ua", ALL_PAIRS, "greatest", 1.10),
        Fact("40 fingers, 5 mA, greatest of 15", "vg_40f_5ma", ALL_PAIRS, "greatest", 1.49),
        Fact("40 fingers, 5 mA, greatest of the sign-off corners", "vg_40f_5ma", signoff_pairs(),
             "greatest", 1.48),
        Fact("40 fingers, 5 mA, fs, -40 C", "vg_40f_5ma", (("fs", -40),), "only", 1.49),
    ]

    # Add no-load gate of 40 fingers
    for process, temp, figure in (("ff", 125, 0.70), ("sf", 125, 0.70), ("ss", 125, 0.83),
                                  ("fs", 125, 0.83), ("tt", 27, 0.94)):
        facts.append(Fact(f"40 fingers, 2 uA, {process}, {temp} C", "vg_40f_2ua", ((process, temp),),
                          "only", figure))
    facts += spread("40 fingers, 2 uA", "vg_40f_2ua", -40, 1.00, 1.12)
    return facts


def verdict(fact, value, key):
    if not within(value, fact.figure, fact.tolerance):
        return "miss"
    if fact.at and key != fact.at:
        return "miss, other corner"
    return "pass"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device facts of the plan, measured on the kit's models.")
    parser.add_argument("--out", default="build/facts", type=Path)
    args = parser.parse_args(argv)
    try:
        results = measure_all(args.out)
        rows = ["| Fact | Plan | Measured | At | Difference | Result |", "|---|---|---|---|---|---|"]
        for fact in plan_facts():
            key, value = evaluate(fact, results)
            step = 1 if fact.unit == "uA/um" else 1000
            unit = "uA/um" if fact.unit == "uA/um" else "mV"
            rows.append(f"| {fact.text} | {fact.figure:g} {fact.unit} | {value:.3f} {fact.unit} "
                        f"| {key[0]}, {key[1]} C | {(value - fact.figure) * step:+.1f} {unit} "
                        f"| {verdict(fact, value, key)} |")
    except SimulationError as error:
        print(f"error: {error}")
        return 1
    text = "\n".join(rows) + "\n"
    (args.out / "table.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Small-signal model of the folded current amplifier

from dataclasses import dataclass

import numpy as np
import sympy

from verdrop.sizing import response as rsp
from verdrop.sizing.ac import run_ac

# small-signal values, all in S, F or ohm
VALUES = ["CL", "gload", "Rdiv", "beta", "gmN", "gmbN", "gdsN", "CgsN", "CgdN", "Cp", "gP", "Rz", "Cz",
          "gm5", "Cgd5", "gB", "gm4", "CB", "gm3", "gA", "gAdrv", "gm2", "CA", "gms", "gdss", "Cgss",
          "gms1", "Csd", "gms2", "gms3", "GmEA", "RG", "CG"]

BREAKS = {"isense": ("vout", "isense"), "vsense": ("vout", "vsense"), "node_a": ("a_drv", "a")}


class ModelError(Exception):
    """A model asked with a missing value or an unknown form or break."""


@dataclass
class Element:
    name: str
    nodes: tuple
    value: float


def elements(v, form="nested", cut=None):
    """Element list; cut names the break whose two sides are kept apart for a probe.

    Nodes are vout, isense, vsense, fb (divider tap), g (EA output), sd (sensor drain and MS1),
    a, b and p. In the nested form the EA drives g; in the parallel form of the first plan its
    current is drawn from a and the sensor gate is held.
    """
    missing = [name for name in VALUES if name not in v]
    if missing:
        raise ModelError(f"no value for {', '.join(missing)}")
    if form not in ("nested", "parallel"):
        raise ModelError(f"unknown form {form!r}")
    if cut is not None and cut not in BREAKS:
        raise ModelError(f"unknown break {cut!r}")

    # the sense pins and node A are joined unless their break is probed
    isense = "isense" if cut == "isense" else "vout"
    vsense = "vsense" if cut == "vsense" else "vout"
    a_out = "a_drv" if cut == "node_a" else "a"
    gate = "g" if form == "nested" else "0"
    out = [
        # output node, load and divider
        Element("CL", ("vout", "0"), v["CL"]),
        Element("Rload", ("vout", "0"), 1.0 / v["gload"] if v["gload"] > 0 else None),
        Element("Rdiv1", (vsense, "fb"), v["Rdiv"] * (1 - v["beta"])),
        Element("Rdiv2", ("fb", "0"), v["Rdiv"] * v["beta"]),

        # pass array, drain at VIN, body at VSS
        Element("GmN", ("0", "vout", "p", "vout"), v["gmN"]),
        Element("RmbN", ("vout", "0"), 1.0 / (v["gmbN"] + v["gdsN"])),
        Element("CgsN", ("p", "vout"), v["CgsN"]),
        Element("CgdN", ("p", "0"), v["CgdN"] + v["Cp"]),
        Element("RP", ("p", "0"), 1.0 / v["gP"]),

        # series R and C from P to ground, the zero of the current loop
        Element("Rz", ("p", "pz"), v["Rz"] if v["Cz"] > 0 else None),
        Element("Cz", ("pz", "0"), v["Cz"] if v["Cz"] > 0 else None),

        # mirror 2 pulls P up, mirror 1 pulls B down
        Element("Gm5", ("p", "0", "b", "0"), v["gm5"]),
        Element("Cgd5", ("b", "p"), v["Cgd5"]),
        Element("RB", ("b", "0"), 1.0 / (v["gB"] + v["gm4"])),
        Element("CB", ("b", "0"), v["CB"]),
        Element("Gm3", ("b", "0", "a", "0"), v["gm3"]),
        Element("RA", ("a", "0"), 1.0 / (v["gA"] + v["gm2"])),
        Element("CA", ("a", "0"), v["CA"]),

        # sensor into MS1, copies out of A and P
        Element("Gms", (isense, "sd", isense, gate), v["gms"]),
        Element("Rdss", (isense, "sd"), 1.0 / v["gdss"]),
        Element("Cgss", (isense, gate), v["Cgss"]) if form == "nested" else Element("Cgss", (isense, "0"), v["Cgss"]),
        Element("Rms1", ("sd", "0"), 1.0 / v["gms1"]),
        Element("Csd", ("sd", "0"), v["Csd"]),
        Element("Gms2", (a_out, "0", "sd", "0"), v["gms2"]),

        # output conductance of MS2 and of the IA0 source, on the driving side of node A
        Element("RAdrv", (a_out, "0"), 1.0 / v["gAdrv"]),
        Element("Gms3", ("p", "0", "sd", "0"), v["gms3"]),
    ]
    if form == "nested":
        out += [Element("Gea", ("g", "0", "fb", "0"), v["GmEA"]),
                Element("RG", ("g", "0"), v["RG"]),
                Element("CG", ("g", "0"), v["CG"])]
    else:
        # the first plan: EA current drawn from A beside the sensor's copy
        out += [Element("Gea", (a_out, "0", "fb", "0"), v["GmEA"])]
    return [element for element in out if element.value is not None]


def spice_lines(items, prefix=""):
    lines = []
    for element in items:
        nodes = " ".join(prefix + node if node != "0" else "0" for node in element.nodes)
        lines.append(f"{element.name.lower()}{prefix} {nodes} {element.value:.9g}")
    return lines


def lcapy_lines(items):
    """lcapy takes the current of G and I sources the other way round from SPICE."""
    lines = []
    for element in items:
        nodes = list(element.nodes)
        if element.name.startswith("G"):
            nodes[0], nodes[1] = nodes[1], nodes[0]
        nodes = " ".join(nodes)
        value = sympy.nsimplify(element.value, rational=True) if element.value else 0
        lines.append(f"{element.name} {nodes} {{{value}}}")
    return lines


def probe_lines(cut, injection):
    """Series source from the driving side to the receiving side, and a shunt current into the latter."""
    drive, receive = BREAKS[cut]
    voltage = "ac 1" if injection == "voltage" else "ac 0"
    current = "ac 1" if injection == "current" else "ac 0"
    return drive, receive, voltage, current


def combine(t_v, t_i):
    """Loop gain from the two injections (R. D. Middlebrook's double injection)."""
    return (t_v * t_i - 1.0) / (t_v + t_i + 2.0)


# ngspice: both injections in one deck, as two copies of the circuit

def loop_spice(v, cut, workdir, form="nested", start=1.0, stop=1e10, per_decade=20):
    items = elements(v, form, cut)
    lines = []
    for injection, prefix in (("voltage", "v_"), ("current", "i_")):
        drive, receive, voltage, current = probe_lines(cut, injection)
        lines += spice_lines(items, prefix)
        lines += [f"vprobe{prefix} {prefix}{drive} {prefix}{receive} dc 0 {voltage}",
                  f"iprobe{prefix} 0 {prefix}{receive} dc 0 {current}"]
    drive, receive = BREAKS[cut]
    probes = {"tv": f"-v(v_{drive})/v(v_{receive})",
              "ti": "-i(vprobei_)/(i(vprobei_)+1)"}
    freq, out = run_ac(f"* folded current amplifier, {form} form, break at {cut}", lines, probes,
                       workdir, start, stop, per_decade)
    return freq, combine(out["tv"], out["ti"])


# lcapy: the same netlist, solved in the s domain

def loop_lcapy(v, cut, freq, form="nested"):
    from lcapy import Circuit

    items = elements(v, form, cut)
    drive, receive = BREAKS[cut]
    results = {}
    for injection in ("voltage", "current"):
        lines = lcapy_lines(items)
        if injection == "voltage":
            lines += [f"Vprobe {drive} {receive} s 1"]
        else:
            lines += [f"Vprobe {drive} {receive} s 0", f"Iprobe {receive} 0 s 1"]
        circuit = Circuit("\n".join(lines))
        if injection == "voltage":
            expression = -circuit[drive].V.s.sympy / circuit[receive].V.s.sympy
        else:
            probe = circuit.Vprobe.I.s.sympy
            expression = -probe / (probe + 1)
        symbols = [symbol for symbol in expression.free_symbols if symbol.name == "s"]
        if symbols:
            values = sympy.lambdify(symbols[0], expression, "numpy")(2j * np.pi * np.asarray(freq))
        else:
            values = complex(expression)
        results[injection] = np.asarray(values, dtype=complex) * np.ones(len(freq))
    return combine(results["voltage"], results["current"])


def figures(freq, loop):
    crossing = rsp.last_falling_crossing(freq, loop)
    result = {"dc_gain_db": rsp.dc_gain_db(loop)}
    if crossing:
        result.update(crossing)
    return result

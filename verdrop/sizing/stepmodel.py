# Turn-on model of a candidate current amplifier for the load step

import argparse
import math
import re
import sys
from pathlib import Path

from verdrop.sizing.ac import ngspice
from verdrop.spice import ROOT, SimulationError, corners, model_library

BOLTZMANN_OVER_Q = 8.617333e-5
SLOPE_FACTOR = 1.3
LOAD_A = 5e-3
EDGE_S = 100e-9
VOUT = 1.2
VREF = 0.6
FINGER = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+w=(\S+)\s+l=(\S+)", re.I)
TERMINALS = ("d", "g", "s", "b")
# the switch-on level of a pull-down gate, a little above the lvt threshold
GATE_ON_V = 0.5


class ModelError(Exception):
    """A candidate that the turn-on model cannot read or follow."""


def devices(netlist):
    """Every active device of a compiled core netlist, dummies left out."""
    found = []
    for line in Path(netlist).read_text().splitlines():
        match = FINGER.match(line)
        if not match or "_DUM" in match.group(1).upper():
            continue
        name, d, g, s, b, model, w, l = match.groups()
        group, _, role = name[1:].rpartition("_")
        found.append({"name": name.lower(), "group": group.lower(), "role": role.rstrip("0123456789").upper(),
                      "d": d.lower(), "g": g.lower(), "s": s.lower(), "b": b.lower(), "model": model,
                      "w": float(w), "l": float(l)})
    if not found:
        raise ModelError(f"{netlist}: no device lines")
    return found


def op_deck(core, corner, vin, fingers):
    """Two operating points, at no load and at 5 mA, that print every device's current and capacitances."""
    lines = [f"* rest values of {Path(core).stem} at {corner['name']}",
             f".lib {model_library()} {corner['process']}",
             f".temp {corner['temp']}",
             f".include {core}",
             "xc vin vout 0 vref vout vout verdrop_ldo_core",
             f"vin vin 0 {vin}",
             f"vref vref 0 {VREF}",
             "iload vout 0 0",
             ".options noopiter gminsteps=0 rshunt=1e13",
             ".control", "op"]
    for device in fingers:
        path = f"@m.xc.{device['name']}.msky130_fd_pr__{device['model']}"
        for field in ("id", "cgg", "cgs", "cgd", "capbd", "capbs"):
            lines.append(f"echo \"{device['name']}.{field} = $&{path}[{field}]\"")
    nets = {net for device in fingers for net in (device["d"], device["g"], device["s"])}
    for node in ("p", "a", "b", "sd", "d"):
        if node in nets:
            lines.append(f"echo \"node.{node} = $&v(xc.{node})\"")
    lines += ["echo \"node.vout = $&v(vout)\"", f"alter iload dc={LOAD_A}", "op",
              "echo \"full.p = $&v(xc.p)\"", "echo \"full.vout = $&v(vout)\""]
    for device in fingers:
        if device["group"] == "mp":
            path = f"@m.xc.{device['name']}.msky130_fd_pr__{device['model']}"
            lines.append(f"echo \"full.{device['name']}.cgg = $&{path}[cgg]\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_values(text):
    """'key = number' lines of the op run; a garbled number is an error."""
    values = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        key, value = (part.strip() for part in line.split(" = ", 1))
        if not re.fullmatch(r"[\w.]+", key):
            continue
        try:
            values[key] = float(value)
        except ValueError as error:
            raise ModelError(f"{key} is not a number: {value!r}") from error
    return values


def node_capacitance(fingers, values, node):
    """Gate, drain and source capacitance of every device on a node."""
    total = 0.0
    for device in fingers:
        name = device["name"]
        if device["g"] == node:
            total += abs(values[f"{name}.cgg"])
        if device["d"] == node and device["g"] != node:
            total += abs(values[f"{name}.cgd"]) + abs(values[f"{name}.capbd"])
        if device["s"] == node:
            total += abs(values[f"{name}.cgs"]) + abs(values[f"{name}.capbs"])
    return total


def current(fingers, values, group, role=None):
    picked = [device for device in fingers if device["group"] == group and (role is None or device["role"] == role)]
    if not picked:
        raise ModelError(f"no devices in group {group}" + (f" with role {role}" if role else ""))
    return sum(abs(values[f"{device['name']}.id"]) for device in picked), len(picked)


def check_regulated(values, where, band=0.05):
    """Both operating points must hold VOUT within 50 mV of 1.2 V, or they are false points."""
    for key in ("node.vout", "full.vout"):
        if abs(values[key] - VOUT) > band:
            raise ModelError(f"{where}: the op is not at the regulated point ({key} at {values[key]:.4g} V)")


def rest_values(core, corner, vin, workdir):
    """Currents, capacitances and gate levels of a candidate at rest, from its own netlist."""
    fingers = devices(core)
    text = ngspice(op_deck(core, corner, vin, fingers), Path(workdir), timeout=300)
    values = read_values(text)
    needed = ["node.p", "node.a", "node.b", "node.sd", "full.p", "node.vout", "full.vout"]
    missing = [key for key in needed if key not in values] + [
        f"{device['name']}.{field}" for device in fingers for field in ("id", "cgg")
        if f"{device['name']}.{field}" not in values]
    if missing:
        raise ModelError(f"{workdir}: not printed: {', '.join(missing[:5])}")
    check_regulated(values, workdir)
    rest = {"fingers": fingers, "values": values}
    rest["sensor"], _ = current(fingers, values, "ms")
    rest["m2"], diodes1 = current(fingers, values, "m1", "DIODE")
    _, outs1 = current(fingers, values, "m1", "OUT")
    rest["m4"], diodes2 = current(fingers, values, "m2", "DIODE")
    rest["m5"], outs2 = current(fingers, values, "m2", "OUT")
    rest["f1"], rest["f2"] = outs1 / diodes1, outs2 / diodes2
    rest["standing"], _ = current(fingers, values, "mp")
    for node in ("p", "a", "b", "sd", "d"):
        rest[f"c_{node}"] = node_capacitance(fingers, values, node)

    # the pass gates grow as P rises, so P is given the mean of its rest and full-load capacitance
    full = sum(abs(values[f"full.{device['name']}.cgg"]) - abs(values[f"{device['name']}.cgg"])
               for device in fingers if device["group"] == "mp")
    rest["c_p"] += full / 2
    rest["p_rest"], rest["p_full"] = values["node.p"], values["full.p"]
    return rest


def thermal_voltage(corner):
    return BOLTZMANN_OVER_Q * (corner["temp"] + 273.15)


def turn_on(rest, corner, cload):
    """Delay and slope of P for a 0 to 5 mA edge from rest.

    The dip must first reach n U_T, so that the sensor has given up most of its current, and
    the freed current then charges SD, A and B in turn through their subthreshold swings
    before M5 can slew P.
    """
    swing = SLOPE_FACTOR * thermal_voltage(corner)
    ramp = LOAD_A / EDGE_S
    freed = rest["sensor"] * (1 - math.exp(-1))
    if freed <= 0 or rest["m2"] <= 0 or rest["m4"] <= 0:
        raise ModelError("the current amplifier has no rest current to free")
    dip = math.sqrt(2 * cload * swing / ramp)
    sd = rest["c_sd"] * swing / rest["sensor"]
    a = rest["c_a"] * swing * math.log(1 + freed / rest["m2"]) / freed
    b = rest["c_b"] * swing * math.log(1 + rest["f1"] * freed / rest["m4"]) / (rest["f1"] * freed)
    drive = rest["f2"] * (rest["m4"] + rest["f1"] * freed) - rest["m5"]
    if drive <= 0:
        raise ModelError("M5 gains no current from the freed sensor current")
    return {"dip_s": dip, "sd_s": sd, "a_s": a, "b_s": b, "delay_s": dip + sd + a + b,
            "slope_v_per_s": drive / rest["c_p"], "drive_a": drive}


def release(rest, corner, cload):
    """Delay and slope of P for a 5 to 0 mA release, through the thresholded pull-down.

    The sensor copy MSP grows exponentially with the rise of VOUT and trips D once it passes
    the sink PDT. D then charges to the switch-on level of MPD with the sink's current.
    """
    swing = SLOPE_FACTOR * thermal_voltage(corner)
    ramp = LOAD_A / EDGE_S
    copy, _ = current(rest["fingers"], rest["values"], "msp")

    # PDT sits in triode at rest and carries only the copy, so its threshold is read from the
    # rest sink at P, a saturated finger of the same unit on the same bias line
    standing, standing_count = current(rest["fingers"], rest["values"], "rest")
    _, sink_count = current(rest["fingers"], rest["values"], "pdt")
    sink = standing / standing_count * sink_count
    if copy <= 0 or sink <= copy:
        raise ModelError("the pull-down has no threshold above the sensor copy at rest")
    trip = swing * math.log(sink / copy)
    rise = math.sqrt(2 * cload * trip / ramp)
    gate = rest["c_d"] * GATE_ON_V / sink
    pull, count = current(rest["fingers"], rest["values"], "mpd")
    strength = full_pulldown(rest, corner)
    return {"rise_s": rise, "d_s": gate, "delay_s": rise + gate, "trip_v": trip,
            "slope_v_per_s": strength / rest["c_p"], "drive_a": strength}


def full_pulldown(rest, corner):
    """MPD with its gate at VOUT and its drain at the full-load gate level, from a replica run."""
    picked = [device for device in rest["fingers"] if device["group"] == "mpd"]
    device = picked[0]
    lines = [f"* mpd replica at {corner['name']}", f".lib {model_library()} {corner['process']}",
             f".temp {corner['temp']}", f"vd d 0 {rest['p_full']:.4f}", f"vg g 0 {VOUT}",
             f"x1 d g 0 0 sky130_fd_pr__{device['model']} w={device['w']} l={device['l']}",
             ".control", "op", f"echo \"mpd.id = $&@m.x1.msky130_fd_pr__{device['model']}[id]\"",
             ".endc", ".end", ""]
    text = ngspice("\n".join(lines), Path(rest["workdir"]) / "mpd", timeout=60)
    values = read_values(text)
    if "mpd.id" not in values:
        raise ModelError("the replica printed no current")
    return abs(values["mpd.id"]) * len(picked)


def edge_deck(corner, vin, cload, rest, delay, slope, rising, fingers=40):
    """The 40 native fingers with P moving after a delay at a slope, into CL, for one edge."""
    low, high = rest["p_rest"], rest["p_full"]
    travel = (high - low) / slope
    start, end = (low, high) if rising else (high, low)
    load = f"pwl(0 0 {EDGE_S:.4e} {LOAD_A})" if rising else f"pwl(0 {LOAD_A} {EDGE_S:.4e} 0)"
    lines = [f"* quasi-static edge at {corner['name']}", f".lib {model_library()} {corner['process']}",
             f".temp {corner['temp']}", f"vin vin 0 {vin}",
             f"vgate p 0 pwl(0 {start:.5f} {delay:.4e} {start:.5f} {delay + travel:.4e} {end:.5f})",
             f"cload vout 0 {cload:.4e} ic={VOUT}", f"istanding vout 0 {rest['standing']:.4e}",
             f"iload vout 0 {load}"]
    lines += [f"xmp{index} vin p vout 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5" for index in range(fingers)]
    measure = "let dev = 1.2 - vecmin(v(vout))" if rising else "let dev = vecmax(v(vout)) - 1.2"
    stop = max(4 * (delay + travel), 400e-9)
    lines += [".control", f"tran 0.2n {stop:.4e} uic", measure, "echo \"dev = $&dev\"", ".endc", ".end", ""]
    return "\n".join(lines)


def deviation(corner, vin, cload, rest, delay, slope, rising, workdir):
    text = ngspice(edge_deck(corner, vin, cload, rest, delay, slope, rising), Path(workdir), timeout=300)
    values = read_values(text)
    if "dev" not in values:
        raise ModelError(f"{workdir}: the edge printed no deviation")
    return values["dev"] * 1e3


def predict(core, corner, vin, cload, workdir):
    """Predicted undershoot of the first edge from rest and overshoot of the first release, in mV."""
    workdir, core = Path(workdir), Path(core).resolve()
    rest = rest_values(core, corner, vin, workdir / "op")
    rest["workdir"] = workdir
    up = turn_on(rest, corner, cload)
    result = {"undershoot_mv": deviation(corner, vin, cload, rest, up["delay_s"], up["slope_v_per_s"], True,
                                         workdir / "rise"), "turn_on": up, "rest": rest}
    try:
        down = release(rest, corner, cload)
    except ModelError as error:
        result["overshoot_reason"] = str(error)
        return result
    result["release"] = down
    result["overshoot_mv"] = deviation(corner, vin, cload, rest, down["delay_s"], down["slope_v_per_s"], False,
                                       workdir / "fall")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m verdrop.sizing.stepmodel",
                                     description="Predict a candidate's first undershoot and overshoot.")
    parser.add_argument("core", help="compiled verdrop_ldo_core netlist")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.6)
    parser.add_argument("--cload", type=float, default=50e-12)
    parser.add_argument("--work", default=str(ROOT / "build" / "stepmodel"))
    parser.add_argument("--bench", nargs=2, type=float, metavar=("UNDERSHOOT_MV", "OVERSHOOT_MV"),
                        help="the step bench's first drop and first rise, to print the ratio")
    args = parser.parse_args(argv)
    corner = corners()[args.corner]
    name = Path(args.core).parent.name
    try:
        result = predict(args.core, corner, args.vdd, args.cload, Path(args.work) / f"{name}.{args.corner}.{args.cload:.0e}")
    except (ModelError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    up, rest = result["turn_on"], result["rest"]
    print(f"{name} {args.corner} {args.vdd} V {args.cload * 1e12:.0f} pF: sensor {rest['sensor'] * 1e6:.3f} uA, "
          f"M2 {rest['m2'] * 1e9:.1f} nA, M4 {rest['m4'] * 1e9:.1f} nA, M5 {rest['m5'] * 1e9:.1f} nA, "
          f"C_SD {rest['c_sd'] * 1e15:.0f} fF, C_A {rest['c_a'] * 1e15:.0f} fF, C_B {rest['c_b'] * 1e15:.0f} fF, "
          f"C_P {rest['c_p'] * 1e15:.0f} fF, P {rest['p_rest']:.3f} to {rest['p_full']:.3f} V")
    print(f"  turn-on: dip {up['dip_s'] * 1e9:.1f} ns, SD {up['sd_s'] * 1e9:.1f} ns, A {up['a_s'] * 1e9:.1f} ns, "
          f"B {up['b_s'] * 1e9:.1f} ns, delay {up['delay_s'] * 1e9:.1f} ns, M5 drive {up['drive_a'] * 1e6:.1f} uA, "
          f"slope {up['slope_v_per_s'] * 1e-6:.1f} mV/ns")
    if "release" in result:
        down = result["release"]
        print(f"  release: rise {down['rise_s'] * 1e9:.1f} ns to trip {down['trip_v'] * 1e3:.0f} mV, "
              f"D {down['d_s'] * 1e9:.1f} ns, pull-down {down['drive_a'] * 1e6:.1f} uA, "
              f"slope {down['slope_v_per_s'] * 1e-6:.1f} mV/ns")
    predicted = [result["undershoot_mv"], result.get("overshoot_mv")]
    for index, label in enumerate(("undershoot_mv", "overshoot_mv")):
        value = predicted[index]
        if value is None:
            print(f"  {label}: not modelled ({result['overshoot_reason']})")
            continue
        line = f"  {label}: predicted {value:.1f}"
        if args.bench:
            line += f", bench {args.bench[index]:.1f}, ratio {value / args.bench[index]:.2f}"
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())

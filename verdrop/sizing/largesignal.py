# Quasi-static load step of the pass array

from pathlib import Path

import numpy as np

from verdrop.sizing.ac import ngspice
from verdrop.sizing.model import EDGE_S, VOUT, resistor_factor, rest_point
from verdrop.spice import SimulationError, model_library

STEP_A = 5e-3
TIME_STEP_S = 20e-12
END_S = 600e-9


def gate_levels(op, proposal, corner):
    """Gate of the pass array at rest and at 5 mA, both with VOUT at 1.2 V."""
    rest = rest_point(op, proposal, corner)
    standing = VOUT / (proposal.rdiv * resistor_factor(corner)) + rest["sensor"]
    native = op["native"]
    low = VOUT + native.at_current(standing / proposal.pass_fingers)["vgs"]
    high = VOUT + native.at_current((standing + STEP_A) / proposal.pass_fingers)["vgs"]
    return low, high, standing


def gate_ramp(time, low, high, slope, delay):
    return np.clip(low + slope * (time - delay), low, high) if time > delay else low


def undershoot(op, proposal, corner, cload, slope, delay, edge=EDGE_S):
    """Dip of VOUT for a 0 to 5 mA ramp while P slews at slope (V/s) after delay.

    The pass array follows its kit sweep quasi-statically, the standing current of the divider
    and the sensor stays constant, and CL takes the rest. The sweep holds the source at 1.2 V, so
    a dip of VOUT is also credited with the body effect and the larger drain-source voltage it
    brings, through (gmbs + gds) / gm of the sweep.
    """
    low, high, standing = gate_levels(op, proposal, corner)
    native = op["native"]
    vgs_grid, id_grid = native.vgs, native.values["id"]
    gain = native.values["gm"]
    share = (native.values["gmbs"] + native.values["gds"]) / np.maximum(gain, 1e-15)
    vout, lowest, time = VOUT, VOUT, 0.0
    while time < END_S:
        load = STEP_A * min(time / edge, 1.0)
        gate = gate_ramp(time, low, high, slope, delay)
        vgs = gate - vout
        vgs += float(np.interp(vgs, vgs_grid, share)) * (VOUT - vout)
        drive = proposal.pass_fingers * float(np.interp(vgs, vgs_grid, id_grid))
        vout += (drive - load - standing) / cload * TIME_STEP_S
        lowest = min(lowest, vout)
        time += TIME_STEP_S
    return {"undershoot_mv": (VOUT - lowest) * 1e3, "p_low": low, "p_high": high,
            "p_swing": high - low}


def undershoot_spice(proposal, corner, levels, cload, slope, delay, workdir, edge=EDGE_S):
    """The same step in an ngspice transient of the kit's native fingers, one line per finger."""
    low, high, standing = levels
    rise = (high - low) / slope
    lines = [f"* quasi-static load step at {corner['name']}",
             f".lib {model_library()} {corner['process']}",
             f".temp {corner['temp']}",
             f"vin vin 0 {corner['vdd']}",
             f"vgate p 0 pwl(0 {low:.5f} {delay:.4e} {low:.5f} {delay + rise:.4e} {high:.5f})",
             f"cload vout 0 {cload:.4e} ic={VOUT}",
             f"istanding vout 0 {standing:.4e}",
             f"iload vout 0 pwl(0 0 {edge:.4e} {STEP_A})"]
    lines += [f"xmp{index} vin p vout 0 sky130_fd_pr__nfet_03v3_nvt w=5 l=0.5"
              for index in range(proposal.pass_fingers)]
    lines += [".control", f"tran 0.1n {END_S:.4e} uic", "let dip = 1.2 - vecmin(v(vout))",
              "print dip", ".endc", ".end", ""]
    text = ngspice("\n".join(lines), Path(workdir), timeout=300)
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == "dip":
            return float(parts[1]) * 1e3
    raise SimulationError(f"{workdir}: the transient printed no dip")

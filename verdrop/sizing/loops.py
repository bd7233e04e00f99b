# Sizing model's figures for the probed loops

import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from verdrop.primitives import ladder, mimcap
from verdrop.sizing import devices, folded, model
from verdrop.sizing.devices import OperatingPointError
from verdrop.spice import ROOT, SimulationError, corners

BENCH_BREAKS = {"vloop": "vsense", "iloop": "isense"}
BUILT = ROOT / "designs" / "ldo" / "ldo.toml"
WORKDIR = ROOT / "build" / "sizing" / "loops"
VREF = 0.6

# the probes sweep 100 Hz to 1 GHz, so a crossing above 1 GHz must not count here either
START_HZ, STOP_HZ, PER_DECADE = 100.0, 1e9, 20

# The extracted core's current loop turns through a sharp resonance at 0.76 to 0.91 MHz at tt,
# ss_cold and sf_cold, at every load and CL, which the schematic does not. The model carries no
# extracted capacitance to follow it, so those rows are printed but not judged.
RESONANCE = ("the extracted core's current loop has a resonance near 0.9 MHz that the model, "
             "with no extracted capacitance, does not contain")
EXTRACTED_GAPS = {("iloop", corner): RESONANCE for corner in ("tt", "ss_cold", "sf_cold")}

# Units the built form reads from ldo.toml, and the sweep finger each stands for. A unit
# of two sweep fingers is counted twice, as the folded model counts mirror units.
UNITS = {
    "mp": ("nfet_03v3_nvt", 5.0, 0.5, "native", 1),
    "m1": ("nfet_01v8_lvt", 1.0, 1.0, "nunit", 2),
    "m2": ("pfet_01v8_lvt", 2.0, 4.0, "plong", 2),
    "ms": ("pfet_01v8_lvt", 1.0, 0.5, "psense", 1),
    "ms12": ("nfet_01v8_lvt", 1.0, 1.0, "nunit", 2),
    "rest": ("nfet_01v8_lvt", 1.0, 4.0, "nlong", 1),
    "bnm": ("nfet_01v8_lvt", 2.0, 4.0, "nlong", 2),
    "eapair": ("pfet_01v8_lvt", 2.0, 2.0, None, 2),
    "ia0": ("pfet_01v8_lvt", 1.0, 2.0, None, 1),
    "tails": ("pfet_01v8_lvt", 2.0, 2.0, None, 2),
    "pbm": ("pfet_01v8_lvt", 2.0, 2.0, None, 2),
    "cg": ("cap_mim_m3_1", 24.85, 24.85, None, 1),
    "cz": ("cap_mim_m3_1", 24.85, 24.85, None, 1),
}
LADDERS = ["div", "ra", "rb", "rz", "rbias"]


class PredictionError(Exception):
    """A prediction asked for an unknown bench or a point the model cannot solve."""


@dataclass
class Prediction:
    """Crossing of the model's loop; reason is set where the model does not follow the built core."""
    ugf_hz: float | None = None
    pm_deg: float | None = None
    reason: str | None = None

    @property
    def judged(self):
        return self.reason is None


@dataclass(frozen=True)
class BuiltForm:
    """The built core in the folded model's terms, at the nominal resistor and cap corners."""
    proposal: model.Proposal
    segment_ohm: float
    cg_units: int
    cz_units: int
    ladder_segments: int
    below_x: int
    pb_units: int
    tail_units: int
    ia0_units: float
    na_fingers: int
    rest_fingers: int


def read_built(path=BUILT):
    """Counts of the built core from its placement file; fails where a unit is not the swept one."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PredictionError(f"cannot read {path}: {error}") from error
    try:
        return built_from(data, path)
    except (KeyError, TypeError, ValueError) as error:
        raise PredictionError(f"{path}: cannot read a count, unit or tap ({error!r})") from error


def built_from(data, path):
    units = data.get("units", {})
    groups = {group["name"]: group for group in data.get("group", [])}

    # check every group's unit against the sweep it is read from
    for name, (device, w, l, _, _) in UNITS.items():
        if name not in groups:
            raise PredictionError(f"{path}: no group {name}")
        unit = units.get(groups[name].get("unit"), {})
        if (unit.get("device"), unit.get("w"), unit.get("l")) != (device, w, l):
            raise PredictionError(f"{path}: group {name} is built from {unit.get('device')} "
                                  f"{unit.get('w')}/{unit.get('l')} um, the model reads {device} {w}/{l} um")
    count = {name: int(group["count"]) for name, group in groups.items()}
    segment = units.get("segment", {})
    if segment.get("device") != "res_xhigh_po":
        raise PredictionError(f"{path}: the ladder segment is not res_xhigh_po")
    taps = {}
    for name in LADDERS:
        if name not in groups:
            raise PredictionError(f"{path}: no ladder {name}")
        taps[name] = {port: place for port, place in groups[name].get("taps", [])}

    # bias: a PB unit carries VREF across the rbias segments below X, shared by the pbm units
    ohm = ladder.unit_resistance(segment["l"], segment["w"])
    below_x = taps["rbias"]["VSS"] - taps["rbias"]["X"]
    unit_current = VREF / (below_x * ohm) / count["pbm"]
    tail = count["tails"] * unit_current
    na = tail / 2
    rest_fingers = count["rest"]
    rest = na * rest_fingers / (UNITS["bnm"][4] * count["bnm"])

    divider = taps["div"]
    proposal = model.Proposal(
        pass_fingers=count["mp"], f1=count["m1"], f2=count["m2"],
        ia0=count["ia0"] / 2 * unit_current, ia0_fingers=count["ia0"],
        ra=taps["ra"]["VSS"] * ohm, rb=taps["rb"]["B"] * ohm,
        rdiv=divider["VSS"] * ohm, beta=(divider["VSS"] - divider["FB"]) / divider["VSS"],
        sensor_fingers=count["ms"], ms1_fingers=UNITS["ms12"][4] * count["ms12"],
        pulldown_ratio=0.0, rest_sink=rest, rest_sink_fingers=rest_fingers,
        rz=taps["rz"]["Z"] * ohm, mirror2="plong", ea_tail=tail,
        ea_input_fingers=UNITS["eapair"][4] * count["eapair"])
    return BuiltForm(proposal, ohm, count["cg"], count["cz"], taps["rbias"]["VSS"], below_x, count["pbm"],
                     count["tails"], count["ia0"] / 2, UNITS["bnm"][4] * count["bnm"], rest_fingers)


def mim_unit(cap):
    """One stacked MIM unit of the built C_G and C_Z at a cap corner, both plates."""
    side = UNITS["cg"][1]
    return sum(area * (side + offset) ** 2
               for area, offset in (mimcap.model_figures(name, cap) for name in (mimcap.LOWER, mimcap.UPPER)))


@lru_cache(maxsize=None)
def built_form():
    return read_built()


@lru_cache(maxsize=None)
def operating_points(corner):
    return devices.load(corner)


def sweep_vds(name, vdd):
    device = next(device for device in devices.DEVICES if device.name == name)
    return abs(devices.terminal(device.drain, vdd) - devices.terminal(device.source, vdd))


def drain_factor(op, name, vgs, vds, reference, vdd, length_ratio=1.0):
    """Current of a finger at vds over its current at reference, from the sweep's own gds/id.

    length_ratio scales the slope for a finger shorter than the swept one (4/2 for L = 2 um
    read from a 4 um sweep), because the output conductance goes about as 1/L.
    """
    point = op[name].at_vgs(vgs)
    slope = length_ratio * point["gds"] / point["id"]
    base = sweep_vds(name, vdd)
    return (1 + slope * (vds - base)) / (1 + slope * (reference - base))


def drain_corrections(op, form, spec, rest, vp):
    """Mirror ratios and bias currents of the built core with each drain at its own voltage.

    The sweeps hold every drain at one voltage, but the outputs of mirror 1, mirror 2, IA0, the
    tails and the rest sink sit far from their diodes (M3 at B near 1.45 V against A near
    0.44 V at tt), which raised mirror 1 from 8 to 10.7 and IA0 by 8% in an op of the core.
    """
    vdd = spec["vdd"]
    p = form.proposal
    ohm = form.segment_ohm
    factor = model.resistor_factor(spec)
    vb = vdd - rest["vsg4"]
    f1 = p.f1 * drain_factor(op, "nunit", rest["va"], vb, rest["va"], vdd)
    f2 = p.f2 * drain_factor(op, "plong", rest["vsg4"], vdd - vp, rest["vsg4"], vdd)

    # PB units in 1/2 um fingers, read from the 1/4 um sweep at half the current for one VSG
    below = form.below_x * ohm * factor
    unit = VREF / below / form.pb_units
    vsg_pb = op["plong"].at_current(unit / 4)["vgs"]

    def pb_share(vsd):
        return drain_factor(op, "plong", vsg_pb, vsd, vsg_pb, vdd, length_ratio=2.0)

    # input pairs in W/L = 0.5 fingers, read from psense (W/L = 2) at four times the current
    def pair_vsg(side):
        return op["psense"].at_current(side)["vgs"]

    # Solve the bias loop: the NA side of the pair, mirrored by bnm with its drain at PB, must
    # feed the PB diode, and the pair's split sets X a little above VREF.
    vx = VREF
    for _ in range(20):
        tail = form.tail_units * unit * pb_share(vdd - vx - pair_vsg(form.tail_units * unit / 2))
        vgs_na = op["nlong"].at_current(unit / form.na_fingers)["vgs"]
        na = unit / drain_factor(op, "nlong", vgs_na, vdd - vsg_pb, vgs_na, vdd)
        if not 0 < na < tail:
            raise PredictionError(f"{spec['name']}: the bias pair cannot carry {na:.3g} A of {tail:.3g} A")
        pair = op["psense"].at_current(na)
        vx = VREF + pair["id"] / pair["gm"] * math.log((tail - na) / na)
        reference = vx * form.ladder_segments / form.below_x
        unit = vx / below / (form.pb_units * pb_share(vdd - reference))

    ea_tail = form.tail_units * unit * pb_share(vdd - VREF - pair_vsg(form.tail_units * unit / 2))
    ia0 = form.ia0_units * unit * pb_share(vdd - rest["va"])

    # rest sink against the NA diode, both nlong fingers
    vgs_na = op["nlong"].at_current(na / form.na_fingers)["vgs"]
    rest_sink = na * form.rest_fingers / form.na_fingers * drain_factor(op, "nlong", vgs_na, vp, vgs_na, vdd)

    # the model divides bias currents by the resistor factor itself
    return {"f1": f1, "f2": f2, "ia0": ia0 * factor, "ea_tail": ea_tail * factor, "rest_sink": rest_sink * factor}


def built_values(corner, load, cload, passes=4):
    """Folded-model values of the built core at one corner, load and load capacitance."""
    form = built_form()
    spec = corners()[corner]
    op = operating_points(corner)
    cap = mim_unit(spec.get("cap", "nom"))
    proposal = form.proposal.at(cg=form.cg_units * cap, cz=form.cz_units * cap)

    # iterate the rest point and the drain corrections, which depend on each other weakly
    for _ in range(passes):
        rest = model.rest_point(op, proposal, spec)
        vp = model.pass_point(op, proposal, spec, load, rest)["vp"]
        proposal = proposal.at(**drain_corrections(op, form, spec, rest, vp))
    values, extra = model.small_signal(op, proposal, spec, load, cload)

    # the effective ratios must not add gate area to A and B
    nominal = form.proposal
    values["CA"] -= 2 * (proposal.f1 - nominal.f1) * op["nunit"].at_vgs(extra["rest"]["va"])["cgg"]
    values["CB"] -= 2 * (proposal.f2 - nominal.f2) * op["plong"].at_vgs(extra["rest"]["vsg4"])["cgg"]

    # the first model holds RZ at its nominal value; the built RZ is a segment and moves with the corner
    values["Rz"] = proposal.rz * model.resistor_factor(spec)
    extra["proposal"] = proposal
    return values, extra


def built_loop(bench, corner, load, cload, workdir=WORKDIR):
    """Crossing of the built form's loop, the margin folded into -180 to 180 degrees."""
    values, _ = built_values(corner, load, cload)
    run = Path(workdir) / corner / bench / f"il{load:g}_cl{cload:g}"
    freq, response = folded.loop_spice(values, BENCH_BREAKS[bench], run, start=START_HZ, stop=STOP_HZ,
                                       per_decade=PER_DECADE)
    figures = folded.figures(freq, response)
    if "pm_deg" in figures:
        figures["pm_deg"] = (figures["pm_deg"] + 180.0) % 360.0 - 180.0
    return figures


def predict(bench, corner, load, cload, netlist="schematic"):
    """Figures of one bench's loop at a corner name, load current in A and load capacitance in F.

    netlist is the probed netlist as values.csv names it (schematic or layout).
    """
    if bench not in BENCH_BREAKS:
        raise PredictionError(f"no loop for bench {bench!r}")
    if corner not in corners():
        raise PredictionError(f"no corner {corner!r}")
    try:
        figures = built_loop(bench, corner, load, cload)
    except (OperatingPointError, SimulationError, model.RestPointError) as error:
        raise PredictionError(f"{bench} at {corner}, {load:g} A, {cload:g} F: {error}") from error
    reason = EXTRACTED_GAPS.get((bench, corner)) if netlist != "schematic" else None
    ugf, margin = figures.get("ugf_hz"), figures.get("pm_deg")
    return Prediction(None if ugf is None else float(ugf), None if margin is None else float(margin), reason)

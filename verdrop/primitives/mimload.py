# MIM load array

import math
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from verdrop.layout import Drawing, contact_positions, snap
from verdrop.primitives import rings
from verdrop.spice import ROOT, SimulationError, model_library, run

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Unit sides the kit's own MIM generator accepts (sky130A.tcl, wmin/wmax), in um
MIN_SIDE = 2.0
MAX_SIDE = 30.0

CAPM_SPACE = 1.2
MET3_ENCLOSURE = 0.2
VIA3 = 0.2
VIA3_SPACE = 0.2
VIA3_MARGIN = 0.2
MET4_ENCLOSURE = 0.1
TAB = 2.0
RING_CLEARANCE = 1.0
PIN_INSET = 0.06

# Bench load: 187 to 4448 units keep every side legal from 50 to 300 pF at every cap corner
BENCH_NAME = "verdrop_cload"
BENCH_UNITS = 256
BENCH_RANGE = ("50p", "300p")
TILE_PORTS = ["TOP", "BOT", "VSS"]
BENCH_PORTS = ["TOP", "BOT"]

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}",
                       re.M)


def farads(value):
    """A capacitance written as 50p, 3e-10 or a float."""
    if isinstance(value, (int, float)):
        return float(value)
    match = re.fullmatch(r"\s*([-+0-9.eE]+)\s*([fpnum]?)\s*", str(value))
    if not match:
        raise ValueError(f"not a capacitance: {value!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def cap_file(cap):
    """The kit's MIM parameter file for a cap corner (high, low or nom)."""
    if cap not in ("high", "low", "nom"):
        raise ValueError(f"unknown cap corner {cap!r}")
    return model_library().parent / "continuous" / f"parameters_cap_{cap}.spice"


def kit_parameters(cap):
    """sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (m) of a cap corner, with corner_factor = 1."""
    path = cap_file(cap)
    if not path.is_file():
        raise SimulationError(f"no cap parameters at {path}")
    found = {name: float(base) + float(step) for name, base, step in PARAMETER.findall(path.read_text())}
    missing = [name for name in ("sw_cap_mim_ca", "sw_cap_mim_dw") if name not in found]
    if missing:
        raise SimulationError(f"{path}: cannot read {', '.join(missing)}")
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"]


def corner_cap(corner):
    return corner.get("cap", "nom")


def unit_side(cload, units, cap):
    """Side in um of each of units square MIMs that add up to cload at a cap corner."""
    area, shrink = kit_parameters(cap)
    return math.sqrt(farads(cload) / (units * area)) - shrink * 1e6


@dataclass(frozen=True)
class MimLoadSpec:
    """units MIMs of w x l um on one met3 plate, in rows of columns."""

    name: str
    units: int
    w: float
    l: float
    columns: int = 2

    def check(self):
        if self.units < 1:
            raise ValueError(f"{self.name}: needs at least one unit")
        if not 1 <= self.columns <= self.units:
            raise ValueError(f"{self.name}: {self.columns} columns for {self.units} units")
        for side in (self.w, self.l):
            if not MIN_SIDE - 1e-9 <= side <= MAX_SIDE + 1e-9:
                raise ValueError(f"{self.name}: unit side {side} um is outside {MIN_SIDE} to {MAX_SIDE} um")
            if snap(side) != side:
                raise ValueError(f"{self.name}: unit sides must lie on the 5 nm grid")

    @property
    def rows(self):
        return -(-self.units // self.columns)

TILE = MimLoadSpec(name="verdrop_mim_load", units=4, w=20.0, l=20.0, columns=2)


def netlist(spec, ports=TILE_PORTS):
    """SPICE subcircuit of the drawn array, one line a unit, top plate first."""
    spec.check()
    lines = [f".subckt {spec.name} {' '.join(ports)}"]
    for index in range(spec.units):
        lines.append(f"XC{index} TOP BOT {MODEL} w={spec.w} l={spec.l}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def check_bench(units=BENCH_UNITS, cloads=BENCH_RANGE):
    """Raise if a bench unit leaves the legal MIM size at some cap corner."""
    for cap in ("high", "nom", "low"):
        for cload in cloads:
            side = unit_side(cload, units, cap)
            if not MIN_SIDE <= side <= MAX_SIDE:
                raise ValueError(f"{units} units of {cload} need {side:.3f} um sides at cap {cap}, "
                                 f"outside {MIN_SIDE} to {MAX_SIDE} um")


def bench_netlist(units=BENCH_UNITS, cload=BENCH_RANGE[0], name=BENCH_NAME):
    """Bench load whose units are sized by the cap corner loaded with the models."""
    check_bench(units)
    # Size the units inside the deck, because sw_cap_mim_ca and sw_cap_mim_dw are known only
    # once the corner's cap file is read.
    lines = [
        f"* {name}: {units} {MODEL} units that add up to cload at the loaded cap corner",
        f".subckt {name} {' '.join(BENCH_PORTS)} cload={cload}",
        f".param unit_side = {{sqrt(cload/({units}*sw_cap_mim_ca)) - sw_cap_mim_dw*1e6}}",
    ]
    for index in range(units):
        lines.append(f"XU{index} TOP BOT {MODEL} w={{unit_side}} l={{unit_side}}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def nominal_spec(cload, units=BENCH_UNITS, name="verdrop_cload_nom"):
    """Fixed units sized at the nominal corner only, as the benches first had them."""
    side = snap(unit_side(cload, units, "nom"))
    return MimLoadSpec(name, units, side, side)


def draw(layout, spec):
    """Draw the array into a new cell of layout; returns the Drawing."""
    spec.check()
    drawing = Drawing(layout, spec.name)
    pitch_x = snap(spec.w + CAPM_SPACE)
    pitch_y = snap(spec.l + CAPM_SPACE)
    width = snap((spec.columns - 1) * pitch_x + spec.w)
    height = snap((spec.rows - 1) * pitch_y + spec.l)

    # capm units, each filled with via3 as the kit's generator does
    for index in range(spec.units):
        x1 = snap((index % spec.columns) * pitch_x)
        y1 = snap((index // spec.columns) * pitch_y)
        drawing.box("capm", x1, y1, x1 + spec.w, y1 + spec.l)
        xs = contact_positions(x1, x1 + spec.w, VIA3, VIA3_SPACE, VIA3_MARGIN)
        ys = contact_positions(y1, y1 + spec.l, VIA3, VIA3_SPACE, VIA3_MARGIN)
        for x in xs:
            for y in ys:
                drawing.box("via3", x - VIA3 / 2, y - VIA3 / 2, x + VIA3 / 2, y + VIA3 / 2)

    # bottom plate on met3 with a tab below the array for BOT
    enclosure = MET3_ENCLOSURE
    bottom = snap(-enclosure - TAB)
    drawing.box("met3", -enclosure, bottom, width + enclosure, height + enclosure)
    drawing.pin("met3", "BOT", -enclosure + PIN_INSET, bottom + PIN_INSET,
                width + enclosure - PIN_INSET, -enclosure - PIN_INSET)

    # top plate on met4 over every unit
    inset = MET4_ENCLOSURE
    drawing.box("met4", -inset, -inset, width + inset, height + inset)
    drawing.pin("met4", "TOP", 0, 0, width, height)

    # p-tap ring on VSS
    clearance = RING_CLEARANCE
    inner = (snap(-enclosure - clearance), snap(bottom - clearance),
             snap(width + enclosure + clearance), snap(height + enclosure + clearance))
    rings.ptap_ring(drawing, *inner)
    ring = rings.RING_WIDTH
    drawing.pin("met1", "VSS", inner[0] - ring + PIN_INSET, inner[1] - ring + PIN_INSET,
                inner[2] + ring - PIN_INSET, inner[1] - PIN_INSET)
    return drawing


def build(spec):
    """Return a fresh layout with the array cell, and its netlist."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    drawing = draw(layout, spec)
    return layout, drawing, netlist(spec)


FREQUENCY = 1e6
SUBCKT = re.compile(r"^\.subckt\s+(.*)$", re.M | re.I)


def corner_header(corner):
    """Model lines for a corner, written as signoff writes its decks: the process section of
    sky130.lib.spice with the corner's res and cap parameter files in place of the nominal ones."""
    library = model_library()
    process = corner["process"]
    section = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\s+{re.escape(process)}\s*$",
                        library.read_text(), re.M | re.S)
    if not section:
        raise SimulationError(f"{library}: no section {process!r}")
    res = corner.get("res", "nom")
    cap = corner_cap(corner)
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    lines = []
    for line in section.group(1).splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.include\s+(\S+)", line)
        if match:
            name = match.group(1)
            name = name.replace("parameters_res_nom", f"parameters_res_{res}")
            name = name.replace("parameters_cap_nom", f"parameters_cap_{cap}")
            name = name.replace("res_typical__cap_typical", rescap)
            path = library.parent / name
            if not path.is_file():
                raise SimulationError(f"corner {corner['name']}: no model file {path}")
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def subckt_header(text):
    """Name, ports and parameter names of the first .subckt in text."""
    match = SUBCKT.search(text)
    if not match:
        raise SimulationError("the load netlist has no .subckt")
    words = match.group(1).split()
    ports = [word for word in words[1:] if "=" not in word]
    parameters = [word.split("=")[0].lower() for word in words[1:] if "=" in word]
    if len(ports) < 2:
        raise SimulationError(f"{words[0]}: needs a top and a bottom port")
    return words[0], ports, parameters


def measure_deck(corner, cloads, text):
    """One .ac point on one load per cload, TOP driven with 1 V and every other port grounded."""
    name, ports, parameters = subckt_header(text)
    lines = [f"* {name} at {corner['name']}", corner_header(corner), f".temp {corner['temp']}", text]
    for index, cload in enumerate(cloads):
        value = f" cload={cload}" if "cload" in parameters else ""
        lines.append(f"vtop{index} top{index} 0 dc 0 ac 1")
        lines.append(f"xload{index} top{index} {' '.join(['0'] * (len(ports) - 1))} {name}{value}")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(len(cloads)):
        # Take the minus sign because ngspice counts a source's current from + to - through it.
        lines.append(f"let cap{index} = -imag(i(vtop{index}))/(2*pi*{FREQUENCY:g})")
        lines.append(f"print cap{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_loads(corner, cloads=BENCH_RANGE, text=None, workdir=None):
    """Capacitance in farads of each load, from one ngspice run at a corner."""
    text = bench_netlist() if text is None else text
    workdir = Path(workdir) if workdir else ROOT / "build" / "mimload" / corner["name"]
    names = [f"cap{index}" for index in range(len(cloads))]
    figures = run(measure_deck(corner, cloads, text), workdir, names)
    values = {}
    for cload, name in zip(cloads, names):
        value = figures[name]
        if not math.isfinite(value) or value <= 0:
            raise SimulationError(f"{corner['name']}: load of {cload} reads {value} F")
        values[cload] = value
    return values


def measure(corner, cload, text=None, workdir=None):
    return measure_loads(corner, [cload], text, workdir)[cload]


def within(measured, target, tolerance=0.01):
    """True when measured lies within tolerance of target, both in farads."""
    target = farads(target)
    if not math.isfinite(measured) or target <= 0 or tolerance < 0:
        raise ValueError(f"cannot judge {measured} F against {target} F")
    return abs(measured / target - 1) <= tolerance

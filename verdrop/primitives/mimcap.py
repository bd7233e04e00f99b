# Stacked MIM compensation capacitor

import math
import re
from dataclasses import dataclass

import klayout.db as kdb

from verdrop.layout import RULES, Drawing, contact_positions, cut_column, snap
from verdrop.primitives import mimload, rings
from verdrop.primitives.mimload import MAX_SIDE, MIN_SIDE, PIN_INSET, VIA3, VIA3_MARGIN, VIA3_SPACE
from verdrop.spice import SimulationError, model_library

LOWER = "sky130_fd_pr__cap_mim_m3_1"
UPPER = "sky130_fd_pr__cap_mim_m3_2"
PORTS = ["C", "VSS"]

# Plates, in um
PLATE_ENCLOSURE = 0.2
VIA4 = 0.8
VIA4_SPACE = 0.8
VIA4_MARGIN = 0.2
MET5_VIA4 = 0.31

# Space the units at capm.2a and cap2m.2a only, because the plates under them are shared and
# the 1.2 um bottom-plate rule (capm.2b) has nothing to separate.
CAPM_SPACE = 0.84

# Keep unrelated met3 and met4 1.34 um from capm and capm2, as Magic does (capm.11, cap2m.11),
# although the KLayout deck asks for only 0.5 um. The ring sits inside that margin, so metal of
# a neighbouring tile is legal anywhere outside the cell.
UNRELATED_SPACE = 1.34

# VSS joint over the right side of the ring
ISLAND_WIDTH = 1.2
VIA2 = 0.2
VIA2_SPACE = 0.2
VIA_MET2_ENCLOSURE = 0.085
STRAP_WIDTH = 0.4

# C tab and the metal kept clear around it (met3.3d beside wide met3, met5.2)
TAB = 1.5
MET3_SPACE = 0.4
MET5_SPACE = 1.6

# Targets at the nominal cap corner
TOLERANCE = 0.02
TARGETS = {"verdrop_cap_10p": 10e-12, "verdrop_cap_5p": 5e-12}


@dataclass(frozen=True)
class CapSpec:
    """units stacked MIM units of side x side um from C to VSS, in rows of columns."""

    name: str
    units: int
    side: float
    columns: int = 2

    def check(self):
        if self.units < 1:
            raise ValueError(f"{self.name}: needs at least one unit")
        if not 1 <= self.columns <= self.units:
            raise ValueError(f"{self.name}: {self.columns} columns for {self.units} units")
        if not MIN_SIDE - 1e-9 <= self.side <= MAX_SIDE + 1e-9:
            raise ValueError(f"{self.name}: unit side {self.side} um is outside {MIN_SIDE} to {MAX_SIDE} um")
        if snap(self.side) != self.side:
            raise ValueError(f"{self.name}: the unit side must lie on the 5 nm grid")

    @property
    def rows(self):
        return -(-self.units // self.columns)


# Size four units in 2 x 2 so that (side + dw)^2 = C / (4 (ca1 + ca2)), with ca = 2 fF/um2 and
# dw = 0.15 um for both models at the nominal corner
CAP_10P = CapSpec(name="verdrop_cap_10p", units=4, side=24.85, columns=2)
CAP_5P = CapSpec(name="verdrop_cap_5p", units=4, side=17.53, columns=2)


def netlist(spec):
    """SPICE subcircuit, one line a unit and plate, top plate first."""
    spec.check()
    lines = [f".subckt {spec.name} {' '.join(PORTS)}"]
    size = f"w={spec.side} l={spec.side}"
    for index in range(spec.units):
        lines.append(f"XA{index} C VSS {LOWER} {size}")
        lines.append(f"XB{index} VSS C {UPPER} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


MODEL_WIDTH = re.compile(r"\bwc\s*=\s*\{\s*w\s*\+\s*(\w+)\s*\*\s*1e6\s*\}", re.I)
MODEL_AREA = re.compile(r"\bcarea\s*=\s*\{\s*(\w+)\s*\*\s*wc\s*\*\s*lc\b", re.I)


def model_terms(model):
    """Names of the area capacitance and width offset parameters in the kit's model of a MIM."""
    path = model_library().parent / "continuous" / "models_capacitors.spice"
    if not path.is_file():
        raise SimulationError(f"no capacitor models at {path}")
    body = re.search(rf"^\.subckt\s+{re.escape(model)}\s(.*?)^\.ends\b", path.read_text(), re.M | re.S | re.I)
    if not body:
        raise SimulationError(f"{path}: no subcircuit {model!r}")
    width = MODEL_WIDTH.search(body.group(1))
    area = MODEL_AREA.search(body.group(1))
    if not width or not area:
        raise SimulationError(f"{path}: cannot read the area equation of {model}")
    return area.group(1), width.group(1)


def model_figures(model, cap="nom"):
    """Area capacitance in F/um2 and width offset in um of a MIM model at a cap corner."""
    area_name, width_name = model_terms(model)
    path = mimload.cap_file(cap)
    if not path.is_file():
        raise SimulationError(f"no cap parameters at {path}")
    found = {name: float(base) + float(step) for name, base, step in mimload.PARAMETER.findall(path.read_text())}
    missing = [name for name in (area_name, width_name) if name not in found]
    if missing:
        raise SimulationError(f"{path}: cannot read {', '.join(missing)}")
    return found[area_name], found[width_name] * 1e6


def nominal_capacitance(spec):
    """C to VSS in farads from the kit's nominal parameters, both plates of every unit."""
    spec.check()
    total = 0.0
    for model in (LOWER, UPPER):
        area, offset = model_figures(model)
        total += spec.units * area * (spec.side + offset) ** 2
    return total


def unit_side(target, units):
    """Unit side in um, off grid, that gives target farads at the nominal corner."""
    figures = [model_figures(model) for model in (LOWER, UPPER)]
    a = sum(area for area, _ in figures)
    b = 2 * sum(area * offset for area, offset in figures)
    c = sum(area * offset ** 2 for area, offset in figures) - mimload.farads(target) / units
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def cut_grid(drawing, layer, size, space, x1, y1, x2, y2, margin):
    for x in contact_positions(x1, x2, size, space, margin):
        for y in contact_positions(y1, y2, size, space, margin):
            drawing.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def frame(spec):
    """Boxes of the layout in um: array, ring hole, tab and VSS joint."""
    pitch = snap(spec.side + CAPM_SPACE)
    width = snap((spec.columns - 1) * pitch + spec.side)
    height = snap((spec.rows - 1) * pitch + spec.side)
    edge = PLATE_ENCLOSURE
    implant = RULES["implant_enc"]
    ring = rings.RING_WIDTH

    # Place the tab clear of the plates' met3 and met5, with the ring and its implant between
    tab_right = snap(-edge - max(MET3_SPACE, MET5_SPACE))
    middle = snap(height / 2)
    tab = (snap(tab_right - TAB), snap(middle - TAB / 2), tab_right, snap(middle + TAB / 2))
    joint = snap(width + UNRELATED_SPACE + ISLAND_WIDTH / 2)
    margin = UNRELATED_SPACE - implant - ring
    hole = (snap(tab_right + implant + ring), snap(-margin), snap(joint - ring / 2), snap(height + margin))
    return {"pitch": pitch, "array": (0.0, 0.0, width, height), "tab": tab, "joint": joint, "hole": hole}


def draw(layout, spec):
    """Draw the stacked array into a new cell of layout; returns the Drawing."""
    spec.check()
    drawing = Drawing(layout, spec.name)
    boxes = frame(spec)
    pitch = boxes["pitch"]
    _, _, width, height = boxes["array"]
    edge = PLATE_ENCLOSURE
    joint = boxes["joint"]
    side = spec.side

    # Stack capm2 on capm, each filled with its own vias
    # Keep the via3 field of a unit inside its capm2, because Magic (cap2m.8) refuses a capm
    # contact that crosses a capm2 edge.
    for index in range(spec.units):
        x1 = snap((index % spec.columns) * pitch)
        y1 = snap((index // spec.columns) * pitch)
        drawing.box("capm", x1, y1, x1 + side, y1 + side)
        drawing.box("capm2", x1, y1, x1 + side, y1 + side)
        cut_grid(drawing, "via3", VIA3, VIA3_SPACE, x1, y1, x1 + side, y1 + side, VIA3_MARGIN)
        cut_grid(drawing, "via4", VIA4, VIA4_SPACE, x1, y1, x1 + side, y1 + side, VIA4_MARGIN)

    # Draw the C plate on met4 and its tab out to the left
    x1, y1, x2, y2 = boxes["tab"]
    drawing.box("met4", -edge, -edge, width + edge, height + edge)
    drawing.box("met4", x1, y1, -edge, y2)
    drawing.pin("met4", "C", x1, y1, x2, y2)

    # Draw the VSS plates on met3 and met5 out over the joint
    drawing.box("met3", -edge, -edge, joint + ISLAND_WIDTH / 2, height + edge)
    drawing.box("met5", -edge, -edge, snap(joint + VIA4 / 2 + MET5_VIA4), height + edge)

    # Join met3 to met5 through a met4 island
    half = ISLAND_WIDTH / 2
    drawing.box("met4", joint - half, -edge, joint + half, height + edge)
    cut_grid(drawing, "via3", VIA3, VIA3_SPACE, joint - half, -edge, joint + half, height + edge, VIA3_MARGIN)
    cut_column(drawing, "via4", VIA4, VIA4_SPACE, joint, -edge, height + edge, MET5_VIA4)

    # Surround with the p-tap ring and strap its right side up to met3
    hole = boxes["hole"]
    rings.ptap_ring(drawing, *hole)
    drawing.box("met2", joint - STRAP_WIDTH / 2, -edge, joint + STRAP_WIDTH / 2, height + edge)
    cut_column(drawing, "via", RULES["via"], RULES["via_space"], joint, -edge, height + edge, VIA_MET2_ENCLOSURE)
    cut_column(drawing, "via2", VIA2, VIA2_SPACE, joint, -edge, height + edge, VIA_MET2_ENCLOSURE)

    # Pin VSS on the ring's lower met1
    ring = rings.RING_WIDTH
    drawing.pin("met1", "VSS", hole[0] - ring + PIN_INSET, hole[1] - ring + PIN_INSET,
                hole[2] + ring - PIN_INSET, hole[1] - PIN_INSET)
    return drawing


def build(spec):
    """Return a fresh layout with the capacitor cell, and its netlist."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    drawing = draw(layout, spec)
    return layout, drawing, netlist(spec)


def measure(spec, corner, workdir):
    """C to VSS in farads from one ngspice .ac point at 1 MHz."""
    return mimload.measure(corner, spec.name, netlist(spec), workdir)

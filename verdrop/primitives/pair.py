# Common-centroid matched pair

from dataclasses import dataclass
from numbers import Real

import klayout.db as kdb

from verdrop.layout import RULES, Drawing, cut_column, cut_row, snap
from verdrop.primitives import rings

DEVICES = {
    "nfet_01v8_lvt": {"polarity": "n", "min_w": 0.42, "min_l": 0.15},
    "pfet_01v8_lvt": {"polarity": "p", "min_w": 0.42, "min_l": 0.35},
}

FINGERS_PER_UNIT = 2
SD_WIDTH = 0.36
END_WIDTH = 0.40
STRAP_WIDTH = 0.26
STRAP_MIN_HEIGHT = 0.40
LI_MIN_HEIGHT = 0.40
BUS_HEIGHT = 0.30
BUS_PITCH = 0.45
METAL_GAP = 0.15
GATE_CONTACT_GAP = 0.30
SIDE_CLEARANCE = 0.50
RING_CLEARANCE = 0.30

VIA = 0.15
MET1_VIA_SIDE = 0.055
MET1_VIA_END = 0.085


def number(value):
    """Format a size as the netlist writes it (1.0 as 1, 0.50 as 0.5)."""
    return f"{value:g}"


@dataclass(frozen=True)
class PairSpec:
    """Two devices A and B with a common source, units in ABBA order along one row."""

    name: str
    device: str
    w: float
    l: float
    units: int = 2

    def check(self):
        if self.device not in DEVICES:
            raise ValueError(f"{self.name}: unknown device {self.device!r}")
        for field in ("w", "l"):
            value = getattr(self, field)
            if isinstance(value, bool) or not isinstance(value, Real) or not value > 0:
                raise ValueError(f"{self.name}: {field} must be a positive number of um, not {value!r}")
        if isinstance(self.units, bool) or not isinstance(self.units, int) or self.units < 2 \
                or self.units % 2:
            raise ValueError(f"{self.name}: units per device must be an even number of at least 2, "
                             f"not {self.units!r}")
        limits = DEVICES[self.device]
        finger_w = self.w / FINGERS_PER_UNIT
        if finger_w < limits["min_w"] - 1e-9:
            raise ValueError(f"{self.name}: finger width {finger_w:g} um is below {limits['min_w']} um")
        if self.l < limits["min_l"] - 1e-9:
            raise ValueError(f"{self.name}: L = {self.l:g} um is below {limits['min_l']} um")
        if self.l < RULES["licon"] + 2 * RULES["licon_poly_enc"] - 1e-9:
            raise ValueError(f"{self.name}: L = {self.l:g} um is too short for a gate contact on the finger")
        if abs(snap(finger_w) - finger_w) > 1e-9 or abs(snap(self.l) - self.l) > 1e-9:
            raise ValueError(f"{self.name}: W/2 and L must lie on the 5 nm grid")

    @property
    def polarity(self):
        return DEVICES[self.device]["polarity"]

    @property
    def rail(self):
        """The ring net under the devices: bulk and dummy gates."""
        return "VSS" if self.polarity == "n" else "VIN"

    @property
    def ports(self):
        if self.polarity == "p":
            return ["DA", "DB", "GA", "GB", "S", "VIN", "VSS"]
        return ["DA", "DB", "GA", "GB", "S", "VSS"]

    def unit_order(self):
        """Unit roles along the row, ABBA repeated."""
        return list("ABBA" * (self.units // 2))

    def gates(self):
        """Gate roles along the row, dummies at both ends."""
        roles = ["dummy"]
        for role in self.unit_order():
            roles += [role] * FINGERS_PER_UNIT
        return roles + ["dummy"]

    def regions(self):
        """Nets of the diffusion regions between and beside the gates."""
        nets = ["S", "S"]
        for role in self.unit_order():
            nets += [f"D{role}", "S"]
        return nets + ["S"]


def netlist(spec):
    """SPICE subcircuit of the pair, one line a finger in row order."""
    spec.check()
    model = f"sky130_fd_pr__{spec.device}"
    finger_w = number(snap(spec.w / FINGERS_PER_UNIT))
    length = number(spec.l)
    rail = spec.rail
    regions = spec.regions()
    lines = [f".subckt {spec.name} {' '.join(spec.ports)}"]
    for index, role in enumerate(spec.gates()):
        left, right = regions[index], regions[index + 1]
        if role == "dummy":
            name, drain, gate = f"XDUM{index}", "S", rail
        else:
            name, drain, gate = f"X{role}{index}", left if left != "S" else right, f"G{role}"
        lines.append(f"{name} {drain} {gate} S {rail} {model} w={finger_w} l={length}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _row_positions(spec):
    """Left edges of the gates, centres of the regions and the diffusion's right edge."""
    regions = spec.regions()
    count = len(regions)
    gate_x = []
    centres = []
    x = 0.0
    for index in range(count):
        width = END_WIDTH if index in (0, count - 1) else SD_WIDTH
        if index == 0:
            centres.append(snap(END_WIDTH - SD_WIDTH / 2))
        elif index == count - 1:
            centres.append(snap(x + SD_WIDTH / 2))
        else:
            centres.append(snap(x + width / 2))
        x = snap(x + width)
        if index < count - 1:
            gate_x.append(x)
            x = snap(x + spec.l)
    return gate_x, centres, x


def draw(layout, spec):
    """Draw the pair into a new cell of layout; returns the Drawing."""
    spec.check()
    drawing = Drawing(layout, spec.name)
    finger_w = snap(spec.w / FINGERS_PER_UNIT)
    length = spec.l
    gates = spec.gates()
    regions = spec.regions()
    licon = RULES["licon"]
    half_licon = licon / 2
    mcon = RULES["mcon"]
    li_enc = RULES["li_licon_enc_end"]
    gate_x, centres, diff_right = _row_positions(spec)
    gate_centres = [snap(x + length / 2) for x in gate_x]

    # diffusion, implant and threshold layers
    drawing.box("diff", 0, 0, diff_right, finger_w)
    implant = RULES["implant_enc"]
    drawing.box("nsdm" if spec.polarity == "n" else "psdm",
                -implant, -implant, diff_right + implant, finger_w + implant)
    lvt = RULES["lvtn_gate_enc"]
    drawing.box("lvtn", -lvt, -lvt, diff_right + lvt, finger_w + lvt)

    # bus levels, mirrored about the middle of the row
    middle = snap(finger_w / 2)
    bus_y = {"S": middle, "DA": snap(middle + BUS_PITCH), "DB": snap(middle - BUS_PITCH)}

    # diffusion contacts, li straps and met1 straps up or down to each bus
    reach = 0.0
    for index, net in enumerate(regions):
        xc = centres[index]
        ys = cut_column(drawing, "licon", licon, RULES["licon_space"], xc, 0, finger_w,
                        RULES["licon_diff_enc_end"])
        li_y1 = min(snap(ys[0] - half_licon - li_enc), snap(middle - LI_MIN_HEIGHT / 2))
        li_y2 = max(snap(ys[-1] + half_licon + li_enc), snap(middle + LI_MIN_HEIGHT / 2))
        drawing.box("li", xc - half_licon, li_y1, xc + half_licon, li_y2)
        cuts = cut_column(drawing, "mcon", mcon, RULES["mcon_space"], xc,
                          ys[0] - half_licon, ys[-1] + half_licon, 0)
        via_y = bus_y[net]
        y1 = min(cuts[0] - mcon / 2 - RULES["met1_mcon_enc_end"], via_y - VIA / 2 - MET1_VIA_END,
                 middle - STRAP_MIN_HEIGHT / 2)
        y2 = max(cuts[-1] + mcon / 2 + RULES["met1_mcon_enc_end"], via_y + VIA / 2 + MET1_VIA_END,
                 middle + STRAP_MIN_HEIGHT / 2)
        y1, y2 = snap(y1), snap(y2)
        reach = max(reach, middle - y1, y2 - middle)
        drawing.box("met1", xc - STRAP_WIDTH / 2, y1, xc + STRAP_WIDTH / 2, y2)
        drawing.box("via", xc - VIA / 2, via_y - VIA / 2, xc + VIA / 2, via_y + VIA / 2)

    # met2 buses across the whole row
    for net, yc in bus_y.items():
        y1, y2 = snap(yc - BUS_HEIGHT / 2), snap(yc + BUS_HEIGHT / 2)
        drawing.box("met2", 0, y1, diff_right, y2)
        drawing.pin("met2", net, 0, y1, diff_right, y2)

    # gate contact rows: A above the row, B and the dummies below
    offset = snap(max(reach + METAL_GAP + RULES["met1_mcon_enc"], finger_w / 2 + GATE_CONTACT_GAP))
    contact_y = {"A": snap(middle + offset), "B": snap(middle - offset - licon)}
    contact_y["dummy"] = contact_y["B"]
    poly_enc = RULES["licon_poly_enc"]
    endcap = RULES["poly_endcap"]
    for index, role in enumerate(gates):
        x1 = gate_x[index]
        x2 = snap(x1 + length)
        xc = gate_centres[index]
        y = contact_y[role]
        if role == "A":
            drawing.box("poly", x1, -endcap, x2, y + licon + poly_enc)
        else:
            drawing.box("poly", x1, y - poly_enc, x2, finger_w + endcap)
        drawing.box("licon", xc - half_licon, y, xc + half_licon, y + licon)

    # npc over each contact row
    npc = RULES["npc_licon_enc"]
    for side, members in (("A", ("A",)), ("B", ("B", "dummy"))):
        xs = [gate_centres[i] for i, role in enumerate(gates) if role in members]
        y = contact_y[side]
        drawing.box("npc", xs[0] - half_licon - npc, y - npc, xs[-1] + half_licon + npc, y + licon + npc)

    # gate buses over every unit gate, so GA and GB carry the same metal
    xs = [gate_centres[i] for i, name in enumerate(gates) if name != "dummy"]
    for role in ("A", "B"):
        y = contact_y[role]
        x1 = snap(xs[0] - half_licon - li_enc)
        x2 = snap(xs[-1] + half_licon + li_enc)
        drawing.box("li", x1, y - li_enc, x2, y + licon + li_enc)
        cut_row(drawing, "mcon", mcon, RULES["mcon_space"], y + half_licon, x1, x2, 0)
        side = RULES["met1_mcon_enc"]
        drawing.box("met1", 0, y - side, diff_right, y + licon + side)
        drawing.pin("met1", f"G{role}", 0, y - side, diff_right, y + licon + side)

    # ring around the row
    edge = snap(offset + licon + max(poly_enc, li_enc) + RING_CLEARANCE)
    inner = (-SIDE_CLEARANCE, snap(middle - edge), snap(diff_right + SIDE_CLEARANCE), snap(middle + edge))

    # dummy gates to the ring on li
    y = contact_y["dummy"]
    left, right = gate_centres[0], gate_centres[-1]
    drawing.box("li", inner[0] - 0.1, y - li_enc, left + half_licon + li_enc, y + licon + li_enc)
    drawing.box("li", right - half_licon - li_enc, y - li_enc, inner[2] + 0.1, y + licon + li_enc)

    width = rings.RING_WIDTH
    if spec.polarity == "n":
        rings.ptap_ring(drawing, *inner)
        drawing.pin("met1", "VSS", inner[0] - width + 0.06, inner[1] - width + 0.06,
                    inner[2] + width - 0.06, inner[1] - 0.06)
    else:
        # n-well over the devices and the inner ring
        grow = RULES["nwell_ntap_enc"]
        drawing.box("nwell", inner[0] - width - grow, inner[1] - width - grow,
                    inner[2] + width + grow, inner[3] + width + grow)
        _, outer_inner = rings.double_ring(drawing, *inner)
        drawing.pin("met1", "VIN", inner[0] - width + 0.06, inner[1] - width + 0.06,
                    inner[2] + width - 0.06, inner[1] - 0.06)
        x1, y1, x2, y2 = outer_inner
        drawing.pin("met1", "VSS", x1 - width + 0.06, y1 - width + 0.06, x2 + width - 0.06, y1 - 0.06)
    return drawing


def build(spec):
    """Return a fresh layout with the pair cell, and its netlist."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    drawing = draw(layout, spec)
    return layout, drawing, netlist(spec)

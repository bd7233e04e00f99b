# Unit-cell current mirror

from dataclasses import dataclass

import klayout.db as kdb

from verdrop.layout import RULES, Drawing, cut_column, snap
from verdrop.primitives import rings

DEVICES = {
    "nfet_01v8_lvt": {"polarity": "n", "min_w": 0.42, "min_l": 0.15, "lvt": True},
    "pfet_01v8_lvt": {"polarity": "p", "min_w": 0.42, "min_l": 0.35, "lvt": True},
    "pfet_01v8": {"polarity": "p", "min_w": 0.42, "min_l": 0.15, "lvt": False},
}

FINGERS_PER_UNIT = 2
SD_WIDTH = 0.36
END_WIDTH = 0.40
GATE_CONTACT_GAP = 0.30
BUS_GAP = 0.20
BUS_HEIGHT = 0.30
SIDE_CLEARANCE = 0.50
BOTTOM_CLEARANCE = 0.75


@dataclass(frozen=True)
class MirrorSpec:
    """One diode unit and n output units of the same W/L in one row."""

    name: str
    device: str
    w: float
    l: float
    n: int

    def check(self):
        if self.device not in DEVICES:
            raise ValueError(f"{self.name}: unknown device {self.device!r}")
        limits = DEVICES[self.device]
        finger_w = self.w / FINGERS_PER_UNIT
        if finger_w < limits["min_w"] - 1e-9:
            raise ValueError(f"{self.name}: finger width {finger_w} um is below {limits['min_w']} um")
        if self.l < limits["min_l"] - 1e-9:
            raise ValueError(f"{self.name}: L = {self.l} um is below {limits['min_l']} um")
        if self.l < RULES["licon"] + 2 * RULES["licon_poly_enc"]:
            raise ValueError(f"{self.name}: L = {self.l} um is too short for a gate contact on the finger")
        if self.n < 1:
            raise ValueError(f"{self.name}: needs at least one output unit")
        if snap(finger_w) != finger_w or snap(self.l) != self.l:
            raise ValueError(f"{self.name}: W/2 and L must lie on the 5 nm grid")

    @property
    def polarity(self):
        return DEVICES[self.device]["polarity"]

    @property
    def rail(self):
        return "VSS" if self.polarity == "n" else "VIN"

    @property
    def ports(self):
        return ["IN", "OUT", "VIN", "VSS"] if self.polarity == "p" else ["IN", "OUT", "VSS"]

    def unit_order(self):
        """Unit roles along the row: the diode sits in the middle."""
        left = self.n // 2
        return ["out"] * left + ["diode"] + ["out"] * (self.n - left)

    def gates(self):
        """Gate roles along the row, dummies at both ends."""
        roles = ["dummy"]
        for role in self.unit_order():
            roles += [role] * FINGERS_PER_UNIT
        return roles + ["dummy"]

    def regions(self):
        """Nets of the diffusion regions between and beside the gates."""
        nets = [self.rail, self.rail]
        for role in self.unit_order():
            nets += ["IN" if role == "diode" else "OUT", self.rail]
        return nets + [self.rail]


def netlist(spec):
    """SPICE subcircuit of the mirror, one line a finger."""
    spec.check()
    model = f"sky130_fd_pr__{spec.device}"
    finger_w = snap(spec.w / FINGERS_PER_UNIT)
    rail = spec.rail
    lines = [f".subckt {spec.name} {' '.join(spec.ports)}"]
    regions = spec.regions()
    for index, role in enumerate(spec.gates()):
        left, right = regions[index], regions[index + 1]
        if role == "dummy":
            drain, gate, source = rail, rail, rail
            name = f"XDUM{index}"
        else:
            drain = left if left != rail else right
            gate, source = "IN", rail
            name = f"X{'DIODE' if role == 'diode' else 'OUT'}{index}"
        lines.append(f"{name} {drain} {gate} {source} {rail} {model} w={finger_w} l={spec.l}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def draw(layout, spec):
    """Draw the mirror into a new cell of layout; returns the Drawing."""
    spec.check()
    drawing = Drawing(layout, spec.name)
    finger_w = snap(spec.w / FINGERS_PER_UNIT)
    length = spec.l
    gates = spec.gates()
    regions = spec.regions()
    rail = spec.rail
    licon = RULES["licon"]
    half_licon = licon / 2
    mcon = RULES["mcon"]

    # x positions of gates and region centres
    gate_x = []
    centres = []
    x = 0.0
    for index in range(len(regions)):
        width = END_WIDTH if index in (0, len(regions) - 1) else SD_WIDTH
        if index == 0:
            centres.append(snap(END_WIDTH - SD_WIDTH / 2))
        elif index == len(regions) - 1:
            centres.append(snap(x + SD_WIDTH / 2))
        else:
            centres.append(snap(x + width / 2))
        x = snap(x + width)
        if index < len(gates):
            gate_x.append(x)
            x = snap(x + length)
    diff_right = x

    # diffusion, implant and threshold layers
    drawing.box("diff", 0, 0, diff_right, finger_w)
    implant = RULES["implant_enc"]
    drawing.box("nsdm" if spec.polarity == "n" else "psdm",
                -implant, -implant, diff_right + implant, finger_w + implant)
    if DEVICES[spec.device]["lvt"]:
        lvt = RULES["lvtn_gate_enc"]
        drawing.box("lvtn", -lvt, -lvt, diff_right + lvt, finger_w + lvt)

    # levels above the diffusion
    gate_licon_y = snap(finger_w + GATE_CONTACT_GAP)
    bus_y1 = snap(gate_licon_y - RULES["li_licon_enc_end"])
    bus_y2 = snap(gate_licon_y + licon + RULES["li_licon_enc_end"])
    out_bus_y1 = snap(bus_y2 + BUS_GAP)
    out_bus_y2 = snap(out_bus_y1 + BUS_HEIGHT)
    dummy_licon_y = snap(-GATE_CONTACT_GAP - licon)
    rail_bar_y2 = snap(dummy_licon_y + licon + RULES["li_licon_enc_end"])
    ring_y1 = -BOTTOM_CLEARANCE

    # gate fingers and their contacts
    unit_x = [gate_x[i] for i, role in enumerate(gates) if role != "dummy"]
    for index, role in enumerate(gates):
        x1 = gate_x[index]
        x2 = snap(x1 + length)
        xc = snap((x1 + x2) / 2)
        if role == "dummy":
            drawing.box("poly", x1, dummy_licon_y - RULES["licon_poly_enc"], x2,
                        finger_w + RULES["poly_endcap"])
            drawing.box("licon", xc - half_licon, dummy_licon_y, xc + half_licon, dummy_licon_y + licon)
        else:
            drawing.box("poly", x1, -RULES["poly_endcap"], x2,
                        gate_licon_y + licon + RULES["licon_poly_enc"])
            drawing.box("licon", xc - half_licon, gate_licon_y, xc + half_licon, gate_licon_y + licon)

    npc = RULES["npc_licon_enc"]
    first = snap(unit_x[0] + length / 2)
    last = snap(unit_x[-1] + length / 2)
    drawing.box("npc", first - half_licon - npc, gate_licon_y - npc,
                last + half_licon + npc, gate_licon_y + licon + npc)
    dummy_centres = [snap(gate_x[0] + length / 2), snap(gate_x[-1] + length / 2)]
    drawing.box("npc", dummy_centres[0] - half_licon - npc, dummy_licon_y - npc,
                dummy_centres[1] + half_licon + npc, dummy_licon_y + licon + npc)

    # gate bus on li
    enc = RULES["li_licon_enc_end"]
    drawing.box("li", first - half_licon - enc, bus_y1, last + half_licon + enc, bus_y2)

    # rail bar on li below the row, joined to the ring
    drawing.box("li", centres[0] - half_licon, ring_y1, centres[-1] + half_licon, rail_bar_y2)

    # diffusion contacts and their straps
    margin = RULES["licon_diff_enc_end"]
    for index, net in enumerate(regions):
        xc = centres[index]
        ys = cut_column(drawing, "licon", licon, RULES["licon_space"], xc, 0, finger_w, margin)
        li_y1 = snap(ys[0] - half_licon - enc)
        li_y2 = snap(ys[-1] + half_licon + enc)
        if net == rail:
            drawing.box("li", xc - half_licon, ring_y1, xc + half_licon, li_y2)
            continue
        if net == "IN":
            drawing.box("li", xc - half_licon, li_y1, xc + half_licon, bus_y2)
            top = snap(bus_y2)
        else:
            drawing.box("li", xc - half_licon, li_y1, xc + half_licon, li_y2)
            top = out_bus_y2
        cuts = cut_column(drawing, "mcon", mcon, RULES["mcon_space"], xc,
                          ys[0] - half_licon, ys[-1] + half_licon, 0)
        side = RULES["met1_mcon_enc"]
        bottom = snap(cuts[0] - mcon / 2 - RULES["met1_mcon_enc_end"])
        drawing.box("met1", xc - mcon / 2 - side, bottom, xc + mcon / 2 + side, top)
        if net == "IN":
            drawing.pin("met1", "IN", xc - mcon / 2 - side, bottom, xc + mcon / 2 + side, top)

    # output bus on met1
    out_centres = [centres[i] for i, net in enumerate(regions) if net == "OUT"]
    bus_x1 = snap(out_centres[0] - mcon / 2 - RULES["met1_mcon_enc"])
    bus_x2 = snap(out_centres[-1] + mcon / 2 + RULES["met1_mcon_enc"])
    drawing.box("met1", bus_x1, out_bus_y1, bus_x2, out_bus_y2)
    drawing.pin("met1", "OUT", bus_x1, out_bus_y1, bus_x2, out_bus_y2)

    # rings
    side = SIDE_CLEARANCE
    top = snap(out_bus_y2 + 0.2)
    inner = (-side, ring_y1, snap(diff_right + side), top)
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
    """Return a fresh layout with the mirror cell, and its netlist."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    drawing = draw(layout, spec)
    return layout, drawing, netlist(spec)

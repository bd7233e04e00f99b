# Native NMOS pass array

from dataclasses import dataclass

import klayout.db as kdb

from verdrop.layout import RULES, Drawing, cut_column, cut_row, snap
from verdrop.primitives import rings

MODEL = "sky130_fd_pr__nfet_03v3_nvt"
PORTS = ["VIN", "P", "VOUT", "VSS"]

# Bins of the kit's model: 0.5 <= L < 0.908 um, W up to 101 um
MIN_L = 0.5
MAX_L = 0.9
MAX_W = 100.0
# Below 4 um the two bus halves over the row get too narrow for 5 mA
MIN_W = 4.0
MAX_FINGERS = 40

SD_WIDTH = 0.36
END_WIDTH = 0.40
STRAP_WIDTH = 0.26
GATE_CONTACT_GAP = 0.30
DUMMY_CONTACT_GAP = 0.22
SIDE_CLEARANCE = 0.55
BOTTOM_CLEARANCE = 0.70
TOP_CLEARANCE = 0.30
BUS_GAP = 0.30
THICK_OXIDE_ENC = 0.185
TIP_IMPLANT_ENC = 0.185
NATIVE_MARK_ENC = 0.10


@dataclass(frozen=True)
class PassSpec:
    """A row of native NMOS fingers between VIN and VOUT, with a dummy at each end."""

    name: str
    fingers: int
    w: float = 5.0
    l: float = 0.5

    def check(self):
        for key in ("w", "l"):
            value = getattr(self, key)
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise ValueError(f"{self.name}: {key} = {value!r} is not a length in um")
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool):
            raise ValueError(f"{self.name}: finger count {self.fingers!r} is not a whole number")
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError(f"{self.name}: needs an even finger count of at least 2, got {self.fingers}")
        if self.fingers > MAX_FINGERS:
            raise ValueError(f"{self.name}: {self.fingers} fingers exceed {MAX_FINGERS} in one row")
        if self.l < MIN_L - 1e-9:
            raise ValueError(f"{self.name}: L = {self.l} um is below the model's {MIN_L} um")
        if self.l > MAX_L + 1e-9:
            raise ValueError(f"{self.name}: L = {self.l} um is above the model's {MAX_L} um")
        if self.w < MIN_W - 1e-9:
            raise ValueError(f"{self.name}: W = {self.w} um is below {MIN_W} um")
        if self.w > MAX_W + 1e-9:
            raise ValueError(f"{self.name}: W = {self.w} um is above the model's {MAX_W} um")
        if snap(self.w) != self.w or snap(self.l) != self.l:
            raise ValueError(f"{self.name}: W and L must lie on the 5 nm grid")

    def gates(self):
        """Gate roles along the row."""
        return ["dummy"] + ["finger"] * self.fingers + ["dummy"]

    def regions(self):
        """Nets of the diffusion regions, outer dummy regions included."""
        inner = ["VOUT" if index % 2 == 0 else "VIN" for index in range(self.fingers + 1)]
        return ["VOUT"] + inner + ["VOUT"]


def netlist(spec):
    """SPICE subcircuit of the pass array, one line a finger."""
    spec.check()
    size = f"w={spec.w:g} l={spec.l:g}"
    lines = [f".subckt {spec.name} {' '.join(PORTS)}"]
    for index, role in enumerate(spec.gates()):
        if role == "dummy":
            lines.append(f"XDUM{index} VOUT VSS VOUT VSS {MODEL} {size}")
        else:
            lines.append(f"XF{index} VIN P VOUT VSS {MODEL} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def draw(layout, spec):
    """Draw the pass array into a new cell of layout; returns the Drawing."""
    spec.check()
    drawing = Drawing(layout, spec.name)
    width = spec.w
    length = spec.l
    gates = spec.gates()
    regions = spec.regions()
    licon = RULES["licon"]
    half_licon = licon / 2
    mcon = RULES["mcon"]
    via = RULES["via"]
    last = len(regions) - 1

    # place the gates and contact columns along x
    gate_x = []
    centres = []
    x = 0.0
    for index in range(len(regions)):
        if index == 0:
            centres.append(snap(END_WIDTH - SD_WIDTH / 2))
            x = END_WIDTH
        elif index == last:
            centres.append(snap(x + SD_WIDTH / 2))
            x = snap(x + END_WIDTH)
        else:
            centres.append(snap(x + SD_WIDTH / 2))
            x = snap(x + SD_WIDTH)
        if index < len(gates):
            gate_x.append(x)
            x = snap(x + length)
    diff_right = x

    # draw the diffusion and the native thick-oxide stack
    drawing.box("diff", 0, 0, diff_right, width)
    implant = RULES["implant_enc"]
    drawing.box("nsdm", -implant, -implant, diff_right + implant, width + implant)
    lvt = RULES["lvtn_gate_enc"]
    drawing.box("lvtn", -lvt, -lvt, diff_right + lvt, width + lvt)
    tip = TIP_IMPLANT_ENC
    drawing.box("hvntm", -tip, -tip, diff_right + tip, width + tip)
    mark = NATIVE_MARK_ENC
    for x1 in gate_x:
        drawing.box("nvt", x1 - mark, -mark, x1 + length + mark, width + mark)

    # set the heights of contacts, buses and ring
    gate_licon_y = snap(width + GATE_CONTACT_GAP)
    gate_bus_y1 = snap(gate_licon_y - RULES["li_licon_enc_end"])
    gate_bus_y2 = snap(gate_licon_y + licon + RULES["li_licon_enc_end"])
    dummy_licon_y = snap(-DUMMY_CONTACT_GAP - licon)
    ring_x1 = -SIDE_CLEARANCE
    ring_x2 = snap(diff_right + SIDE_CLEARANCE)
    ring_y1 = -BOTTOM_CLEARANCE
    ring_y2 = snap(gate_bus_y2 + TOP_CLEARANCE)
    split = snap(width / 2)
    vout_bus = (ring_x1, ring_y1, ring_x2, snap(split - BUS_GAP / 2))

    # draw the gate fingers and their contacts
    poly_enc = RULES["licon_poly_enc"]
    npc = RULES["npc_licon_enc"]
    finger_centres = []
    for index, role in enumerate(gates):
        x1 = gate_x[index]
        xc = snap(x1 + length / 2)
        if role == "dummy":
            drawing.box("poly", x1, dummy_licon_y - poly_enc, x1 + length, width + RULES["poly_endcap"])
            drawing.box("licon", xc - half_licon, dummy_licon_y, xc + half_licon, dummy_licon_y + licon)
            drawing.box("npc", xc - half_licon - npc, dummy_licon_y - npc,
                        xc + half_licon + npc, dummy_licon_y + licon + npc)
            # tie the dummy gate to the ring on li
            drawing.box("li", xc - half_licon, ring_y1, xc + half_licon,
                        dummy_licon_y + licon + RULES["li_licon_enc_end"])
        else:
            finger_centres.append(xc)
            drawing.box("poly", x1, -RULES["poly_endcap"], x1 + length, gate_licon_y + licon + poly_enc)
            drawing.box("licon", xc - half_licon, gate_licon_y, xc + half_licon, gate_licon_y + licon)
    drawing.box("npc", finger_centres[0] - half_licon - npc, gate_licon_y - npc,
                finger_centres[-1] + half_licon + npc, gate_licon_y + licon + npc)

    # run the gate bus on li and met1 out to the P pad at the left end
    gate_bus_x1 = snap(ring_x1 + 0.2)
    gate_bus_x2 = snap(finger_centres[-1] + half_licon + RULES["li_licon_enc_end"])
    gate_bus = (gate_bus_x1, gate_bus_y1, gate_bus_x2, gate_bus_y2)
    drawing.box("li", *gate_bus)
    drawing.box("met1", *gate_bus)
    gate_bus_yc = snap((gate_bus_y1 + gate_bus_y2) / 2)
    cut_row(drawing, "mcon", mcon, RULES["mcon_space"], gate_bus_yc, gate_bus_x1, gate_bus_x2,
            RULES["met1_mcon_enc_end"])

    # strap every region and drop vias to its bus
    strap_half = STRAP_WIDTH / 2
    first_vin = centres[regions.index("VIN")]
    vin_bus = (snap(first_vin - strap_half - 0.1), snap(split + BUS_GAP / 2), ring_x2, ring_y2)
    for index, net in enumerate(regions):
        xc = centres[index]
        ys = cut_column(drawing, "licon", licon, RULES["licon_space"], xc, 0, width,
                        RULES["licon_diff_enc_end"])
        drawing.box("li", xc - half_licon, ys[0] - half_licon - RULES["li_licon_enc_end"],
                    xc + half_licon, ys[-1] + half_licon + RULES["li_licon_enc_end"])
        cuts = cut_column(drawing, "mcon", mcon, RULES["mcon_space"], xc,
                          ys[0] - half_licon, ys[-1] + half_licon, 0)
        strap_y1 = snap(cuts[0] - mcon / 2 - RULES["met1_mcon_enc_end"])
        strap_y2 = snap(cuts[-1] + mcon / 2 + RULES["met1_mcon_enc_end"])
        drawing.box("met1", xc - strap_half, strap_y1, xc + strap_half, strap_y2)
        bus = vin_bus if net == "VIN" else vout_bus
        cut_column(drawing, "via", via, RULES["via_space"], xc, max(strap_y1, bus[1]),
                   min(strap_y2, bus[3]), RULES["met1_via_enc_end"])

    # Buses on met2. For 40 fingers at 5 mA and 0.125 ohm/sq, with the current spread evenly,
    # VOUT is 36.1 um by 3.05 um (1.48 ohm end to end, 3.7 mV) and VIN is 32.7 um by 3.20 um
    # (1.28 ohm, 3.2 mV).
    drawing.box("met2", *vout_bus)
    drawing.pin("met2", "VOUT", *vout_bus)
    drawing.box("met2", *vin_bus)
    drawing.pin("met2", "VIN", *vin_bus)
    gate_pad = (ring_x1, vin_bus[1], snap(vin_bus[0] - BUS_GAP), ring_y2)
    drawing.box("met2", *gate_pad)
    drawing.pin("met2", "P", *gate_pad)
    cut_row(drawing, "via", via, RULES["via_space"], gate_bus_yc, gate_bus_x1, gate_pad[2],
            RULES["met1_via_enc_end"])

    # wrap the row in a p-tap ring, thick oxide over all
    ring_width = rings.RING_WIDTH
    outer = rings.ptap_ring(drawing, ring_x1, ring_y1, ring_x2, ring_y2)
    drawing.pin("met1", "VSS", ring_x1 - ring_width + 0.06, ring_y1 - ring_width + 0.06,
                ring_x2 + ring_width - 0.06, ring_y1 - 0.06)
    grow = THICK_OXIDE_ENC
    drawing.box("hvi", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return drawing


def build(spec):
    """Return a fresh layout with the pass array cell, and its netlist."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    drawing = draw(layout, spec)
    return layout, drawing, netlist(spec)

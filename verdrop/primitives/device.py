# Single-transistor row

from dataclasses import dataclass
from numbers import Real

import klayout.db as kdb

from verdrop.layout import RULES, Drawing, cut_column, cut_row, snap
from verdrop.primitives import rings

DEVICES = {
    "nfet_01v8_lvt": {"polarity": "n", "min_l": 0.15, "lvt": True},
    "nfet_01v8": {"polarity": "n", "min_l": 0.15, "lvt": False},
    "pfet_01v8_lvt": {"polarity": "p", "min_l": 0.35, "lvt": True},
    "pfet_01v8": {"polarity": "p", "min_l": 0.15, "lvt": False},
}

# The combined model library has no bin past L = 20 um (20.5 um finds no model), so a
# longer finger would sign off and then fail in every simulation.
MIN_W = 0.42
MAX_W = 100.0
MAX_L = 20.0

# Dummies copy the finger length up to 1 um. A longer dummy only adds area, because the end
# finger sees its neighbour's edge and spacing, not its length.
DUMMY_MAX_L = 1.0

SD_WIDTH = 0.36
END_WIDTH = 0.40
STRAP_WIDTH = 0.23
METAL_GAP = 0.15
BUS_HEIGHT = 0.40
PIN_LENGTH = 0.60
DUMMY_CONTACT_GAP = 0.30
SIDE_CLEARANCE = 0.50
HEAD_WIDTH = RULES["licon"] + 2 * RULES["licon_poly_enc"]
RING_METAL_INSET = snap((rings.RING_WIDTH - RULES["mcon"] - 2 * RULES["met1_mcon_enc_end"]) / 2)
PAD_WIDTH = 0.40


def number(value):
    """Format a size as the netlist writes it (1.0 as 1, 0.50 as 0.5)."""
    return f"{value:g}"


def on_grid(value):
    return abs(snap(value) - value) < 1e-9


@dataclass(frozen=True)
class DeviceSpec:
    """A row of parallel fingers of one device, with a shorted dummy at each end."""

    name: str
    device: str
    w: float
    l: float
    fingers: int

    def check(self):
        if self.device not in DEVICES:
            raise ValueError(f"{self.name}: unknown device {self.device!r}")
        for field in ("w", "l"):
            value = getattr(self, field)
            if isinstance(value, bool) or not isinstance(value, Real) or not value > 0:
                raise ValueError(f"{self.name}: {field} must be a positive number of um, not {value!r}")
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"{self.name}: fingers must be a whole number of at least 1, "
                             f"not {self.fingers!r}")
        if self.w < MIN_W - 1e-9:
            raise ValueError(f"{self.name}: finger width {self.w:g} um is below {MIN_W} um")
        if self.w > MAX_W + 1e-9:
            raise ValueError(f"{self.name}: finger width {self.w:g} um is above the model's {MAX_W:g} um")
        min_l = DEVICES[self.device]["min_l"]
        if self.l < min_l - 1e-9:
            raise ValueError(f"{self.name}: L = {self.l:g} um is below {min_l} um")
        if self.l > MAX_L + 1e-9:
            raise ValueError(f"{self.name}: L = {self.l:g} um is above the model's {MAX_L:g} um")
        if not on_grid(self.w) or not on_grid(self.l):
            raise ValueError(f"{self.name}: W and L must lie on the 5 nm grid")

    @property
    def polarity(self):
        return DEVICES[self.device]["polarity"]

    @property
    def body(self):
        """The ring net under the fingers: body and dummy gates."""
        return "VSS" if self.polarity == "n" else "W"

    @property
    def ports(self):
        return ["D", "G", "S", "W", "VSS"] if self.polarity == "p" else ["D", "G", "S", "VSS"]

    @property
    def dummy_l(self):
        return min(self.l, DUMMY_MAX_L)

    def gates(self):
        """Gate roles along the row."""
        return ["dummy"] + ["finger"] * self.fingers + ["dummy"]

    def regions(self):
        """Nets of the diffusion regions, the shorted outer ones included."""
        inner = ["S" if index % 2 == 0 else "D" for index in range(self.fingers + 1)]
        return [inner[0]] + inner + [inner[-1]]


def netlist(spec):
    """SPICE subcircuit of the row, one line a finger."""
    spec.check()
    model = f"sky130_fd_pr__{spec.device}"
    body = spec.body
    regions = spec.regions()
    lines = [f".subckt {spec.name} {' '.join(spec.ports)}"]
    for index, role in enumerate(spec.gates()):
        if role == "dummy":
            net = regions[index]
            size = f"w={number(spec.w)} l={number(spec.dummy_l)}"
            lines.append(f"XDUM{index} {net} {body} {net} {body} {model} {size}")
        else:
            left, right = regions[index], regions[index + 1]
            drain, source = (left, right) if left == "D" else (right, left)
            size = f"w={number(spec.w)} l={number(spec.l)}"
            lines.append(f"X{index} {drain} G {source} {body} {model} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def _row_positions(spec):
    """Left edges and lengths of the gates, centres of the regions and the diffusion's right edge."""
    gates = spec.gates()
    count = len(gates) + 1
    gate_x = []
    lengths = []
    centres = []
    x = 0.0
    for index in range(count):
        if index == 0:
            centres.append(snap(END_WIDTH - SD_WIDTH / 2))
            x = END_WIDTH
        elif index == count - 1:
            centres.append(snap(x + SD_WIDTH / 2))
            x = snap(x + END_WIDTH)
        else:
            centres.append(snap(x + SD_WIDTH / 2))
            x = snap(x + SD_WIDTH)
        if index < len(gates):
            length = spec.dummy_l if gates[index] == "dummy" else spec.l
            gate_x.append(x)
            lengths.append(length)
            x = snap(x + length)
    return gate_x, lengths, centres, x


def draw(layout, spec):
    """Draw the row into a new cell of layout; returns the Drawing."""
    spec.check()
    drawing = Drawing(layout, spec.name)
    width = spec.w
    gates = spec.gates()
    regions = spec.regions()
    licon = RULES["licon"]
    half_licon = licon / 2
    mcon = RULES["mcon"]
    li_enc = RULES["li_licon_enc_end"]
    poly_enc = RULES["licon_poly_enc"]
    npc = RULES["npc_licon_enc"]
    gate_x, lengths, centres, diff_right = _row_positions(spec)
    gate_centres = [snap(x + length / 2) for x, length in zip(gate_x, lengths)]

    # draw diffusion, implant and threshold layers
    drawing.box("diff", 0, 0, diff_right, width)
    implant = RULES["implant_enc"]
    drawing.box("nsdm" if spec.polarity == "n" else "psdm",
                -implant, -implant, diff_right + implant, width + implant)
    if DEVICES[spec.device]["lvt"]:
        lvt = RULES["lvtn_gate_enc"]
        drawing.box("lvtn", -lvt, -lvt, diff_right + lvt, width + lvt)

    # set the bus levels: source below the row, drain and gate above it
    source_bus = (0, snap(-METAL_GAP - BUS_HEIGHT), diff_right, -METAL_GAP)
    drain_bus = (0, snap(width + METAL_GAP), diff_right, snap(width + METAL_GAP + BUS_HEIGHT))
    gate_bus = (0, snap(drain_bus[3] + METAL_GAP), diff_right, snap(drain_bus[3] + METAL_GAP + BUS_HEIGHT))
    ring_inset = METAL_GAP + RING_METAL_INSET
    inner = (-SIDE_CLEARANCE, snap(source_bus[1] - ring_inset),
             snap(diff_right + SIDE_CLEARANCE), snap(gate_bus[3] + ring_inset))

    # strap each region on li and met1 to its bus
    for index, net in enumerate(regions):
        xc = centres[index]
        ys = cut_column(drawing, "licon", licon, RULES["licon_space"], xc, 0, width,
                        RULES["licon_diff_enc_end"])
        drawing.box("li", xc - half_licon, ys[0] - half_licon - li_enc,
                    xc + half_licon, ys[-1] + half_licon + li_enc)
        cuts = cut_column(drawing, "mcon", mcon, RULES["mcon_space"], xc,
                          ys[0] - half_licon, ys[-1] + half_licon, 0)
        strap_y1 = snap(cuts[0] - mcon / 2 - RULES["met1_mcon_enc_end"])
        strap_y2 = snap(cuts[-1] + mcon / 2 + RULES["met1_mcon_enc_end"])
        if net == "S":
            strap_y1 = source_bus[1]
        else:
            strap_y2 = drain_bus[3]
        drawing.box("met1", xc - STRAP_WIDTH / 2, strap_y1, xc + STRAP_WIDTH / 2, strap_y2)
    for bus in (source_bus, drain_bus, gate_bus):
        drawing.box("met1", *bus)

    # draw the fingers up into the gate bar
    contact_y = snap((gate_bus[1] + gate_bus[3]) / 2 - half_licon)
    fingers = [index for index, role in enumerate(gates) if role == "finger"]
    for index in fingers:
        drawing.box("poly", gate_x[index], -RULES["poly_endcap"], gate_x[index] + lengths[index],
                    contact_y + licon + poly_enc)
    bar_x1 = gate_x[fingers[0]]
    bar_x2 = snap(gate_x[fingers[-1]] + lengths[fingers[-1]])
    if bar_x2 - bar_x1 < HEAD_WIDTH:
        middle = (bar_x1 + bar_x2) / 2
        bar_x1, bar_x2 = snap(middle - HEAD_WIDTH / 2), snap(middle + HEAD_WIDTH / 2)
    drawing.box("poly", bar_x1, contact_y - poly_enc, bar_x2, contact_y + licon + poly_enc)

    # contact the gate bar on li and met1
    xs = cut_row(drawing, "licon", licon, RULES["licon_space"], contact_y + half_licon,
                 bar_x1, bar_x2, poly_enc)
    drawing.box("npc", xs[0] - half_licon - npc, contact_y - npc,
                xs[-1] + half_licon + npc, contact_y + licon + npc)
    drawing.box("li", bar_x1, contact_y - li_enc, bar_x2, contact_y + licon + li_enc)
    cut_row(drawing, "mcon", mcon, RULES["mcon_space"], contact_y + half_licon, bar_x1, bar_x2, 0)

    # tie the dummy gates down to the ring on li
    dummy_y = snap(-DUMMY_CONTACT_GAP - licon)
    for index in (0, len(gates) - 1):
        x1 = gate_x[index]
        xc = gate_centres[index]
        drawing.box("poly", x1, dummy_y - poly_enc, x1 + lengths[index], width + RULES["poly_endcap"])
        if lengths[index] < HEAD_WIDTH:
            drawing.box("poly", xc - HEAD_WIDTH / 2, dummy_y - poly_enc,
                        xc + HEAD_WIDTH / 2, dummy_y + licon + poly_enc)
        drawing.box("licon", xc - half_licon, dummy_y, xc + half_licon, dummy_y + licon)
        drawing.box("npc", xc - half_licon - npc, dummy_y - npc, xc + half_licon + npc,
                    dummy_y + licon + npc)
        drawing.box("li", xc - half_licon, inner[1] - rings.RING_WIDTH / 2, xc + half_licon,
                    dummy_y + licon + li_enc)

    # label the row's ports where a via stack can land
    drawing.pin("met1", "S", 0, source_bus[1], PIN_LENGTH, source_bus[3])
    drawing.pin("met1", "G", 0, gate_bus[1], PIN_LENGTH, gate_bus[3])
    drawing.pin("met1", "D", snap(diff_right - PIN_LENGTH), drain_bus[1], diff_right, drain_bus[3])

    # wrap the row in its rings, with a pad on one side of each for the pin
    outer_edge = rings.RING_WIDTH - RING_METAL_INSET
    if spec.polarity == "n":
        rings.ptap_ring(drawing, *inner)
        _ring_pad(drawing, "VSS", inner, "left", outer_edge)
    else:
        _, outer_inner = rings.double_ring(drawing, *inner)
        _ring_pad(drawing, "W", inner, "right", outer_edge)
        _ring_pad(drawing, "VSS", outer_inner, "left", outer_edge)
    return drawing


def _ring_pad(drawing, net, inner, side, outer_edge):
    """Widen one side of a ring's met1 to a pin that a via stack can land on."""
    x1, y1, x2, y2 = inner
    bottom, top = snap(y1 - outer_edge), snap(y2 + outer_edge)
    if side == "left":
        box = (snap(x1 - outer_edge), bottom, snap(x1 - outer_edge + PAD_WIDTH), top)
    else:
        box = (snap(x2 + outer_edge - PAD_WIDTH), bottom, snap(x2 + outer_edge), top)
    drawing.box("met1", *box)
    drawing.pin("met1", net, *box)


def build(spec):
    """Return a fresh layout with the row cell, and its netlist."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    drawing = draw(layout, spec)
    return layout, drawing, netlist(spec)

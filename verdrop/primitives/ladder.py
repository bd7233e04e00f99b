# High-value poly resistor ladder

from dataclasses import dataclass

import klayout.db as kdb

from verdrop.layout import RULES, Drawing, cut_column, cut_row, snap
from verdrop.primitives import rings

# Kit widths of sky130_fd_pr__res_xhigh_po and the suffix of their fixed-width subcircuits
KIT_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
MIN_LENGTH = 0.5

# Terms of the kit's sky130_fd_pr__res_xhigh_po at tt and nominal resistance
SHEET = 2000.0
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
CROWDING = 0.0672
CROWDING_WIDTH = 0.69
HEAD_FACTOR = 188.2
HEAD_WIDTH = 1.41
TOLERANCE = 0.01

# Resistor geometry, in um
# Bars sit at the 0.21 um precision-resistor spacing of Magic's deck, closer than the
# kit's PCell draws them.  Magic takes 0.08 um of each body end as contact, so the head
# li reaches that far into the body.
HEAD = 2.08
SLOT_LENGTH = 2.0
SLOT_WIDTH = 0.19
SLOT_SPACE = 0.52
POLY_SLOT_ENC = 0.08
LI_BODY_OVERLAP = 0.08
RES_SPACE = 0.21
TAP_SPACE = 0.48
URPM_ENC = 0.2
NPC_ENC = 0.095

RAIL = "VSS"


def unit_resistance(length, width):
    """Nominal resistance of one segment by the kit's equation, heads included, in ohm."""
    weff = width - WIDTH_LOSS - CROWDING * max(CROWDING_WIDTH - width, 0.0)
    head = HEAD_FACTOR / (weff + HEAD_WIDTH)
    return SHEET * (length - LENGTH_LOSS) / weff + 2 * head


@dataclass(frozen=True)
class LadderSpec:
    """Identical vertical segments in series, a dummy at each end, inside a p-tap ring.

    taps holds (port, position) pairs in port order, where position counts the
    segments between the first end and the tap.  target is the end-to-end
    resistance in ohm that the nominal figure must meet within TOLERANCE.
    """

    name: str
    length: float
    width: float
    segments: int
    taps: tuple
    target: float | None = None

    def check(self):
        if self.width not in KIT_WIDTHS:
            widths = ", ".join(str(w) for w in KIT_WIDTHS)
            raise ValueError(f"{self.name}: width {self.width} um is not a kit width ({widths})")
        if self.length < MIN_LENGTH - 1e-9:
            raise ValueError(f"{self.name}: length {self.length} um is below {MIN_LENGTH} um")
        if snap(self.length) != self.length:
            raise ValueError(f"{self.name}: length must lie on the 5 nm grid")
        if not isinstance(self.segments, int) or self.segments < 1:
            raise ValueError(f"{self.name}: needs at least one segment, not {self.segments!r}")
        self.check_taps()
        if self.target is not None:
            error = self.resistance() / self.target - 1
            if abs(error) > TOLERANCE:
                raise ValueError(f"{self.name}: nominal {self.resistance():.0f} ohm is {100 * error:+.2f}% "
                                 f"off the target {self.target:.0f} ohm")

    def check_taps(self):
        if not isinstance(self.taps, (tuple, list)) or not all(
                isinstance(tap, (tuple, list)) and len(tap) == 2 for tap in self.taps):
            raise ValueError(f"{self.name}: taps must be (port, position) pairs, not {self.taps!r}")
        if len(self.taps) < 2:
            raise ValueError(f"{self.name}: taps must name both ends")
        names = [name for name, _ in self.taps]
        positions = [position for _, position in self.taps]
        if len(set(names)) != len(names) or not all(isinstance(n, str) and n for n in names):
            raise ValueError(f"{self.name}: tap names must be distinct and not empty")
        for name, position in self.taps:
            if not isinstance(position, int) or position < 0:
                raise ValueError(f"{self.name}: tap {name} at {position!r} is not a segment count")
            if position > self.segments:
                raise ValueError(f"{self.name}: tap {name} at {position} lies beyond the "
                                 f"{self.segments} segments")
        if positions[0] != 0 or positions[-1] != self.segments:
            raise ValueError(f"{self.name}: the first tap must be at 0 and the last at {self.segments}")
        if sorted(positions) != positions or len(set(positions)) != len(positions):
            raise ValueError(f"{self.name}: taps must run in order along the ladder, one at each place")
        if RAIL in names[1:-1]:
            raise ValueError(f"{self.name}: {RAIL} is the ring net and can only be an end")

    @property
    def model(self):
        return f"sky130_fd_pr__res_xhigh_po_{KIT_WIDTHS[self.width]}"

    @property
    def ports(self):
        names = [name for name, _ in self.taps]
        return names if RAIL in names else names + [RAIL]

    def unit(self):
        return unit_resistance(self.length, self.width)

    def resistance(self, start=0, stop=None):
        """Nominal resistance between two positions, the whole ladder by default."""
        stop = self.segments if stop is None else stop
        return (stop - start) * self.unit()

    def node(self, position):
        for name, place in self.taps:
            if place == position:
                return name
        return f"n{position}"


# The unit is 99.99 kOhm, 7376 ohm per um of l - 0.0592 um plus two heads of 111.9 ohm
UNIT_LENGTH = 13.585


def netlist(spec):
    """SPICE subcircuit of the ladder, one line a segment."""
    spec.check()
    lines = [f".subckt {spec.name} {' '.join(spec.ports)}"]
    lines.append(f"XDUM0 {RAIL} {RAIL} {RAIL} {spec.model} l={spec.length}")
    for index in range(spec.segments):
        lines.append(f"XR{index} {spec.node(index)} {spec.node(index + 1)} {RAIL} {spec.model} "
                     f"l={spec.length}")
    lines.append(f"XDUM1 {RAIL} {RAIL} {RAIL} {spec.model} l={spec.length}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def draw(layout, spec):
    """Draw the ladder into a new cell of layout; returns the Drawing."""
    spec.check()
    drawing = Drawing(layout, spec.name)
    width = spec.width
    length = spec.length
    pitch = snap(width + RES_SPACE)
    bars = spec.segments + 2
    mcon = RULES["mcon"]

    # bar edges, heads, contact slots and the li over each head
    left = [snap(index * pitch) for index in range(bars)]
    right = [snap(x + width) for x in left]
    top = snap(length + HEAD)
    heads = {"bottom": (-HEAD, 0.0), "top": (length, top)}
    slots = {"bottom": (-SLOT_LENGTH, 0.0), "top": (length, snap(length + SLOT_LENGTH))}
    head_li = {"bottom": (-HEAD, LI_BODY_OVERLAP), "top": (snap(length - LI_BODY_OVERLAP), top)}

    # poly bars, body marker and head contacts
    for bar in range(bars):
        x1, x2 = left[bar], right[bar]
        drawing.box("poly", x1, -HEAD, x2, top)
        drawing.box("poly_res", x1, 0, x2, length)
        for end in heads:
            y1, y2 = slots[end]
            for xc in cut_row(drawing, "licon", SLOT_WIDTH, SLOT_SPACE, (y1 + y2) / 2, x1, x2, POLY_SLOT_ENC):
                drawing.box("licon", xc - SLOT_WIDTH / 2, y1, xc + SLOT_WIDTH / 2, y2)
            drawing.box("li", x1, head_li[end][0], x2, head_li[end][1])

    # marker and nitride cut layers over the whole row
    # Magic reads xhigh_po from URPM, where RPM would turn the bars into res_high_po.
    drawing.box("urpm", -URPM_ENC, -HEAD - URPM_ENC, right[-1] + URPM_ENC, top + URPM_ENC)
    drawing.box("npc", -NPC_ENC, -HEAD - NPC_ENC, right[-1] + NPC_ENC, top + NPC_ENC)

    # place of a node: the left bar of its link, at the bottom for odd positions
    def place(position):
        return max(position, 1), "bottom" if position % 2 else "top"

    inner = (-TAP_SPACE, -HEAD - TAP_SPACE, snap(right[-1] + TAP_SPACE), snap(top + TAP_SPACE))
    ring_width = rings.RING_WIDTH

    def to_ring(bar, end):
        if end == "top":
            drawing.box("li", left[bar], head_li[end][0], right[bar], inner[3] + ring_width / 2)
        else:
            drawing.box("li", left[bar], inner[1] - ring_width / 2, right[bar], head_li[end][1])

    # series links between neighbouring bars
    for position in range(1, spec.segments):
        bar, end = place(position)
        drawing.box("li", left[bar], head_li[end][0], right[bar + 1], head_li[end][1])

    # dummies, both heads on the ring
    for bar in (0, bars - 1):
        for end in heads:
            to_ring(bar, end)

    # taps: the rail end goes to the ring, every other port gets a met1 pin
    for name, position in spec.taps:
        bar, end = place(position)
        if name == RAIL:
            to_ring(bar, end)
            continue
        xc = snap((left[bar] + right[bar]) / 2)
        cuts = cut_column(drawing, "mcon", mcon, RULES["mcon_space"], xc, *slots[end], 0)
        side = snap(mcon / 2 + RULES["met1_mcon_enc"])
        pin_y1 = snap(cuts[0] - mcon / 2 - RULES["met1_mcon_enc_end"])
        pin_y2 = snap(cuts[-1] + mcon / 2 + RULES["met1_mcon_enc_end"])
        drawing.box("met1", xc - side, pin_y1, xc + side, pin_y2)
        drawing.pin("met1", name, xc - side, pin_y1, xc + side, pin_y2)

    # p-tap ring, with p+ implant over the ring and the whole row
    rings.ptap_ring(drawing, *inner)
    implant = RULES["implant_enc"]
    drawing.box("psdm", inner[0] - ring_width - implant, inner[1] - ring_width - implant,
                inner[2] + ring_width + implant, inner[3] + ring_width + implant)
    drawing.pin("met1", RAIL, inner[0] - ring_width + 0.06, inner[1] - ring_width + 0.06,
                inner[2] + ring_width - 0.06, inner[1] - 0.06)
    return drawing


def build(spec):
    """Return a fresh layout with the ladder cell, and its netlist."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    drawing = draw(layout, spec)
    return layout, drawing, netlist(spec)

# Guard rings

from verdrop.layout import RULES, cut_column, cut_row, snap

RING_WIDTH = 0.41
OUTER_RING_GAP = 0.35


def _strip(drawing, layer, x1, y1, x2, y2, width):
    """Draw a closed rectangular band of the given width around an inner box."""
    drawing.box(layer, x1 - width, y1 - width, x2 + width, y1)
    drawing.box(layer, x1 - width, y2, x2 + width, y2 + width)
    drawing.box(layer, x1 - width, y1, x1, y2)
    drawing.box(layer, x2, y1, x2 + width, y2)


def ring(drawing, kind, x1, y1, x2, y2, width=RING_WIDTH):
    """Draw a tap ring whose inner edge is the box (x1, y1, x2, y2).

    kind is "ptap" (p+ tap in the substrate) or "ntap" (n+ tap in an n-well).
    Returns the outer box of the ring, n-well included.
    """
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"unknown ring kind {kind!r}")
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    licon = RULES["licon"]
    mcon = RULES["mcon"]
    implant = RULES["implant_enc"]

    # tap, li and implant bands
    _strip(drawing, "tap", x1, y1, x2, y2, width)
    _strip(drawing, "li", x1, y1, x2, y2, width)
    implant_layer = "psdm" if kind == "ptap" else "nsdm"
    _strip(drawing, implant_layer, x1 + implant, y1 + implant, x2 - implant, y2 - implant,
           width + 2 * implant)

    # met1 band centred on the tap
    inset = (width - (mcon + 2 * RULES["met1_mcon_enc_end"])) / 2
    _strip(drawing, "met1", x1 - inset, y1 - inset, x2 + inset, y2 + inset, width - 2 * inset)

    # contacts on every side
    middle = width / 2
    margin_end = RULES["licon_tap_enc_end"]
    for y in (y1 - middle, y2 + middle):
        cut_row(drawing, "licon", licon, RULES["licon_space"], y, x1 - width, x2 + width, margin_end)
        cut_row(drawing, "mcon", mcon, RULES["mcon_space"], y, x1 - width, x2 + width, margin_end)
    for x in (x1 - middle, x2 + middle):
        cut_column(drawing, "licon", licon, RULES["licon_space"], x, y1, y2, 0.1)
        cut_column(drawing, "mcon", mcon, RULES["mcon_space"], x, y1, y2, 0.1)

    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    if kind == "ntap":
        grow = RULES["nwell_ntap_enc"]
        outer = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        drawing.box("nwell", *outer)
    return outer


def ptap_ring(drawing, x1, y1, x2, y2, width=RING_WIDTH):
    return ring(drawing, "ptap", x1, y1, x2, y2, width)


def nwell_ring(drawing, x1, y1, x2, y2, width=RING_WIDTH):
    """An n-tap ring on an n-well that covers the ring and everything inside it."""
    return ring(drawing, "ntap", x1, y1, x2, y2, width)


def double_ring(drawing, x1, y1, x2, y2, width=RING_WIDTH):
    """An n-well ring inside a p-tap ring, for PMOS devices.

    Returns the outer box and the box just inside the p-tap ring.
    """
    outer = nwell_ring(drawing, x1, y1, x2, y2, width)
    gap = OUTER_RING_GAP
    inner = (outer[0] - gap, outer[1] - gap, outer[2] + gap, outer[3] + gap)
    return ptap_ring(drawing, *inner, width), inner

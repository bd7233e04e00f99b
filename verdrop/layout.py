# SKY130 layers and drawing helpers

import math

import klayout.db as kdb

DBU = 0.001

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm2": (97, 44),
    "via4": (71, 44),
    "met5": (72, 20),
    "met5_label": (72, 5),
    "met5_pin": (72, 16),
    "poly_label": (66, 5),
    "poly_res": (66, 13),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "hvntm": (125, 20),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvi": (75, 20),
    "nvt": (81, 60),
    "prbndry": (235, 4),
}

# Design rules used by the generators, in um
RULES = {
    "licon": 0.17,
    "licon_space": 0.17,
    "licon_diff_enc": 0.04,
    "licon_diff_enc_end": 0.06,
    "licon_tap_enc_end": 0.12,
    "licon_poly_enc": 0.08,
    "licon_gate_space": 0.055,
    "poly_licon_diff_space": 0.19,
    "npc_licon_enc": 0.1,
    "li_licon_enc_end": 0.08,
    "mcon": 0.17,
    "mcon_space": 0.19,
    "met1_mcon_enc": 0.03,
    "met1_mcon_enc_end": 0.06,
    "via": 0.15,
    "via_space": 0.17,
    "met1_via_enc": 0.055,
    "met1_via_enc_end": 0.085,
    "met2_via_enc": 0.055,
    "met2_via_enc_end": 0.085,
    "poly_endcap": 0.13,
    "implant_enc": 0.125,
    "nwell_pdiff_enc": 0.18,
    "nwell_ntap_enc": 0.18,
    "lvtn_gate_enc": 0.18,
}


def um(value):
    """Round a length in um to database units."""
    return int(round(value / DBU))


def snap(value, grid=0.005):
    """Snap a length in um to the manufacturing grid."""
    return round(round(value / grid) * grid, 6)


class Drawing:
    """A klayout cell with helpers that take um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        shape = kdb.Box(um(x1), um(y1), um(x2), um(y2))
        self.cell.shapes(self.index[layer]).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(kdb.Text(text, kdb.Trans(um(x), um(y))))

    def pin(self, metal, text, x1, y1, x2, y2):
        """Draw a port: pin shape and label on the given metal."""
        self.box(metal + "_pin", x1, y1, x2, y2)
        self.label(metal + "_label", text, (x1 + x2) / 2, (y1 + y2) / 2)

    def region(self, layer):
        return kdb.Region(self.cell.begin_shapes_rec(self.index[layer])).merged()

    def bbox(self):
        box = self.cell.bbox()
        return box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU


def contact_positions(start, stop, size, space, margin, grid=0.005):
    """Centres of a row of square cuts that fit between start and stop."""
    # Count in whole grid steps, so that rounding never brings two cuts closer than the rule.
    low = math.ceil(round((start + margin + size / 2) / grid, 6))
    high = math.floor(round((stop - margin - size / 2) / grid, 6))
    pitch = round((size + space) / grid)
    if high < low:
        return []
    count = (high - low) // pitch + 1
    first = low + (high - low - (count - 1) * pitch) // 2
    return [snap((first + index * pitch) * grid) for index in range(count)]


def cut_column(drawing, layer, size, space, x_center, y1, y2, margin):
    """Draw a vertical column of cuts centred on x_center; returns their centres."""
    centres = contact_positions(y1, y2, size, space, margin)
    for y in centres:
        drawing.box(layer, x_center - size / 2, y - size / 2, x_center + size / 2, y + size / 2)
    return centres


def cut_row(drawing, layer, size, space, y_center, x1, x2, margin):
    """Draw a horizontal row of cuts centred on y_center; returns their centres."""
    centres = contact_positions(x1, x2, size, space, margin)
    for x in centres:
        drawing.box(layer, x - size / 2, y_center - size / 2, x + size / 2, y_center + size / 2)
    return centres


def write_gds(layout, path):
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    layout.write(str(path), options)

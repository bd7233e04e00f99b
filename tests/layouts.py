# Layout fixtures for the rule tests

import klayout.db as kdb

from verdrop import cells
from verdrop.layout import DBU, LAYERS, write_gds
from verdrop.primitives import mirror


def spec(polarity):
    return next(s for s in cells.MIRRORS if s.polarity == polarity)


def fresh(polarity):
    """A mirror layout built in memory, and its top cell."""
    layout, drawing, _ = mirror.build(spec(polarity))
    return layout, drawing.cell


def fresh_named(name):
    """Any cell of the project built in memory, and its top cell."""
    module, spec = next((m, s) for m, s in cells.generated() if s.name == name)
    layout, drawing, _ = module.build(spec)
    return layout, drawing.cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    return [] if index is None else list(cell.shapes(index).each())


def remove(layout, cell, layer, keep=None, inside=None):
    """Delete the shapes of a layer whose box lies inside a box given in um."""
    index = layout.find_layer(*LAYERS[layer])
    removed = 0
    for shape in list(cell.shapes(index).each()):
        box = shape.bbox()
        x1, y1, x2, y2 = inside
        area = kdb.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))
        if area.contains(box.p1) and area.contains(box.p2):
            cell.shapes(index).erase(shape)
            removed += 1
    return removed


def save(layout, path):
    write_gds(layout, path)
    return path

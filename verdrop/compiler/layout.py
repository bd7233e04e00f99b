# Tiled and routed layout of a block

from dataclasses import dataclass

import klayout.db as kdb

from verdrop.layout import DBU, LAYERS, um

# Tile grid, in um
COLUMN_GAP = 1.5
ROW_GAP = 1.5
EDGE_REACH = 1.0

# Routing on met3 stubs and met4 tracks, in um
PAD = 0.40
VIA = {"via": 0.15, "via2": 0.20, "via3": 0.20}
VIA_SPACE = {"via": 0.17, "via2": 0.20, "via3": 0.20}
# least enclosure of each via by the metal below and above it, across and along the stub
ENCLOSURE = {"via": (0.085, 0.055), "via2": (0.085, 0.04), "via3": (0.09, 0.065)}
# half sizes of the pad on each pin layer: met1 under via, met2 under via2
PAD_HALF = {"met1": (0.16, 0.13), "met2": (0.185, 0.14)}
SPACE = {"met1": 0.14, "met2": 0.14, "met3": 0.30, "met4": 0.30}
# Metal wider than 3 um, as on the pass array's buses and the MIM plates, needs more room
WIDE = 3.0
WIDE_SPACE = {"met1": 0.28, "met2": 0.28, "met3": 0.40, "met4": 0.40}
# Magic's spacing from a MIM plate to unrelated met3
MIM_KEEP_OUT = 1.34
STUB_WIDTH = 0.40
# least stub length, for the 0.24 um2 least area of met3
STUB_LEAST = 0.60
TRACK_WIDTH = 0.40
TRACK_SPACE = 0.30
TRACK_STEP = 0.10
# met4 tracks stay this far from a tile that draws met4, such as a MIM
TRACK_KEEP_OUT = 0.5
SEARCH_STEP = 0.05
# least overlap of a pad that hangs outward over the edge of its pin
OVERLAP = 0.05
# met2 jogs to a free column, the shortest first
JOG_FIRST = 0.4
JOG_STEPS = 30


class RoutingError(Exception):
    """A pin that the router cannot reach."""


@dataclass
class Pin:
    group: str
    port: str
    layer: str
    polygon: kdb.Polygon
    net: str = ""


@dataclass
class Tile:
    group: object
    cell: kdb.Cell
    pins: list
    box: kdb.Box


def box_um(x1, y1, x2, y2):
    return kdb.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def read_pins(layout, cell, ports):
    """Each port's pin polygon, found from its label and the merged metal under it."""
    pins = {}
    for metal in ("met1", "met2", "met3", "met4"):
        label = layout.find_layer(*LAYERS[f"{metal}_label"])
        shapes = layout.find_layer(*LAYERS[metal])
        if label is None or shapes is None:
            continue
        region = kdb.Region(cell.begin_shapes_rec(shapes)).merged()
        for text in cell.shapes(label).each():
            if not text.is_text() or text.text.string not in ports:
                continue
            point = text.text.trans.disp
            probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            hits = [polygon for polygon in region.each() if not (kdb.Region(polygon) & probe).is_empty()]
            if hits:
                pins.setdefault(text.text.string, Pin("", text.text.string, metal, hits[0]))
    missing = [port for port in ports if port not in pins]
    if missing:
        raise RoutingError(f"{cell.name}: no labelled pin for {', '.join(missing)}")
    return pins


def strip_labels(layout, cell):
    """Remove a tile's labels, so that only the block's ports are named in the flat layout."""
    for metal in ("li", "met1", "met2", "met3", "met4", "met5"):
        index = layout.find_layer(*LAYERS[f"{metal}_label"]) if f"{metal}_label" in LAYERS else None
        if index is None:
            continue
        for shape in list(cell.shapes(index).each()):
            if shape.is_text():
                cell.shapes(index).erase(shape)


class Obstacles:
    """Metal shapes of one layer in 5 um buckets, each with its part wider than 3 um."""

    BUCKET = 5000

    def __init__(self):
        self.items = []
        self.buckets = {}

    def keys(self, box):
        for ix in range(box.left // self.BUCKET, box.right // self.BUCKET + 1):
            for iy in range(box.bottom // self.BUCKET, box.top // self.BUCKET + 1):
                yield ix, iy

    def add(self, polygon):
        region = kdb.Region(polygon)
        half = um(WIDE / 2)
        wide = region.sized(-half).sized(half) & region
        index = len(self.items)
        self.items.append((polygon.bbox(), region, wide))
        for key in self.keys(polygon.bbox()):
            self.buckets.setdefault(key, []).append(index)

    def near(self, box):
        found = set()
        for key in self.keys(box):
            found.update(self.buckets.get(key, ()))
        return [self.items[index] for index in sorted(found)]


class Router:
    """Met3 stubs from every pin to one met4 track of its net, over the tiles."""

    def __init__(self, layout, cell, widths):
        self.layout = layout
        self.cell = cell
        self.widths = widths
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.placed_met3 = []
        self.tile_metal = {name: Obstacles() for name in ("met1", "met2", "met3", "met4")}
        self.keep_out = kdb.Region()

    def add_tile_metal(self, tile, trans):
        for name in self.tile_metal:
            index = self.layout.find_layer(*LAYERS[name])
            if index is not None:
                region = kdb.Region(tile.cell.begin_shapes_rec(index)).transformed(trans).merged()
                for polygon in region.each():
                    self.tile_metal[name].add(polygon)

        # no routing metal near a MIM plate
        for name in ("capm", "capm2"):
            index = self.layout.find_layer(*LAYERS[name])
            if index is not None:
                plates = kdb.Region(tile.cell.begin_shapes_rec(index)).transformed(trans)
                self.keep_out.insert(plates.sized(um(MIM_KEEP_OUT)))
        self.keep_out.merge()

    def draw(self, layer, box):
        self.cell.shapes(self.index[layer]).insert(box)

    def via_array(self, via, box):
        """Fill a box with cuts of one via layer, each enclosed by the via's margins."""
        size = VIA[via]
        pitch = size + VIA_SPACE[via]
        margin_x, margin_y = (um(value) for value in ENCLOSURE[via])
        columns = max(1, int(((box.width() - 2 * margin_x) * DBU - size) / pitch + 1e-9) + 1)
        rows = max(1, int(((box.height() - 2 * margin_y) * DBU - size) / pitch + 1e-9) + 1)
        span_x = um(size + (columns - 1) * pitch)
        span_y = um(size + (rows - 1) * pitch)
        x0 = box.left + (box.width() - span_x) // 2
        y0 = box.bottom + (box.height() - span_y) // 2
        x0 -= x0 % 5
        y0 -= y0 % 5
        for column in range(columns):
            for row in range(rows):
                x = x0 + um(column * pitch)
                y = y0 + um(row * pitch)
                self.draw(via, kdb.Box(x, y, x + um(size), y + um(size)))

    def clear(self, layer, box, own):
        """True when box keeps its spacing from every shape of layer that is not the pin's own."""
        grown = box.enlarged(um(SPACE[layer]), um(SPACE[layer]))
        grown_wide = box.enlarged(um(WIDE_SPACE[layer]), um(WIDE_SPACE[layer]))
        for bbox, region, wide in self.tile_metal[layer].near(grown_wide):
            if not bbox.overlaps(grown_wide) and not bbox.touches(grown_wide):
                continue
            if own is not None and bbox.overlaps(own.bbox()):
                region = region - own
                wide = wide - own
            if not (region & kdb.Region(grown)).is_empty() or not (wide & kdb.Region(grown_wide)).is_empty():
                return False
        return True

    def met3_clear(self, box, net):
        """Stubs keep the met3 spacing from each other, of any net, and the MIM keep-out."""
        if not self.clear("met3", box, None):
            return False
        if not (kdb.Region(box) & self.keep_out).is_empty():
            return False
        grown = box.enlarged(um(SPACE["met3"]), um(SPACE["met3"]))
        return not any(grown.overlaps(other) for other, _ in self.placed_met3)

    def pads(self, pin, x, y, half):
        """The metal boxes of the via stack on a pin, by layer, around (x, y)."""
        if pin.layer == "met4":
            side = max(half, um(PAD / 2))
            return {"met4": kdb.Box(x - side, y - um(PAD / 2), x + side, y + um(PAD / 2))}
        boxes = {}
        for layer in (["met1", "met2"] if pin.layer == "met1" else ["met2"]):
            half_x, half_y = (um(value) for value in PAD_HALF[layer])
            half_x = max(half_x, half)
            boxes[layer] = kdb.Box(x - half_x, y - half_y, x + half_x, y + half_y)
        if pin.layer == "met1":
            boxes["met2"] = boxes["met2"] + boxes["met1"]
        return boxes

    def land(self, pin, track_y, width):
        """Pick a landing pad on the pin and a clear met3 stub to the track; draw both."""
        polygon = pin.polygon
        bbox = polygon.bbox()
        own = kdb.Region(polygon)
        half = um(width / 2) if width > STUB_WIDTH else 0
        pad_half = um(PAD_HALF[pin.layer][1]) if pin.layer in PAD_HALF else um(PAD / 2)
        up = track_y > bbox.center().y
        step = um(SEARCH_STEP)
        centre = bbox.center().x

        # pads may hang over the pin's edge, so narrow straps and ring sides can be reached
        places = []
        for x in sorted(range(bbox.left, bbox.right + 1, step), key=lambda x: abs(x - centre)):
            x -= x % 5
            column = own & kdb.Region(kdb.Box(x - 1, bbox.bottom, x + 1, bbox.top))
            if column.is_empty():
                continue
            pieces = sorted(column.each(), key=lambda p: p.bbox().top if up else -p.bbox().bottom)
            piece = pieces[-1].bbox()
            inner = piece.top - pad_half if up else piece.bottom + pad_half
            if piece.height() < 2 * pad_half:
                inner = piece.center().y
            above = piece.top + pad_half - um(OVERLAP)
            below = piece.bottom - pad_half + um(OVERLAP)
            for y in (inner, above, below) if up else (inner, below, above):
                places.append((x, y - y % 5))

        # straight up or down first, then with a met2 jog to a free column
        jogs = [0]
        if pin.layer in ("met1", "met2"):
            for steps in range(JOG_STEPS):
                jogs += [um(JOG_FIRST + steps * SEARCH_STEP * 2), -um(JOG_FIRST + steps * SEARCH_STEP * 2)]
        for jog in jogs:
            for x, y in places:
                if self.try_pad(pin, own, x, y, half, track_y, jog):
                    return x + jog
        raise RoutingError(f"{pin.group}.{pin.port} (net {pin.net}): no clear landing on its "
                           f"{pin.layer} pin toward the track")

    def try_pad(self, pin, own, x, y, half, track_y, jog=0):
        """Draw the via stack, an optional met2 jog and the stub at one place if all are clear."""
        pads = self.pads(pin, x, y, half)
        if jog:
            moved = self.pads(Pin(pin.group, pin.port, "met2", pin.polygon), x + jog, y, half)["met2"]
            pads["met2"] = pads.get("met2", moved) + moved
        column = x + jog

        # keep the added metal clear of the tile's other nets
        for layer, pad in pads.items():
            if not self.clear(layer, pad, own if layer == pin.layer else None):
                return False
        stub_half = max(half, um(STUB_WIDTH / 2))
        end_half = um(PAD / 2)
        stub = kdb.Box(column - stub_half, min(y, track_y) - end_half, column + stub_half,
                       max(y, track_y) + end_half)
        short = um(STUB_LEAST) - stub.height()
        if short > 0:
            stub = stub.enlarged(0, (short + 9) // 10 * 5)
        if not self.met3_clear(stub, pin.net):
            return False

        # draw the via stack, the stub and its end on the track
        for layer, pad in pads.items():
            self.draw(layer, pad)
            if layer in self.tile_metal:
                self.tile_metal[layer].add(kdb.Polygon(pad))
        if pin.layer == "met1":
            self.via_array("via", self.pads(pin, x, y, half)["met1"])
        if pin.layer in ("met1", "met2"):
            self.via_array("via2", self.pads(Pin(pin.group, pin.port, "met2", pin.polygon), column, y, half)["met2"])
        if pin.layer == "met4":
            self.via_array("via3", pads["met4"])
        self.draw("met3", stub)
        self.via_array("via3", kdb.Box(column - stub_half, track_y - end_half, column + stub_half,
                                       track_y + end_half))
        self.placed_met3.append((stub, pin.net))
        return True


def track_order(routed, widths):
    """Wide nets first, then the nets that span the most pins."""
    return sorted(routed, key=lambda net: (net not in widths, -len(routed[net]), net))


def build_block(layout, description, tiles, connection, top=None):
    """Place the tiles and route every net into a new cell; returns the cell."""
    name = top.name if top else description.name
    cell = layout.create_cell(name)
    router = Router(layout, cell, description.widths)
    width_of = lambda net: description.widths.get(net, TRACK_WIDTH)

    # rows are packed from the left in column order, so a wide tile only widens its own row
    rows = 1 + max(tile.group.place[1] for tile in tiles)
    row_height = [0] * rows
    tile_x = {}
    for row in range(rows):
        x = 0
        for tile in sorted((t for t in tiles if t.group.place[1] == row), key=lambda t: t.group.place[0]):
            tile_x[tile.group.name] = x
            x += tile.box.width() + um(COLUMN_GAP)
            row_height[row] = max(row_height[row], tile.box.height())
    row_y = [0]
    for row in range(rows - 1):
        row_y.append(row_y[-1] + row_height[row] + um(ROW_GAP))
    height = row_y[-1] + row_height[-1]

    # place the tiles; met4 tracks keep off any tile that draws met4 of its own
    track_keep_out = kdb.Region()
    met4 = layout.find_layer(*LAYERS["met4"])
    for tile in tiles:
        row = tile.group.place[1]
        shift = kdb.Trans(tile_x[tile.group.name] - tile.box.left, row_y[row] - tile.box.bottom)
        cell.insert(kdb.CellInstArray(tile.cell.cell_index(), shift))
        router.add_tile_metal(tile, shift)
        for pin in tile.pins:
            pin.placed = pin.polygon.transformed(shift)
        if met4 is not None and not tile.cell.bbox_per_layer(met4).empty():
            track_keep_out.insert(tile.box.transformed(shift).enlarged(um(TRACK_KEEP_OUT), um(TRACK_KEEP_OUT)))

    # nets and their pins
    pins_of = {}
    for tile in tiles:
        for pin in tile.pins:
            pin.net = connection[tile.group.name][pin.port]
            pins_of.setdefault(pin.net, []).append((tile, pin))
    routed = {net: pins for net, pins in pins_of.items() if len(pins) > 1 or net in description.ports}

    # one met4 track a net over the tiles, as near the middle of its pins as it fits
    left = -um(EDGE_REACH)
    reach = um(JOG_FIRST + JOG_STEPS * SEARCH_STEP * 2 + PAD)
    placed_tracks = []
    track_y = {}
    for net in track_order(routed, description.widths):
        boxes = [pin.placed.bbox() for _, pin in routed[net]]
        x1 = left if net in description.ports else min(box.left for box in boxes) - reach
        x2 = max(box.right for box in boxes) + reach
        middle = sorted(box.center().y for box in boxes)[len(boxes) // 2]
        half = um(width_of(net) / 2)
        space = um(TRACK_SPACE)
        step = um(TRACK_STEP)
        for k in range(2 * height // step + 2):
            y = middle + (k + 1) // 2 * step * (1 if k % 2 else -1)
            y -= y % 5
            box = kdb.Box(x1, y - half, x2, y + half)
            grown = box.enlarged(space, space)
            if any(grown.overlaps(other) for other in placed_tracks):
                continue
            if not (kdb.Region(box) & track_keep_out).is_empty():
                continue
            break
        else:
            raise RoutingError(f"net {net}: no free row for its track")
        placed_tracks.append(box)
        track_y[net] = y

    # stubs, least flexible pins first, then the tracks
    xs_of = {}
    order = sorted(((tile, pin) for net in routed for tile, pin in routed[net]),
                   key=lambda item: item[1].placed.bbox().width())
    for tile, pin in order:
        placed = Pin(pin.group or tile.group.name, pin.port, pin.layer, pin.placed, pin.net)
        x = router.land(placed, track_y[pin.net], width_of(pin.net) if pin.net in description.widths
                        else STUB_WIDTH)
        xs_of.setdefault(pin.net, []).append(x)
    for net, xs in xs_of.items():
        half = um(width_of(net) / 2)
        end = um(max(PAD, width_of(net)) / 2)
        x1 = left if net in description.ports else min(xs) - end
        router.draw("met4", kdb.Box(x1, track_y[net] - half, max(xs) + end, track_y[net] + half))

    # ports at the left edge, and joins of a top cell
    joined = top.join if top else {}
    labelled = [port for port in description.ports if port not in joined]
    for port in labelled:
        half = um(width_of(port) / 2)
        pin = kdb.Box(left, track_y[port] - half, left + um(EDGE_REACH), track_y[port] + half)
        router.draw("met4_pin", pin)
        cell.shapes(router.index["met4_label"]).insert(kdb.Text(port, kdb.Trans(pin.center().x, pin.center().y)))
    for offset, (source, target) in enumerate(joined.items()):
        x = left - um(1.5 + 1.2 * offset)
        for net in (source, target):
            half = um(width_of(net) / 2)
            router.draw("met4", kdb.Box(x - um(PAD / 2), track_y[net] - half, left, track_y[net] + half))
            router.via_array("via3", kdb.Box(x - um(PAD / 2), track_y[net] - um(PAD / 2),
                                             x + um(PAD / 2), track_y[net] + um(PAD / 2)))
        y1, y2 = sorted((track_y[source], track_y[target]))
        router.draw("met3", kdb.Box(x - um(PAD / 2), y1 - um(PAD / 2), x + um(PAD / 2), y2 + um(PAD / 2)))
    return cell

# Guard-ring and dummy rules

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from verdrop.layout import DBU, LAYERS


class LayoutError(Exception):
    """The layout could not be read or holds nothing to check."""


@dataclass(frozen=True)
class Finding:
    cell: str
    rule: str
    message: str
    box: tuple

    def __str__(self):
        x1, y1, x2, y2 = self.box
        return f"{self.cell}: {self.rule}: {self.message} at ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})"


def _box_um(box):
    return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


class CellLayers:
    """Flattened, merged layers of one top cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._cache = {}

    def __getitem__(self, name):
        if name not in self._cache:
            index = self.layout.find_layer(*LAYERS[name])
            if index is None:
                region = kdb.Region()
            else:
                region = kdb.Region(self.cell.begin_shapes_rec(index)).merged()
            self._cache[name] = region
        return self._cache[name]


def _holes(polygon):
    """The holes of a polygon, as polygons."""
    return [kdb.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def _enclosing_hole(region, box):
    """The polygon of region that has a hole around box, or None."""
    target = kdb.Region(box)
    for polygon in region.each():
        for hole in _holes(polygon):
            if (target - kdb.Region(hole)).is_empty():
                return polygon
    return None


def _ring_sides(polygon):
    """Four side bands of a ring polygon: left, right, bottom, top."""
    outer = polygon.bbox()
    inner = kdb.Region()
    for hole in _holes(polygon):
        inner.insert(hole)
    hole_box = inner.bbox()
    return {
        "left": kdb.Box(outer.left, hole_box.bottom, hole_box.left, hole_box.top),
        "right": kdb.Box(hole_box.right, hole_box.bottom, outer.right, hole_box.top),
        "bottom": kdb.Box(outer.left, outer.bottom, outer.right, hole_box.bottom),
        "top": kdb.Box(outer.left, hole_box.top, outer.right, outer.top),
    }


def _gap(region, box):
    """Where the ring around box is missing, or box itself when there is no ring at all."""
    outline = kdb.Region()
    for polygon in region.each():
        if polygon.bbox().contains(box.center()):
            outline.insert(polygon)
    if outline.is_empty():
        return box
    pieces = list(outline.decompose_trapezoids_to_region().each())
    width = min(min(p.bbox().width(), p.bbox().height()) for p in pieces)
    hull = outline.bbox()
    frame = kdb.Region(hull) - kdb.Region(hull.enlarged(-width, -width))
    missing = frame - outline
    return missing.bbox() if not missing.is_empty() else hull


class CellCheck:
    """Rings and dummies of one top cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = CellLayers(layout, cell)
        self.findings = []
        self._netlist = None

    def add(self, rule, message, box):
        self.findings.append(Finding(self.cell.name, rule, message, _box_um(box)))

    # device gates by polarity
    def gates(self):
        gate = self.layers["poly"] & self.layers["diff"]
        nfet = gate & self.layers["nsdm"]
        pfet = gate & self.layers["psdm"]
        return list(nfet.each()), list(pfet.each())

    def resistors(self):
        """Bodies of poly resistors: poly under the resistor marker."""
        return list((self.layers["poly"] & self.layers["poly_res"]).each())

    def capacitors(self):
        return list((self.layers["capm"] | self.layers["capm2"]).each())

    def taps(self, kind):
        implant = "psdm" if kind == "ptap" else "nsdm"
        return self.layers["tap"] & self.layers[implant]

    def check_rings(self):
        nfets, pfets = self.gates()
        substrate = nfets + self.resistors() + self.capacitors()
        if not substrate and not pfets:
            self.add("devices", "no transistor, resistor or capacitor found", self.cell.bbox())
            return
        seen = []
        for kind, gates in (("ptap", substrate), ("ntap", pfets)):
            taps = self.taps(kind)
            open_gaps = {}
            for gate in gates:
                ring = _enclosing_hole(taps, gate.bbox())
                if ring is None:
                    gap = _gap(taps, gate.bbox())
                    open_gaps[gap] = open_gaps.get(gap, 0) + 1
                    continue
                if ring not in seen:
                    seen.append(ring)
                    self.check_ring_levels(kind, ring, gate.bbox())
            for gap, count in open_gaps.items():
                self.add(f"ring.{kind}", f"{count} devices are not inside a closed {kind} ring; gap near", gap)
        for well in self.layers["nwell"].each():
            ring = _enclosing_hole(self.taps("ptap"), well.bbox())
            if ring is None:
                self.add("ring.ptap", "n-well is not inside a closed ptap ring; gap near",
                         _gap(self.taps("ptap"), well.bbox()))
            elif ring not in seen:
                seen.append(ring)
                self.check_ring_levels("ptap", ring, well.bbox())

        # check every other closed ring too, even one around no device
        for kind in ("ptap", "ntap"):
            for ring in self.taps(kind).each():
                if ring.holes() and ring not in seen:
                    seen.append(ring)
                    hole = kdb.Region()
                    for polygon in _holes(ring):
                        hole.insert(polygon)
                    self.check_ring_levels(kind, ring, hole.bbox().enlarged(-1, -1))

    def check_ring_levels(self, kind, ring, inside):
        """A closed tap ring must also be closed in li and met1 and contacted on every side."""
        for layer in ("li", "met1"):
            over = self.layers[layer] & kdb.Region(ring)
            if _enclosing_hole(over, inside) is None:
                self.add(f"ring.{kind}.{layer}", f"{layer} over the {kind} ring is not closed; gap near",
                         _gap(over, inside))
        for side, band in _ring_sides(ring).items():
            for cut in ("licon", "mcon"):
                if (self.layers[cut] & kdb.Region(band)).is_empty():
                    self.add(f"ring.{kind}.{cut}", f"no {cut} on the {side} side of the {kind} ring", band)

    # connectivity for the dummy rule
    def netlist(self):
        if self._netlist is None:
            l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.cell, []))
            regions = {}
            for name in ("poly", "diff", "tap", "licon", "li", "mcon", "met1", "via", "met2"):
                index = self.layout.find_layer(*LAYERS[name])
                regions[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
            source_drain = regions["diff"] - regions["poly"]
            l2n.register(source_drain, "source_drain")
            body_index = self.layout.find_layer(*LAYERS["poly_res"])
            if body_index is not None:
                regions["poly"] = regions["poly"] - l2n.make_layer(body_index, "poly_res")
                l2n.register(regions["poly"], "poly_wire")
            chain = [("poly", "licon"), ("licon", "li"), ("li", "mcon"), ("mcon", "met1"),
                     ("met1", "via"), ("via", "met2"), ("tap", "licon")]
            for name in ("poly", "tap", "licon", "li", "mcon", "met1", "via", "met2"):
                l2n.connect(regions[name])
            l2n.connect(source_drain)
            l2n.connect(source_drain, regions["licon"])
            for lower, upper in chain:
                l2n.connect(regions[lower], regions[upper])
            l2n.extract_netlist()
            self._netlist = (l2n, regions, source_drain)
        return self._netlist

    def net_at(self, layer, point):
        l2n, regions, source_drain = self.netlist()
        region = source_drain if layer == "source_drain" else regions[layer]
        net = l2n.probe_net(region, kdb.DPoint(point[0] * DBU, point[1] * DBU))
        return None if net is None else net.cluster_id

    def tap_nets(self):
        return {self.net_at("tap", (p.bbox().center().x, p.bbox().center().y)) for p in self._tap_samples()}

    def is_dummy(self, gate, vertical):
        """A dummy's source and drain are one net, and its gate is tied to a tap."""
        box = gate.bbox()
        step = 10
        if vertical:
            sides = [(box.left - step, box.center().y), (box.right + step, box.center().y)]
        else:
            sides = [(box.center().x, box.bottom - step), (box.center().x, box.top + step)]
        gate_net = self.net_at("poly", (box.center().x, box.center().y))
        ends = {self.net_at("source_drain", point) for point in sides}
        if gate_net is None or None in ends or len(ends) != 1:
            return False
        return gate_net in self.tap_nets()

    def is_dummy_resistor(self, body):
        """A dummy resistor has both ends on one net, and that net is a tap's."""
        box = body.bbox()
        step = 10
        if box.height() >= box.width():
            ends = [(box.center().x, box.bottom - step), (box.center().x, box.top + step)]
        else:
            ends = [(box.left - step, box.center().y), (box.right + step, box.center().y)]
        nets = {self.net_at("poly", point) for point in ends}
        return None not in nets and len(nets) == 1 and nets <= self.tap_nets()

    def _tap_samples(self):
        """One point on every tap polygon, found on a small box inside it."""
        samples = []
        for polygon in self.layers["tap"].each():
            for piece in kdb.Region(polygon).decompose_trapezoids_to_region().each():
                samples.append(piece)
                break
        return samples

    def check_dummies(self):
        gate_region = self.layers["poly"] & self.layers["diff"]
        for row in self.layers["diff"].each():
            gates = list((gate_region & kdb.Region(row)).each())
            if not gates:
                continue
            row_box = row.bbox()
            vertical = row_box.width() >= row_box.height()
            gates.sort(key=lambda g: g.bbox().center().x if vertical else g.bbox().center().y)
            ends = [("first", gates[0])]
            if len(gates) > 1:
                ends.append(("last", gates[-1]))
            else:
                ends.append(("last", gates[0]))
            for end, gate in ends:
                if not self.is_dummy(gate, vertical):
                    self.add("dummy", f"the {end} gate of the row is not a dummy tied to its rail", gate.bbox())

    def check_resistor_dummies(self):
        """Resistor bodies of one length side by side form a row; both of its ends must be dummies."""
        rows = {}
        for body in self.resistors():
            box = body.bbox()
            vertical = box.height() >= box.width()
            key = (vertical, box.bottom, box.top) if vertical else (vertical, box.left, box.right)
            rows.setdefault(key, []).append(body)
        for (vertical, _, _), bodies in rows.items():
            bodies.sort(key=lambda b: b.bbox().center().x if vertical else b.bbox().center().y)
            for end, body in (("first", bodies[0]), ("last", bodies[-1])):
                if not self.is_dummy_resistor(body):
                    self.add("dummy.resistor",
                             f"the {end} resistor of the row is not a dummy with both ends on a tap", body.bbox())

    def run(self):
        self.check_rings()
        self.check_dummies()
        self.check_resistor_dummies()
        return self.findings


def read(path):
    """Read a GDS file; raise LayoutError if it is missing, unreadable or empty."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable: {str(error).splitlines()[0]}") from error
    tops = [cell for cell in layout.top_cells() if not cell.bbox().empty()]
    if not tops:
        raise LayoutError(f"{path}: holds no cell with shapes")
    return layout, tops


def check_file(path):
    """Findings of every top cell of one GDS file."""
    layout, tops = read(path)
    findings = []
    for cell in tops:
        findings += CellCheck(layout, cell).run()
    return findings, [cell.name for cell in tops]

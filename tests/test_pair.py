# Tests of the common-centroid pair generator

import klayout.db as kdb
import pytest

from verdrop.layout import DBU, LAYERS
from verdrop.cells import PAIRS
from verdrop.primitives.pair import PairSpec, build, netlist

WIRING = ("poly", "licon", "li", "mcon", "met1", "via", "met2")


def connectivity(layout, cell):
    """Nets of the drawn wiring, named by the port labels on met1 and met2."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(layout.find_layer(*LAYERS[name]), name) for name in WIRING}
    for name in WIRING:
        l2n.connect(regions[name])
    for lower, upper in zip(WIRING, WIRING[1:]):
        l2n.connect(regions[lower], regions[upper])
    for metal in ("met1", "met2"):
        texts = l2n.make_text_layer(layout.find_layer(*LAYERS[f"{metal}_label"]), f"{metal}_label")
        l2n.connect(regions[metal], texts)
    l2n.extract_netlist()
    return l2n, regions


def drawn_gates(layout, cell):
    """Gate areas (poly over diffusion), left to right."""
    poly = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["poly"])))
    diff = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["diff"])))
    return sorted((poly & diff).each(), key=lambda gate: gate.bbox().center().x)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def labels(layout, cell):
    found = set()
    for layer in ("met1_label", "met2_label"):
        index = layout.find_layer(*LAYERS[layer])
        found |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    return found


def centroids(layout, cell):
    """Mean x in um of the gates on each gate net, read from the drawn connections."""
    l2n, regions = connectivity(layout, cell)
    positions = {}
    for gate in drawn_gates(layout, cell):
        centre = gate.bbox().center()
        net = l2n.probe_net(regions["poly"], kdb.DPoint(centre.x * DBU, centre.y * DBU))
        assert net is not None, f"gate at x = {centre.x * DBU:.3f} um is on no net"
        positions.setdefault(net.name, []).append(centre.x * DBU)
    return {name: (len(xs), sum(xs) / len(xs)) for name, xs in positions.items()}


@pytest.mark.parametrize("spec", PAIRS, ids=lambda spec: spec.name)
def test_layout_and_netlist_agree(spec):
    layout, drawing, text = build(spec)
    gates = drawn_gates(layout, drawing.cell)
    lines = devices(text)
    print(f"{spec.name}: {len(gates)} gates drawn, {len(lines)} devices written")
    assert len(gates) == len(lines) == 2 * 2 * spec.units + 2
    assert text.splitlines()[0] == f".subckt {spec.name} {' '.join(spec.ports)}"
    assert "m=" not in text
    assert labels(layout, drawing.cell) == set(spec.ports)


@pytest.mark.parametrize("spec", PAIRS, ids=lambda spec: spec.name)
def test_centroids_coincide(spec):
    layout, drawing, text = build(spec)
    found = centroids(layout, drawing.cell)
    (count_a, x_a), (count_b, x_b) = found["GA"], found["GB"]
    print(f"{spec.name}: A {count_a} fingers at x = {x_a:.4f} um, B {count_b} fingers at x = {x_b:.4f} um")
    assert count_a == count_b == 2 * spec.units
    assert abs(x_a - x_b) < 0.001
    assert found[spec.rail][0] == 2

    # check the row order against the netlist
    drawn = [gate.bbox().center().x * DBU for gate in drawn_gates(layout, drawing.cell)]
    written = [fields[2] for fields in devices(text)]
    for net in ("GA", "GB"):
        xs = [x for x, gate in zip(drawn, written) if gate == net]
        assert abs(sum(xs) / len(xs) - found[net][1]) < 0.001


def test_longer_row_stays_common_centroid():
    spec = PairSpec("probe", "nfet_01v8_lvt", 1.0, 1.0, units=4)
    layout, drawing, text = build(spec)
    order = "".join(fields[0][1] for fields in devices(text) if not fields[0].startswith("XDUM"))
    found = centroids(layout, drawing.cell)
    print(f"four units a device: {order}, A at {found['GA'][1]:.4f} um, B at {found['GB'][1]:.4f} um")
    assert order == "AABBBBAAAABBBBAA"
    assert found["GA"][0] == found["GB"][0] == 8
    assert abs(found["GA"][1] - found["GB"][1]) < 0.001


@pytest.mark.parametrize("spec", PAIRS, ids=lambda spec: spec.name)
def test_dummies_close_the_row(spec):
    lines = devices(netlist(spec))
    dummies = [fields for fields in lines if fields[0].startswith("XDUM")]
    print(f"{spec.name}: dummies {[fields[0] for fields in dummies]}")
    assert [lines[0], lines[-1]] == dummies
    for fields in dummies:
        assert fields[1:5] == ["S", spec.rail, "S", spec.rail]


@pytest.mark.parametrize("spec", PAIRS, ids=lambda spec: spec.name)
def test_a_and_b_carry_equal_metal(spec):
    layout, drawing, _ = build(spec)
    l2n, regions = connectivity(layout, drawing.cell)
    circuit = l2n.netlist().circuit_by_name(spec.name)
    names = sorted(net.name for net in circuit.each_net() if net.name)
    print(f"{spec.name}: labelled nets {names}")
    assert names == sorted(spec.ports)
    for first, second in (("DA", "DB"), ("GA", "GB")):
        area = {}
        for name in (first, second):
            net = circuit.net_by_name(name)
            area[name] = [round(l2n.shapes_of_net(net, regions[layer], True).area() * DBU * DBU, 6)
                          for layer in ("poly", "li", "met1", "met2")]
        print(f"{spec.name}: poly, li, met1, met2 area of {first} {area[first]} and {second} {area[second]} um2")
        assert area[first] == area[second]


@pytest.mark.parametrize("device, w, l, units, message", [
    ("nfet_nokit", 1.0, 1.0, 2, "unknown device"),
    ("pfet_01v8_lvt", 2.0, 0.345, 2, "below 0.35"),
    ("nfet_01v8_lvt", 0.83, 1.0, 2, "finger width 0.415"),
    ("pfet_01v8_lvt", 0.83, 0.5, 2, "finger width 0.415"),
    ("nfet_01v8_lvt", 1.0, 0.325, 2, "too short for a gate contact"),
    ("nfet_01v8_lvt", 1.0, 1.003, 2, "grid"),
    ("nfet_01v8_lvt", 1.0, 1.0, 3, "even number"),
    ("nfet_01v8_lvt", 1.0, 1.0, 0, "even number"),
    ("nfet_01v8_lvt", None, 1.0, 2, "positive number"),
    ("nfet_01v8_lvt", "1.0", 1.0, 2, "positive number"),
    ("nfet_01v8_lvt", 1.0, -1.0, 2, "positive number"),
])
def test_bad_parameters_fail(device, w, l, units, message):
    print(f"refusing {device} w={w!r} l={l!r} units={units!r}")
    with pytest.raises(ValueError, match=message):
        netlist(PairSpec("bad", device, w, l, units))


@pytest.mark.parametrize("device, w, l, text", [
    ("pfet_01v8_lvt", 2.0, 0.35, "l=0.35"),
    ("pfet_01v8_lvt", 0.84, 0.5, "w=0.42"),
    ("nfet_01v8_lvt", 0.84, 1.0, "w=0.42"),
    ("nfet_01v8_lvt", 1.0, 0.33, "l=0.33"),
])
def test_sizes_at_their_limits_are_accepted(device, w, l, text):
    spec = PairSpec("edge", device, w, l)
    layout, drawing, written = build(spec)
    print(f"{device} w={w} l={l}: {len(drawn_gates(layout, drawing.cell))} gates")
    assert text in written

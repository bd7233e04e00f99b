# Tests of the single-transistor row

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from verdrop.layout import DBU, LAYERS, write_gds
from verdrop.primitives.device import DeviceSpec, build, netlist

ROOT = Path(__file__).resolve().parent.parent

CELLS = [
    DeviceSpec("verdrop_dev_n", "nfet_01v8_lvt", 0.5, 1.0, 4),
    DeviceSpec("verdrop_dev_p", "pfet_01v8_lvt", 1.0, 0.5, 2),
    DeviceSpec("verdrop_dev_nlong", "nfet_01v8_lvt", 0.5, 20.0, 1),
    DeviceSpec("verdrop_dev_psvt", "pfet_01v8", 1.0, 1.0, 3),
]

WIRING = ("poly", "licon", "li", "mcon", "met1", "via", "met2")
LANDING = 0.4
CLEARANCE = 0.3


def drawn_gates(layout, cell):
    """Gate areas (poly over diffusion), left to right."""
    poly = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["poly"])))
    diff = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["diff"])))
    return sorted((poly & diff).each(), key=lambda gate: gate.bbox().center().x)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def labels(layout, cell):
    found = []
    for layer in ("met1_label", "met2_label"):
        index = layout.find_layer(*LAYERS[layer])
        if index is not None:
            found += [shape.text.string for shape in cell.shapes(index).each() if shape.is_text()]
    return found


def pins(layout, cell):
    """Pin boxes in um with their layer and the net of the label inside."""
    found = []
    for metal in ("met1", "met2"):
        pin_index = layout.find_layer(*LAYERS[f"{metal}_pin"])
        label_index = layout.find_layer(*LAYERS[f"{metal}_label"])
        if pin_index is None:
            continue
        texts = [shape.text for shape in cell.shapes(label_index).each() if shape.is_text()]
        for shape in cell.shapes(pin_index).each():
            box = shape.bbox()
            names = [text.string for text in texts if box.contains(text.trans.disp.to_p())]
            assert len(names) == 1, f"pin box {box} holds labels {names}"
            found.append((names[0], metal, box))
    return found


def gate_nets(layout, cell):
    """Net names on the poly of each drawn gate, left to right, read from the wiring and the taps."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name in WIRING + ("tap",):
        index = layout.find_layer(*LAYERS[name])
        regions[name] = l2n.make_layer(index, name) if index is not None else l2n.make_layer(name)
        l2n.connect(regions[name])
    for lower, upper in zip(WIRING, WIRING[1:]):
        l2n.connect(regions[lower], regions[upper])
    l2n.connect(regions["tap"], regions["licon"])
    texts = l2n.make_text_layer(layout.find_layer(*LAYERS["met1_label"]), "met1_label")
    l2n.connect(regions["met1"], texts)
    l2n.extract_netlist()
    names = []
    for gate in drawn_gates(layout, cell):
        centre = gate.bbox().center()
        net = l2n.probe_net(regions["poly"], kdb.DPoint(centre.x * DBU, centre.y * DBU))
        names.append(net.name if net is not None else None)
    return names


@pytest.mark.parametrize("spec", CELLS, ids=lambda spec: spec.name)
def test_layout_and_netlist_agree(spec):
    layout, drawing, text = build(spec)
    gates = drawn_gates(layout, drawing.cell)
    lines = devices(text)
    print(f"{spec.name}: {len(gates)} gates drawn, {len(lines)} devices written")
    assert len(gates) == len(lines) == spec.fingers + 2
    assert text.splitlines()[0] == f".subckt {spec.name} {' '.join(spec.ports)}"
    assert "m=" not in text
    assert sorted(labels(layout, drawing.cell)) == sorted(spec.ports)


@pytest.mark.parametrize("spec", CELLS, ids=lambda spec: spec.name)
def test_gates_are_wired_as_written(spec):
    layout, drawing, text = build(spec)
    drawn = gate_nets(layout, drawing.cell)
    written = [fields[2] for fields in devices(text)]
    print(f"{spec.name}: drawn gate nets {drawn}")
    assert drawn == written
    assert written[0] == written[-1] == spec.body


@pytest.mark.parametrize("fingers, right_end", [(3, "D"), (4, "S")])
def test_odd_and_even_counts_build(fingers, right_end):
    spec = DeviceSpec("probe", "nfet_01v8_lvt", 0.5, 1.0, fingers)
    layout, drawing, text = build(spec)
    lines = devices(text)
    gates = drawn_gates(layout, drawing.cell)
    print(f"{fingers} fingers: {len(gates)} gates, dummies {lines[0][:5]} and {lines[-1][:5]}")
    assert len(gates) == len(lines) == fingers + 2
    assert lines[0][1:5] == ["S", "VSS", "S", "VSS"]
    assert lines[-1][1:5] == [right_end, "VSS", right_end, "VSS"]
    assert sum(fields[2] == "G" for fields in lines) == fingers


@pytest.mark.parametrize("spec", CELLS, ids=lambda spec: spec.name)
def test_pins_have_clear_landing(spec):
    layout, drawing, _ = build(spec)
    cell = drawing.cell
    found = pins(layout, cell)
    assert sorted(name for name, _, _ in found) == sorted(spec.ports)
    clearance = round(CLEARANCE / DBU)
    for name, metal, box in found:
        width, height = box.width() * DBU, box.height() * DBU
        print(f"{spec.name}: {name} on {metal}, {width:.3f} x {height:.3f} um")
        assert min(width, height) >= LANDING - 1e-9
        metal_region = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[metal]))).merged()
        assert (kdb.Region(box) - metal_region).is_empty(), f"{name} pin is not covered by {metal}"

        # other nets' met2 near the landing, and other pins' landings
        met2_index = layout.find_layer(*LAYERS["met2"])
        near = kdb.Region(box.enlarged(clearance, clearance))
        if met2_index is not None:
            met2 = kdb.Region(cell.begin_shapes_rec(met2_index))
            assert (met2 & near).is_empty(), f"met2 within {CLEARANCE} um of the {name} pin"
        for other, _, other_box in found:
            if other != name:
                assert (near & kdb.Region(other_box)).is_empty(), \
                    f"{name} and {other} landings are closer than {CLEARANCE} um"


@pytest.mark.parametrize("spec", CELLS, ids=lambda spec: spec.name)
def test_rule_script_passes(spec, tmp_path):
    layout, _, _ = build(spec)
    path = tmp_path / f"{spec.name}.gds"
    write_gds(layout, path)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "verdrop.rules", str(path)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout.strip())
    assert result.returncode == 0
    assert result.stdout.strip().endswith("rules: PASS")


@pytest.mark.parametrize("device, w, l, fingers, message", [
    ("nfet_nokit", 0.5, 1.0, 2, "unknown device"),
    ("pfet_01v8_lvt", 1.0, 0.345, 2, "below 0.35"),
    ("nfet_01v8_lvt", 0.5, 0.145, 2, "below 0.15"),
    ("pfet_01v8", 1.0, 0.145, 2, "below 0.15"),
    ("nfet_01v8_lvt", 0.415, 1.0, 2, "finger width 0.415"),
    ("pfet_01v8", 100.005, 1.0, 2, "above the model"),
    ("nfet_01v8", 0.5, 20.005, 1, "above the model"),
    ("nfet_01v8_lvt", 0.5, 1.0, 0, "at least 1"),
    ("nfet_01v8_lvt", 0.5, 1.0, -1, "at least 1"),
    ("nfet_01v8_lvt", 0.5, 1.003, 2, "grid"),
    ("nfet_01v8_lvt", 0.502, 1.0, 2, "grid"),
    ("nfet_01v8_lvt", None, 1.0, 2, "positive number"),
    ("nfet_01v8_lvt", "0.5", 1.0, 2, "positive number"),
    ("nfet_01v8_lvt", 0.5, -1.0, 2, "positive number"),
    ("nfet_01v8_lvt", 0.5, True, 2, "positive number"),
    ("nfet_01v8_lvt", 0.5, 1.0, 2.0, "whole number"),
    ("nfet_01v8_lvt", 0.5, 1.0, True, "whole number"),
    ("nfet_01v8_lvt", 0.5, 1.0, None, "whole number"),
])
def test_bad_parameters_fail(device, w, l, fingers, message):
    print(f"refusing {device} w={w!r} l={l!r} fingers={fingers!r}")
    spec = DeviceSpec("bad", device, w, l, fingers)
    with pytest.raises(ValueError, match=message):
        netlist(spec)
    with pytest.raises(ValueError, match=message):
        build(spec)


@pytest.mark.parametrize("device, w, l, fingers, text", [
    ("pfet_01v8_lvt", 1.0, 0.35, 2, "l=0.35"),
    ("nfet_01v8_lvt", 0.5, 0.15, 2, "l=0.15"),
    ("nfet_01v8", 0.5, 0.15, 3, "l=0.15"),
    ("pfet_01v8", 0.5, 0.15, 1, "l=0.15"),
    ("nfet_01v8_lvt", 0.42, 1.0, 2, "w=0.42"),
    ("pfet_01v8_lvt", 0.42, 0.5, 1, "w=0.42"),
    ("nfet_01v8", 100.0, 0.5, 1, "w=100"),
    ("pfet_01v8", 0.5, 20.0, 1, "l=20"),
])
def test_sizes_at_their_limits_are_accepted(device, w, l, fingers, text):
    spec = DeviceSpec("edge", device, w, l, fingers)
    layout, drawing, written = build(spec)
    gates = drawn_gates(layout, drawing.cell)
    print(f"{device} w={w} l={l} fingers={fingers}: {len(gates)} gates")
    assert text in written
    assert len(gates) == fingers + 2


def test_long_dummies_are_capped():
    spec = DeviceSpec("probe", "nfet_01v8_lvt", 0.5, 20.0, 1)
    layout, drawing, text = build(spec)
    lengths = [round(gate.bbox().width() * DBU, 3) for gate in drawn_gates(layout, drawing.cell)]
    written = [float(fields[-1].split("=")[1]) for fields in devices(text)]
    print(f"drawn gate lengths {lengths}, written {written}")
    assert lengths == written == [1.0, 20.0, 1.0]

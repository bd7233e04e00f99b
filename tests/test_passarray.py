# Tests of the pass-array generator

import klayout.db as kdb
import pytest

from verdrop.layout import LAYERS
from verdrop.primitives.passarray import MODEL, PassSpec, build, netlist
from verdrop.rules.check import CellCheck

CELLS = [PassSpec("verdrop_pass_40", 40), PassSpec("verdrop_pass_20", 20)]


def region(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def gates(layout, cell):
    return region(layout, cell, "poly") & region(layout, cell, "diff")


def uncovered(layout, cell, layer):
    """Gates that are not wholly inside layer."""
    cover = region(layout, cell, layer)
    return [gate for gate in gates(layout, cell).each() if not (kdb.Region(gate) - cover).is_empty()]


def labels(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}


@pytest.mark.parametrize("spec", CELLS, ids=lambda spec: spec.name)
def test_netlist_lists_fingers_and_dummies(spec):
    lines = netlist(spec).splitlines()
    fingers = [line for line in lines if line.startswith("XF")]
    dummies = [line for line in lines if line.startswith("XDUM")]
    print(f"{spec.name}: {len(fingers)} fingers, {len(dummies)} dummies")
    assert lines[0] == f".subckt {spec.name} VIN P VOUT VSS"
    assert len(fingers) == spec.fingers
    assert all(line.split()[1:6] == ["VIN", "P", "VOUT", "VSS", MODEL] for line in fingers)
    assert len(dummies) == 2
    assert all(line.split()[1:6] == ["VOUT", "VSS", "VOUT", "VSS", MODEL] for line in dummies)
    assert all(line.endswith("w=5 l=0.5") for line in fingers + dummies)
    assert "m=" not in "\n".join(lines)


@pytest.mark.parametrize("spec", CELLS, ids=lambda spec: spec.name)
def test_drawn_gates_match_netlist(spec):
    layout, drawing, text = build(spec)
    drawn = gates(layout, drawing.cell).count()
    written = len([line for line in text.splitlines() if line.startswith("X")])
    print(f"{spec.name}: {drawn} gates drawn, {written} devices written")
    assert drawn == written == spec.fingers + 2


@pytest.mark.parametrize("spec", CELLS, ids=lambda spec: spec.name)
def test_every_gate_is_native_thick_oxide(spec):
    layout, drawing, _ = build(spec)
    for layer in ("hvi", "lvtn", "nvt", "nsdm"):
        missing = uncovered(layout, drawing.cell, layer)
        print(f"{spec.name}: {len(missing)} gates outside {layer}")
        assert not missing


def test_stack_check_finds_a_missing_marker():
    layout, drawing, _ = build(CELLS[1])
    index = layout.find_layer(*LAYERS["nvt"])
    shape = next(iter(drawing.cell.shapes(index).each()))
    drawing.cell.shapes(index).erase(shape)
    missing = uncovered(layout, drawing.cell, "nvt")
    print(f"one marker removed: {len(missing)} gate outside nvt")
    assert len(missing) == 1


@pytest.mark.parametrize("spec", CELLS, ids=lambda spec: spec.name)
def test_ports_rings_and_dummies(spec):
    layout, drawing, _ = build(spec)
    assert labels(layout, drawing.cell, "met2_label") == {"VIN", "VOUT", "P"}
    assert labels(layout, drawing.cell, "met1_label") == {"VSS"}
    findings = CellCheck(layout, drawing.cell).run()
    print(f"{spec.name}: {len(findings)} ring or dummy findings")
    assert findings == []


@pytest.mark.parametrize("fingers, w, l, message", [
    (0, 5.0, 0.5, "even finger count"),
    (1, 5.0, 0.5, "even finger count"),
    (21, 5.0, 0.5, "even finger count"),
    (42, 5.0, 0.5, "exceed 40"),
    (40, 5.0, 0.495, "below the model's 0.5"),
    (40, 5.0, 0.905, "above the model's 0.9"),
    (40, 3.995, 0.5, "below 4.0"),
    (40, 5.0, 0.503, "grid"),
    ("40", 5.0, 0.5, "not a whole number"),
    (40.0, 5.0, 0.5, "not a whole number"),
    (40, 5.0, None, "not a length"),
])
def test_bad_specs_fail(fingers, w, l, message):
    with pytest.raises(ValueError, match=message):
        netlist(PassSpec("bad", fingers, w, l))


@pytest.mark.parametrize("fingers, w, l, text", [
    (2, 5.0, 0.5, "w=5 l=0.5"),
    (40, 5.0, 0.9, "l=0.9"),
    (40, 4.0, 0.5, "w=4 l=0.5"),
])
def test_specs_at_their_limits_are_accepted(fingers, w, l, text):
    spec = PassSpec("edge", fingers, w, l)
    layout, drawing, written = build(spec)
    assert text in written
    assert gates(layout, drawing.cell).count() == fingers + 2

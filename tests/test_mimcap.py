# Tests of the stacked MIM compensation capacitors

import subprocess
import sys

import klayout.db as kdb
import pytest

from verdrop.cells import COMPENSATION_CAPS
from verdrop.layout import DBU, LAYERS, snap, um, write_gds
from verdrop.primitives import mimcap, rings
from verdrop.primitives.mimcap import CapSpec, build, netlist, nominal_capacitance
from verdrop.primitives.mimload import within
from verdrop.spice import ROOT, SimulationError, corners, model_library

SPECS = COMPENSATION_CAPS
IDS = [spec.name for spec in SPECS]


def layer_region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))


def texts(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    return [shape.text for shape in cell.shapes(index).each() if shape.is_text()]


@pytest.mark.parametrize("spec", SPECS, ids=IDS)
def test_netlist_and_drawn_units_agree(spec):
    layout, drawing, text = build(spec)
    cell = drawing.cell
    lower = layer_region(layout, cell, "capm")
    upper = layer_region(layout, cell, "capm2")
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    a_lines = [words for words in lines if words[0].startswith("XA")]
    b_lines = [words for words in lines if words[0].startswith("XB")]
    print(f"{spec.name}: {lower.count()} capm and {upper.count()} capm2 units drawn, "
          f"{len(a_lines)} XA and {len(b_lines)} XB lines written")
    assert text.splitlines()[0] == f".subckt {spec.name} C VSS"
    assert lower.count() == upper.count() == len(a_lines) == len(b_lines) == spec.units
    assert len(lines) == 2 * spec.units
    assert all(words[1:4] == ["C", "VSS", mimcap.LOWER] for words in a_lines)
    assert all(words[1:4] == ["VSS", "C", mimcap.UPPER] for words in b_lines)
    size = [f"w={spec.side}", f"l={spec.side}"]
    assert all(words[4:] == size for words in lines)
    side = um(spec.side)
    for region in (lower, upper):
        assert {(box.bbox().width(), box.bbox().height()) for box in region.each()} == {(side, side)}
    assert (lower ^ upper).is_empty()
    assert "m=" not in text


@pytest.mark.parametrize("spec", SPECS, ids=IDS)
def test_ports_are_pinned_and_labelled(spec):
    layout, drawing, _ = build(spec)
    cell = drawing.cell
    labels = {layer: [t.string for t in texts(layout, cell, layer)]
              for layer in ("met1_label", "met3_label", "met4_label", "met5_label")}
    print(f"{spec.name}: labels {labels}")
    assert labels == {"met1_label": ["VSS"], "met3_label": [], "met4_label": ["C"], "met5_label": []}
    for metal, name in (("met4", "C"), ("met1", "VSS")):
        (label,) = texts(layout, cell, f"{metal}_label")
        point = kdb.Point(label.x, label.y)
        pins = layer_region(layout, cell, f"{metal}_pin")
        assert any(pin.inside(point) for pin in pins.each())
        assert (pins - layer_region(layout, cell, metal)).is_empty()


@pytest.mark.parametrize("spec", SPECS, ids=IDS)
def test_c_tab_sticks_out_clear_of_met3_and_met5(spec):
    layout, drawing, _ = build(spec)
    cell = drawing.cell
    (pin,) = list(layer_region(layout, cell, "met4_pin").each())
    tab = pin.bbox()
    ring = kdb.Region()
    for layer in ("tap", "psdm", "li", "met1"):
        ring += layer_region(layout, cell, layer)
    plates = layer_region(layout, cell, "capm2").bbox()
    print(f"{spec.name}: tab {tab.width() * DBU:.3f} x {tab.height() * DBU:.3f} um, "
          f"{(ring.bbox().left - tab.right) * DBU:.3f} um left of the ring")
    assert tab.width() >= um(mimcap.TAB) and tab.height() >= um(mimcap.TAB)
    assert tab.right <= ring.bbox().left
    assert tab.left == cell.bbox().left
    assert abs(tab.center().y - plates.center().y) <= um(0.005)

    # Check that one met4 plate runs from the tab over every capm2
    met4 = layer_region(layout, cell, "met4").merged()
    plate = [polygon for polygon in met4.each() if (kdb.Region(tab) - kdb.Region(polygon)).is_empty()]
    assert len(plate) == 1
    assert (layer_region(layout, cell, "capm2") - kdb.Region(plate[0])).is_empty()

    for layer, space in (("met3", mimcap.MET3_SPACE), ("met5", mimcap.MET5_SPACE)):
        halo = kdb.Region(tab.enlarged(um(space) - 1, um(space) - 1))
        near = layer_region(layout, cell, layer) & halo
        print(f"{spec.name}: {layer} within {space} um of the tab: {near.count()} shapes")
        assert near.is_empty()


@pytest.mark.parametrize("spec", SPECS, ids=IDS)
def test_plates_keep_clear_of_the_cell_edge(spec):
    layout, drawing, _ = build(spec)
    cell = drawing.cell
    plates = (layer_region(layout, cell, "capm") + layer_region(layout, cell, "capm2")).bbox()
    edge = cell.bbox()
    gaps = [plates.left - edge.left, plates.bottom - edge.bottom, edge.right - plates.right, edge.top - plates.top]
    print(f"{spec.name}: capm and capm2 lie {', '.join(f'{gap * DBU:.3f}' for gap in gaps)} um "
          f"inside the left, bottom, right and top edges")
    assert min(gaps) >= um(mimcap.UNRELATED_SPACE)


@pytest.mark.parametrize("spec", SPECS, ids=IDS)
def test_nominal_capacitance_is_on_target(spec):
    target = mimcap.TARGETS[spec.name]
    value = nominal_capacitance(spec)
    print(f"{spec.name}: {spec.units} stacked units of {spec.side} um, {value * 1e12:.4f} pF "
          f"nominal, {(value / target - 1) * 100:+.3f}% from {target * 1e12:g} pF")
    assert within(value, target, mimcap.TOLERANCE)
    assert snap(mimcap.unit_side(target, spec.units)) == spec.side


@pytest.mark.parametrize("factor, inside", [(1.0201, False), (0.9799, False), (1.0199, True), (0.9801, True)])
def test_target_tolerance_edges(factor, inside):
    assert within(factor * 10e-12, 10e-12, mimcap.TOLERANCE) is inside


def test_both_models_take_the_same_kit_figures():
    figures = {model: mimcap.model_figures(model) for model in (mimcap.LOWER, mimcap.UPPER)}
    print(f"nominal ca and dw: {figures}")
    assert figures[mimcap.LOWER] == pytest.approx((2e-15, 0.15))
    assert figures[mimcap.UPPER] == pytest.approx((2e-15, 0.15))


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mimcap")
    corner = corners()["tt"]
    return {spec.name: mimcap.measure(spec, corner, folder / spec.name) for spec in SPECS}


@pytest.mark.parametrize("spec", SPECS, ids=IDS)
def test_ngspice_agrees_with_the_nominal_figure(measured, spec):
    value = measured[spec.name]
    nominal = nominal_capacitance(spec)
    print(f"{spec.name}: ngspice .ac at tt, 1 MHz reads {value * 1e12:.4f} pF, "
          f"nominal {nominal * 1e12:.4f} pF, {(value / nominal - 1) * 100:+.4f}%")
    assert within(value, nominal, 0.01)
    assert within(value, mimcap.TARGETS[spec.name], mimcap.TOLERANCE)


@pytest.mark.parametrize("units, side, columns, message", [
    (0, 20.0, 1, "at least one unit"),
    (4, 1.995, 2, "outside 2.0 to 30.0"),
    (4, 30.005, 2, "outside 2.0 to 30.0"),
    (4, 17.533, 2, "grid"),
    (4, 20.0, 5, "columns"),
    (4, 20.0, 0, "columns"),
])
def test_bad_specs_fail(units, side, columns, message):
    spec = CapSpec("bad", units, side, columns)
    for step in (netlist, nominal_capacitance, build):
        with pytest.raises(ValueError, match=message):
            step(spec)
    print(f"{units} units of {side} um in {columns} columns refused: {message}")


@pytest.mark.parametrize("units, side, columns", [(1, 2.0, 1), (1, 30.0, 1), (3, 10.0, 2)])
def test_specs_at_the_limits_are_accepted(units, side, columns):
    spec = CapSpec("edge", units, side, columns)
    layout, drawing, text = build(spec)
    drawn = layer_region(layout, drawing.cell, "capm2").count()
    print(f"{units} units of {side} um in {columns} columns: {drawn} drawn")
    assert drawn == units
    assert f"w={side} l={side}" in text


def test_kit_that_is_not_there_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="no model library") as failure:
        nominal_capacitance(mimcap.CAP_5P)
    print(f"missing kit: {failure.value}")


def test_unknown_model_fails():
    with pytest.raises(SimulationError, match="no subcircuit 'nokit'") as failure:
        mimcap.model_figures("nokit")
    print(f"unknown model: {failure.value}")


def fake_kit(root, models, parameters):
    """A kit tree holding only the files that the capacitance reader opens."""
    combined = root / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text("* empty\n")
    (combined / "continuous" / "models_capacitors.spice").write_text(models)
    (combined / "continuous" / "parameters_cap_nom.spice").write_text(parameters)


@pytest.mark.parametrize("garble, message", [
    ("model", "cannot read the area equation of sky130_fd_pr__cap_mim_m3_2"),
    ("parameter", "cannot read sw_cap_mim_dw"),
    ("no_models", "no capacitor models"),
])
def test_garbled_kit_files_fail(garble, message, monkeypatch, tmp_path):
    continuous = model_library().parent / "continuous"
    models = (continuous / "models_capacitors.spice").read_text()
    parameters = (continuous / "parameters_cap_nom.spice").read_text()
    if garble == "model":
        head, tail = models.split(".subckt  sky130_fd_pr__cap_mim_m3_2", 1)
        models = head + ".subckt  sky130_fd_pr__cap_mim_m3_2" + tail.replace("carea = {", "carea = {1e-15+", 1)
    elif garble == "parameter":
        parameters = "\n".join(line for line in parameters.splitlines() if "sw_cap_mim_dw" not in line)
    fake_kit(tmp_path, models, parameters)
    if garble == "no_models":
        (tmp_path / "sky130A/libs.tech/combined/continuous/models_capacitors.spice").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match=message) as failure:
        nominal_capacitance(mimcap.CAP_10P)
    print(f"{garble}: {failure.value}")


def rule_script(path):
    return subprocess.run([sys.executable, "-m", "verdrop.rules", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("spec", SPECS, ids=IDS)
def test_rule_script_passes(spec, tmp_path):
    layout, _, _ = build(spec)
    path = tmp_path / f"{spec.name}.gds"
    write_gds(layout, path)
    result = rule_script(path)
    print(result.stdout.strip())
    assert result.returncode == 0
    assert result.stdout.strip().endswith("rules: PASS")


def test_rule_script_sees_an_open_ring(tmp_path):
    spec = mimcap.CAP_5P
    layout, drawing, _ = build(spec)
    x1, y1, _, y2 = mimcap.frame(spec)["hole"]
    side = kdb.Box(um(x1 - rings.RING_WIDTH), um(y1), um(x1), um(y2))
    tap = drawing.cell.shapes(layout.find_layer(*LAYERS["tap"]))
    for shape in list(tap.each()):
        if shape.bbox() == side:
            tap.erase(shape)
    path = tmp_path / "open.gds"
    write_gds(layout, path)
    result = rule_script(path)
    print(result.stdout.strip())
    assert result.returncode == 1
    assert "ring.ptap" in result.stdout

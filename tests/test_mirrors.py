# Tests of the mirror generator and its characterisation

import klayout.db as kdb
import pytest

from verdrop import cells
from verdrop.layout import LAYERS
from verdrop.mirrors import characterise, figure_names
from verdrop.primitives.mirror import MirrorSpec, build, netlist
from verdrop.spice import SimulationError, corners, model_library, parse_figures, run


def labels(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}


@pytest.mark.parametrize("spec", cells.MIRRORS, ids=lambda spec: spec.name)
def test_layout_and_netlist_agree(spec):
    layout, drawing, text = build(spec)
    cell = drawing.cell
    gate = (kdb.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["poly"])))
            & kdb.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS["diff"]))))
    devices = [line for line in text.splitlines() if line.startswith("X")]
    print(f"{spec.name}: {gate.count()} gates drawn, {len(devices)} devices written")
    assert gate.count() == len(devices) == 2 * (spec.n + 1) + 2
    assert sum(" IN IN " in line for line in devices) == 2
    assert "m=" not in text
    assert labels(layout, cell, "met1_label") == set(spec.ports)


def test_count_changes_both_views():
    small = MirrorSpec("probe", "nfet_01v8_lvt", 1.0, 1.0, 4)
    large = MirrorSpec("probe", "nfet_01v8_lvt", 1.0, 1.0, 5)
    for spec, expected in ((small, 12), (large, 14)):
        layout, drawing, text = build(spec)
        gate = (kdb.Region(drawing.cell.begin_shapes_rec(layout.find_layer(*LAYERS["poly"])))
                & kdb.Region(drawing.cell.begin_shapes_rec(layout.find_layer(*LAYERS["diff"]))))
        assert gate.count() == expected
        assert len([line for line in text.splitlines() if line.startswith("X")]) == expected


@pytest.mark.parametrize("device, w, l, n, message", [
    ("pfet_01v8_lvt", 2.0, 0.3, 8, "below 0.35"),
    ("nfet_01v8_lvt", 0.8, 1.0, 8, "finger width"),
    ("nfet_01v8_lvt", 1.0, 1.0, 0, "at least one output"),
    ("nfet_nokit", 1.0, 1.0, 8, "unknown device"),
    ("nfet_01v8_lvt", 1.0, 1.003, 8, "grid"),
])
def test_bad_parameters_fail(device, w, l, n, message):
    with pytest.raises(ValueError, match=message):
        netlist(MirrorSpec("bad", device, w, l, n))


@pytest.mark.parametrize("device, w, l, text", [
    ("pfet_01v8_lvt", 2.0, 0.35, "l=0.35"),
    ("nfet_01v8_lvt", 0.84, 1.0, "w=0.42"),
    ("nfet_01v8_lvt", 1.0, 0.33, "l=0.33"),
])
def test_sizes_at_their_limits_are_accepted(device, w, l, text):
    assert text in netlist(MirrorSpec("edge", device, w, l, 8))


def test_gate_too_short_for_its_contact_fails():
    with pytest.raises(ValueError, match="too short for a gate contact"):
        netlist(MirrorSpec("short", "nfet_01v8_lvt", 1.0, 0.32, 8))


def test_figures_parse():
    text = "gain_1u = 8.0e+00\nother = 1\nleak_na = 3.5\n"
    assert parse_figures(text, ["gain_1u", "leak_na"]) == {"gain_1u": 8.0, "leak_na": 3.5}


@pytest.mark.parametrize("text, message", [
    ("gain_1u = 8\n", "not printed: leak_na"),
    ("gain_1u = 8\nleak_na = nan(x)\n", "not a number"),
    ("gain_1u = 8\ngain_1u = 9\nleak_na = 1\n", "printed twice"),
    ("", "not printed"),
])
def test_garbled_figures_fail(text, message):
    with pytest.raises(SimulationError, match=message):
        parse_figures(text, ["gain_1u", "leak_na"])


def test_failing_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        run("* broken deck\nx1 a b nosuchcell\n.end\n", tmp_path, ["anything"])


@pytest.fixture(scope="module")
def built_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spice")
    for spec in cells.MIRRORS:
        (folder / f"{spec.name}.spice").write_text(netlist(spec))
    return folder


def test_gain_matches_unit_ratio(built_netlists, tmp_path):
    spec = cells.MIRRORS[0]
    values = characterise(spec, corners()["tt"], built_netlists / f"{spec.name}.spice", tmp_path)
    print(f"{spec.name} at tt: F = {values['gain_1u']:.3f} at 1 uA, hand figure {spec.n}")
    assert abs(values["gain_1u"] / spec.n - 1) < 0.05


def test_leakage_matches_single_device(built_netlists, tmp_path):
    spec = cells.MIRRORS[1]
    corner = corners()["fs_hot"]
    mirror = characterise(spec, corner, built_netlists / f"{spec.name}.spice", tmp_path / "mirror")
    vdd = corner["vdd"]
    single = f"""* one pfet at VSG = 0
.lib {model_library()} {corner['process']}
.temp {corner['temp']}
vs s 0 {vdd}
vd d 0 {vdd - 0.6}
x1 d s s s sky130_fd_pr__pfet_01v8_lvt w=1 l={spec.l}
.control
op
let one_na = i(vd)*1e9
print one_na
.endc
.end
"""
    one = run(single, tmp_path / "single", ["one_na"])["one_na"]
    expected = one * spec.n * spec.w
    print(f"OUT leakage {mirror['leak_na']:.1f} nA against {expected:.1f} nA from one 1 um device")
    assert abs(mirror["leak_na"] / expected - 1) < 0.1


def test_names_cover_the_table():
    assert set(figure_names()) >= {"gain_100n", "gain_1u", "gain_4u", "vdiode_4u", "leak_na"}


@pytest.mark.parametrize("spec", cells.MIRRORS, ids=lambda spec: spec.name)
def test_threshold_implant_follows_the_device(spec):
    layout, drawing, _ = build(spec)
    index = layout.find_layer(*LAYERS["lvtn"])
    drawn = index is not None and not drawing.cell.shapes(index).is_empty()
    print(f"{spec.name}: lvtn drawn {drawn}")
    assert drawn == spec.device.endswith("_lvt")

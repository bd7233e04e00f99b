# Tests of the resistor ladder generator

import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from verdrop.layout import LAYERS
from verdrop.primitives import ladder
from verdrop.cells import LADDERS
from verdrop.primitives.ladder import LadderSpec, build, netlist, unit_resistance
from verdrop.rules.check import CellCheck
from verdrop.spice import corners, model_library, run

DIVIDER = next(spec for spec in LADDERS if spec.name == "verdrop_divider")


def segment_lines(text):
    return [line.split() for line in text.splitlines() if re.match(r"XR\d+ ", line)]


def labels(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "sky130A", "libs.tech", "combined", *parts)
    assert path.is_file(), f"no kit file at {path}"
    return path.read_text()


@pytest.mark.parametrize("spec", LADDERS, ids=lambda spec: spec.name)
def test_netlist_has_every_segment_and_tap(spec):
    text = netlist(spec)
    segments = segment_lines(text)
    dummies = [line for line in text.splitlines() if line.startswith("XDUM")]
    print(f"{spec.name}: {len(segments)} segments, {len(dummies)} dummies, ports {' '.join(spec.ports)}")
    assert text.splitlines()[0] == f".subckt {spec.name} {' '.join(spec.ports)}"
    assert len(segments) == spec.segments
    assert len(dummies) == 2 and all(" VSS VSS VSS " in line for line in dummies)
    assert "m=" not in text
    for index, words in enumerate(segments):
        assert words[0] == f"XR{index}"
        assert words[3:] == ["VSS", spec.model, f"l={spec.length}"]
    for number, (first, second) in enumerate(zip(segments, segments[1:])):
        assert first[2] == second[1], f"segments {number} and {number + 1} are not in series"
    for name, position in spec.taps:
        if position < spec.segments:
            assert segments[position][1] == name
        if position > 0:
            assert segments[position - 1][2] == name


def test_port_orders():
    orders = {spec.name: spec.ports for spec in LADDERS}
    assert orders == {
        "verdrop_divider": ["VSENSE", "FB", "VSS"],
        "verdrop_ra": ["A", "VSS"],
        "verdrop_rb": ["VIN", "B", "VSS"],
    }


@pytest.mark.parametrize("spec", LADDERS, ids=lambda spec: spec.name)
def test_layout_matches_netlist(spec):
    layout, drawing, text = build(spec)
    cell = drawing.cell
    bodies = drawing.region("poly") & drawing.region("poly_res")
    findings = CellCheck(layout, cell).run()
    x1, y1, x2, y2 = drawing.bbox()
    print(f"{spec.name}: {bodies.count()} bodies drawn, {(x2 - x1) * (y2 - y1):.1f} um2, "
          f"{len(findings)} ring or dummy findings")
    assert bodies.count() == spec.segments + 2
    assert {round(box.height() * 1e-3, 3) for box in (p.bbox() for p in bodies.each())} == {spec.length}
    assert labels(layout, cell, "met1_label") == set(spec.ports)
    assert not findings, "\n".join(str(finding) for finding in findings)


def test_divider_tap_sits_in_the_middle():
    position = dict(DIVIDER.taps)["FB"]
    above = DIVIDER.resistance(0, position)
    below = DIVIDER.resistance(position, DIVIDER.segments)
    print(f"FB after {position} of {DIVIDER.segments} segments: {above:.0f} ohm above, {below:.0f} ohm below")
    assert 2 * position == DIVIDER.segments
    assert above == below


@pytest.mark.parametrize("spec", LADDERS, ids=lambda spec: spec.name)
def test_nominal_resistance_meets_target(spec):
    error = spec.resistance() / spec.target - 1
    print(f"{spec.name}: {spec.segments} x {spec.unit():.1f} ohm = {spec.resistance():.0f} ohm, "
          f"{100 * error:+.3f}% from {spec.target:.0f} ohm")
    assert abs(error) < ladder.TOLERANCE


@pytest.mark.parametrize("error", [0.0102, -0.0102])
def test_target_just_past_tolerance_fails(error):
    target = DIVIDER.resistance() / (1 + error)
    with pytest.raises(ValueError, match="off the target"):
        netlist(replace(DIVIDER, target=target))


@pytest.mark.parametrize("error", [0.0098, -0.0098])
def test_target_just_inside_tolerance_passes(error):
    target = DIVIDER.resistance() / (1 + error)
    assert netlist(replace(DIVIDER, target=target)).startswith(".subckt")


def test_equation_follows_the_kit_model():
    models = kit_file("continuous", "models_resistors.spice")
    start = models.index(".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub")
    body = models[start:models.index(".ends sky130_fd_pr__res_xhigh_po", start)]
    crowd = f"{ladder.CROWDING}*max({ladder.CROWDING_WIDTH}-w,0)"
    for term in (f"leff = {{l-{ladder.LENGTH_LOSS}}}",
                 f"weff = {{w-{ladder.WIDTH_LOSS}+2*sw_polycd}}",
                 f"rhead0 = {{{ladder.HEAD_FACTOR}/(weff-{crowd}+{ladder.HEAD_WIDTH})}}",
                 f"rbody0 = {{sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-{crowd})}}",
                 "rend1 r0 t1 reshead r = {rhead}",
                 "rend2 t2 r1 reshead r = {rhead}"):
        print(f"kit model holds: {term}")
        assert term in body
    nominal = kit_file("continuous", "parameters_res_nom.spice")
    assert f"sw_sky130_fd_pr__res_xhigh_po_rs = {{{ladder.SHEET}+" in nominal
    assert "sw_poly_head_res = {1.0+" in nominal
    assert "sw_polycd = {0.0+corner_factor*0.0}" in kit_file("continuous", "parameters_fet_tt.spice")
    fixed = kit_file("rescap", "sky130_fd_pr__model__res.model.spice")
    for width, suffix in ladder.KIT_WIDTHS.items():
        subckt = (f".subckt sky130_fd_pr__res_xhigh_po_{suffix} r0 r1 sub mult=1 l=1\n"
                  f"x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w={width} mult=mult")
        assert subckt in fixed, f"no fixed-width subcircuit for {width} um"


def test_unit_figure():
    value = unit_resistance(ladder.UNIT_LENGTH, 0.35)
    print(f"unit of {ladder.UNIT_LENGTH} um at 0.35 um: {value:.1f} ohm")
    assert abs(value / 1e5 - 1) < 2e-4


def test_divider_operating_point(tmp_path):
    corner = corners()["tt"]
    (tmp_path / "divider.spice").write_text(netlist(DIVIDER))
    deck = f"""* {DIVIDER.name} at one operating point
.lib {model_library()} {corner['process']}
.temp {corner['temp']}
.include divider.spice
vsense vsense 0 1.2
x1 vsense fb 0 {DIVIDER.name}
.control
op
let fb_v = v(fb)
let current_ua = -i(vsense)*1e6
print fb_v
print current_ua
.endc
.end
"""
    figures = run(deck, tmp_path, ["fb_v", "current_ua"])
    hand = 1.2 / DIVIDER.resistance() * 1e6
    print(f"tt at {corner['temp']} C: FB = {figures['fb_v']:.5f} V, I = {figures['current_ua']:.4f} uA, "
          f"hand figure {hand:.4f} uA")
    assert abs(figures["fb_v"] / 0.6 - 1) < 0.005
    assert abs(figures["current_ua"] - 1) < 0.01
    assert abs(figures["current_ua"] / hand - 1) < 0.01


# Body coefficients of the kit's resbody model card, at 2,000 ohm/sq
BODY_TC1 = -1.47e-3 - 5e-7 * 2000
BODY_TC2 = 2.7e-6


@pytest.mark.xfail(strict=True, reason="ngspice drops the body's tc1 and tc2, see tests/misses.md")
def test_unit_follows_the_body_temperature_coefficient(tmp_path):
    deck = f"""* one unit at 25 and 125 C
.lib {model_library()} tt
x1 top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={ladder.UNIT_LENGTH}
vtop top 0 0.1
.control
option temp=25
op
let r25 = 0.1/(-i(vtop))
option temp=125
op
let r125 = 0.1/(-i(vtop))
let ratio = r125/op1.r25
print ratio
.endc
.end
"""
    ratio = run(deck, tmp_path, ["ratio"])["ratio"]
    expected = 1 + BODY_TC1 * 100 + BODY_TC2 * 100 ** 2
    print(f"R(125 C)/R(25 C) = {ratio:.4f} simulated, {expected:.4f} from the model card")
    assert abs(ratio - expected) < 0.02


GOOD_TAPS = (("A", 0), ("B", 4))


@pytest.mark.parametrize("changes, message", [
    ({"segments": 0, "taps": (("A", 0), ("B", 0))}, "at least one segment"),
    ({"segments": "4"}, "at least one segment"),
    ({"taps": (("A", 0), ("B", 5))}, "beyond the 4 segments"),
    ({"taps": (("A", 0), ("T", 5), ("B", 4))}, "beyond the 4 segments"),
    ({"taps": (("A", -1), ("B", 4))}, "not a segment count"),
    ({"taps": (("A", 0), ("B", 4.0))}, "not a segment count"),
    ({"taps": (("A", 0), ("B",))}, "pairs"),
    ({"taps": "A B"}, "pairs"),
    ({"width": 0.5}, "not a kit width"),
    ({"width": 0.34}, "not a kit width"),
    ({"length": 0.495}, "below 0.5"),
    ({"length": 10.002}, "grid"),
    ({"taps": (("A", 0),)}, "both ends"),
    ({"taps": (("A", 1), ("B", 4))}, "first tap must be at 0"),
    ({"taps": (("A", 0), ("B", 3))}, "last at 4"),
    ({"taps": (("A", 0), ("T", 3), ("U", 1), ("B", 4))}, "in order"),
    ({"taps": (("A", 0), ("A", 4))}, "distinct"),
    ({"taps": (("A", 0), ("", 4))}, "distinct"),
    ({"taps": (("A", 0), ("VSS", 2), ("B", 4))}, "only be an end"),
])
def test_bad_specs_fail(changes, message):
    spec = replace(LadderSpec("bad", 10.0, 0.35, 4, GOOD_TAPS), **changes)
    with pytest.raises(ValueError, match=message):
        netlist(spec)
    with pytest.raises(ValueError, match=message):
        build(spec)


@pytest.mark.parametrize("changes, model", [
    ({"segments": 1, "taps": (("A", 0), ("B", 1))}, "sky130_fd_pr__res_xhigh_po_0p35"),
    ({"length": 0.5}, "sky130_fd_pr__res_xhigh_po_0p35"),
    ({"width": 0.69}, "sky130_fd_pr__res_xhigh_po_0p69"),
    ({"width": 5.73, "taps": (("A", 0), ("VSS", 4))}, "sky130_fd_pr__res_xhigh_po_5p73"),
])
def test_specs_at_their_limits_build(changes, model):
    spec = replace(LadderSpec("edge", 10.0, 0.35, 4, GOOD_TAPS), **changes)
    layout, drawing, text = build(spec)
    findings = CellCheck(layout, drawing.cell).run()
    print(f"{spec.segments} x {spec.width}/{spec.length} um builds as {model}")
    assert len(segment_lines(text)) == spec.segments
    assert f" {model} " in text
    assert not findings, "\n".join(str(finding) for finding in findings)

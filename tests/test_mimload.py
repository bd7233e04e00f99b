# Tests of the MIM load generator and its corner-exact bench load

import math
from pathlib import Path

import klayout.db as kdb
import pytest

from verdrop.layout import LAYERS, um
from verdrop.primitives import mimload
from verdrop.primitives.mimload import MimLoadSpec, build, measure_loads, netlist, within
from verdrop.spice import SimulationError, corners

CASES = Path(__file__).parent / "cases"
CLOADS = list(mimload.BENCH_RANGE)


def layer_region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[name])))


def labels(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    return {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}


def test_tile_layout_and_netlist_agree():
    spec = mimload.TILE
    layout, drawing, text = build(spec)
    cell = drawing.cell
    plates = layer_region(layout, cell, "capm")
    units = [line for line in text.splitlines() if line.startswith("X")]
    print(f"{spec.name}: {plates.count()} capm plates drawn, {len(units)} units written")
    assert plates.count() == len(units) == spec.units
    assert all(line.split()[1:3] == ["TOP", "BOT"] for line in units)
    sides = {(um(spec.w), um(spec.l))}
    assert {(plate.bbox().width(), plate.bbox().height()) for plate in plates.each()} == sides
    assert "m=" not in text
    assert labels(layout, cell, "met3_label") == {"BOT"}
    assert labels(layout, cell, "met4_label") == {"TOP"}
    assert labels(layout, cell, "met1_label") == {"VSS"}


def test_every_via3_lies_inside_its_plate():
    layout, drawing, _ = build(mimload.TILE)
    cell = drawing.cell
    vias = layer_region(layout, cell, "via3")
    inner = layer_region(layout, cell, "capm").sized(-140)
    print(f"{vias.count()} via3 cuts, {(vias - inner).count()} closer than 0.14 um to a capm edge")
    assert vias.count() > 0
    assert (vias - inner).is_empty()


@pytest.mark.parametrize("w, l, message", [
    (30.005, 20.0, "outside 2.0 to 30.0"),
    (20.0, 1.995, "outside 2.0 to 30.0"),
    (20.003, 20.0, "grid"),
])
def test_bad_unit_sizes_fail(w, l, message):
    with pytest.raises(ValueError, match=message):
        netlist(MimLoadSpec("bad", 4, w, l))


@pytest.mark.parametrize("w, l", [(30.0, 30.0), (2.0, 2.0)])
def test_unit_sizes_at_their_limits_are_accepted(w, l):
    assert f"w={w} l={l}" in netlist(MimLoadSpec("edge", 4, w, l))


@pytest.mark.parametrize("units, columns, message", [(0, 1, "at least one unit"), (4, 5, "columns")])
def test_bad_counts_fail(units, columns, message):
    with pytest.raises(ValueError, match=message):
        netlist(MimLoadSpec("bad", units, 20.0, 20.0, columns))


def test_bench_netlist_has_fixed_units_and_no_multiplier():
    text = mimload.bench_netlist()
    units = [line for line in text.splitlines() if line.startswith("X")]
    print(f"{mimload.BENCH_NAME}: {len(units)} units, header {text.splitlines()[1]!r}")
    assert text.splitlines()[1] == ".subckt verdrop_cload TOP BOT cload=50p"
    assert len(units) == mimload.BENCH_UNITS
    assert all(line.endswith("w={unit_side} l={unit_side}") for line in units)
    assert "m=" not in text


@pytest.mark.parametrize("units, legal", [(186, False), (187, True), (4448, True), (4449, False)])
def test_bench_unit_count_keeps_sides_legal(units, legal):
    sides = {(cap, cload): mimload.unit_side(cload, units, cap) for cap in ("high", "low") for cload in CLOADS}
    print(f"{units} units: sides from {min(sides.values()):.3f} to {max(sides.values()):.3f} um")
    if legal:
        mimload.check_bench(units)
    else:
        with pytest.raises(ValueError, match="outside 2.0 to 30.0"):
            mimload.check_bench(units)


def test_corner_header_takes_the_corner_cap_file():
    table = corners()
    for name, cap in (("tt", "nom"), ("ss_cold", "high"), ("ff_hot", "low")):
        header = mimload.corner_header(table[name])
        print(f"{name}: parameters_cap_{cap}.spice")
        assert f"parameters_cap_{cap}.spice" in header
        assert header.count("parameters_cap_") == 1
        assert ".lib" not in header


def test_unknown_process_fails():
    corner = dict(corners()["tt"], name="nokit", process="nokit")
    with pytest.raises(SimulationError, match="no section 'nokit'"):
        mimload.corner_header(corner)


@pytest.mark.parametrize("factor, inside", [
    (1.0101, False),
    (0.9899, False),
    (1.0099, True),
    (0.9901, True),
    (1.0, True),
])
def test_tolerance_edges(factor, inside):
    assert within(factor * 50e-12, "50p") is inside


@pytest.mark.parametrize("measured, target", [(math.nan, "50p"), (50e-12, "0p"), (50e-12, "fifty")])
def test_garbled_figures_cannot_be_judged(measured, target):
    with pytest.raises(ValueError):
        within(measured, target)


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    # Load the models as signoff writes its run decks: the corner's process section of
    # combined/sky130.lib.spice, with its res and cap parameter files in place of the nominal ones.
    folder = tmp_path_factory.mktemp("mimload")
    figures = {}
    for name, corner in corners().items():
        figures[name] = measure_loads(corner, CLOADS, workdir=folder / name)
    return figures


@pytest.mark.parametrize("corner", list(corners()))
@pytest.mark.parametrize("cload", CLOADS)
def test_bench_load_is_exact_at_every_corner(bench_figures, corner, cload):
    measured = bench_figures[corner][cload]
    error = measured / mimload.farads(cload) - 1
    print(f"{corner} (cap {mimload.corner_cap(corners()[corner])}): {cload} load reads "
          f"{measured * 1e12:.3f} pF, {error * 100:+.3f}%")
    assert within(measured, cload)


def test_load_sized_at_nominal_reads_high_at_ss_cold(tmp_path):
    corner = corners()["ss_cold"]
    for cload in CLOADS:
        spec = mimload.nominal_spec(cload)
        measured = mimload.measure(corner, cload, netlist(spec, ports=["TOP", "BOT"]), tmp_path / cload)
        print(f"{spec.units} units of {spec.w} um sized at nominal for {cload}: "
              f"{measured * 1e12:.2f} pF at ss_cold")
        assert measured > 1.01 * mimload.farads(cload)
        assert not within(measured, cload)


@pytest.mark.parametrize("case, message, undefined", [
    ("mim_no_cload.spice", "ngspice failed", "cload"),
    ("mim_unknown_parameter.spice", "ngspice failed", "sw_cap_mim_cb"),
    ("mim_no_subckt.spice", "no .subckt", None),
])
def test_broken_load_netlists_fail(case, message, undefined, tmp_path):
    text = (CASES / case).read_text()
    with pytest.raises(SimulationError, match=message) as failure:
        measure_loads(corners()["tt"], CLOADS, text, tmp_path)
    print(f"{case}: {failure.value}")
    if undefined:
        log = (tmp_path / "run.log").read_text()
        assert f"Undefined parameter [{undefined}]" in log
        print(f"{case}: ngspice says Undefined parameter [{undefined}]")

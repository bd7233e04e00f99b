# Tests of the ring and dummy rule script

import subprocess
import sys

import klayout.db as kdb
import pytest

from tests.layouts import fresh, fresh_named, remove, save, shapes
from verdrop import cells
from verdrop.layout import DBU, LAYERS, Drawing
from verdrop.primitives.rings import RING_WIDTH, ptap_ring
from verdrop.rules.check import LayoutError, check_file


def bbox_um(cell):
    box = cell.bbox()
    return box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU


def rules_of(findings):
    return sorted({finding.rule for finding in findings})


def check(layout, tmp_path, name="case.gds"):
    findings, _ = check_file(save(layout, tmp_path / name))
    for finding in findings:
        print(f"  {finding}")
    return findings


def tap_ring_box(layout, cell, kind):
    """Outer box of the innermost or outermost tap ring."""
    index = layout.find_layer(*LAYERS["tap"])
    region = kdb.Region(cell.begin_shapes_rec(index)).merged()
    polygons = sorted(region.each(), key=lambda p: p.bbox().area())
    box = polygons[0].bbox() if kind == "inner" else polygons[-1].bbox()
    return box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU


def right_side(box, pad=0.2):
    """An area that holds the right arm of a ring on every level, and neither corner."""
    x1, y1, x2, y2 = box
    return (x2 - RING_WIDTH - 0.001, y1 + 0.3, x2 + pad, y2 - 0.3)


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_closed_rings_pass(polarity, tmp_path):
    print(f"checking the clean {polarity}-mirror")
    layout, _ = fresh(polarity)
    assert check(layout, tmp_path) == []


def test_ring_with_right_segment_removed_fails(tmp_path):
    layout, cell = fresh("n")
    side = right_side(tap_ring_box(layout, cell, "outer"))
    for layer in ("tap", "licon", "li", "mcon", "met1"):
        assert remove(layout, cell, layer, inside=side) > 0
    findings = check(layout, tmp_path)
    assert rules_of(findings) == ["ring.ptap"]
    x1, _, x2, _ = findings[0].box
    assert x1 >= side[0] - 1e-6 and x2 <= side[2] + 1e-6, "the gap is reported where the segment was"


def test_ring_open_in_tap_only_fails(tmp_path):
    layout, cell = fresh("n")
    side = right_side(tap_ring_box(layout, cell, "outer"))
    assert remove(layout, cell, "tap", inside=side) == 1
    assert "ring.ptap" in rules_of(check(layout, tmp_path))


@pytest.mark.parametrize("layer", ["li", "met1"])
def test_ring_open_in_one_metal_fails(layer, tmp_path):
    layout, cell = fresh("n")
    side = right_side(tap_ring_box(layout, cell, "outer"))
    assert remove(layout, cell, layer, inside=side) == 1
    assert rules_of(check(layout, tmp_path)) == [f"ring.ptap.{layer}"]


def test_ring_without_contacts_on_one_side_fails(tmp_path):
    layout, cell = fresh("n")
    side = right_side(tap_ring_box(layout, cell, "outer"))
    assert remove(layout, cell, "licon", inside=side) > 1
    findings = check(layout, tmp_path)
    assert rules_of(findings) == ["ring.ptap.licon"]
    assert "right side" in findings[0].message


def test_ring_with_one_contact_on_a_side_passes(tmp_path):
    layout, cell = fresh("n")
    x1, y1, x2, y2 = right_side(tap_ring_box(layout, cell, "outer"))
    middle = (y1 + y2) / 2
    removed = remove(layout, cell, "licon", inside=(x1, y1, x2, middle - 0.2))
    removed += remove(layout, cell, "licon", inside=(x1, middle + 0.2, x2, y2))
    index = layout.find_layer(*LAYERS["licon"])
    area = kdb.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))
    left = [s for s in cell.shapes(index).each() if area.contains(s.bbox().center())]
    print(f"removed {removed} contacts, {len(left)} left on the side")
    assert len(left) == 1
    assert check(layout, tmp_path) == []


@pytest.mark.parametrize("cut", ["licon", "none"])
def test_ring_around_no_device_is_checked(cut, tmp_path):
    layout, cell = fresh("n")
    drawing = Drawing.__new__(Drawing)
    drawing.layout, drawing.cell = layout, cell
    drawing.index = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
    x1, y1, x2, y2 = 40.0, 0.0, 44.0, 4.0
    ptap_ring(drawing, x1, y1, x2, y2)
    if cut == "licon":
        assert remove(layout, cell, "licon", inside=(x2 - 0.001, y1 - 0.001, x2 + 0.6, y2 + 0.001)) > 1
    findings = check(layout, tmp_path)
    assert rules_of(findings) == (["ring.ptap.licon"] if cut == "licon" else [])


def test_pmos_inner_ring_open_fails(tmp_path):
    layout, cell = fresh("p")
    side = right_side(tap_ring_box(layout, cell, "inner"))
    for layer in ("tap", "licon", "li", "mcon", "met1"):
        remove(layout, cell, layer, inside=side)
    assert rules_of(check(layout, tmp_path)) == ["ring.ntap"]


def test_pmos_outer_ring_open_fails(tmp_path):
    layout, cell = fresh("p")
    side = right_side(tap_ring_box(layout, cell, "outer"))
    for layer in ("tap", "licon", "li", "mcon", "met1"):
        remove(layout, cell, layer, inside=side)
    findings = check(layout, tmp_path)
    assert rules_of(findings) == ["ring.ptap"]
    assert "n-well" in findings[0].message


def _dummy_polys(layout, cell):
    poly = sorted(shapes(layout, cell, "poly"), key=lambda s: s.bbox().left)
    return poly[0].bbox(), poly[-1].bbox()


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("end", ["first", "last"])
def test_row_with_one_dummy_missing_fails(polarity, end, tmp_path):
    layout, cell = fresh(polarity)
    box = _dummy_polys(layout, cell)[0 if end == "first" else 1]
    area = (box.left * DBU - 0.001, box.bottom * DBU - 0.001, box.right * DBU + 0.001, box.top * DBU + 0.001)
    assert remove(layout, cell, "poly", inside=area) == 1
    assert remove(layout, cell, "licon", inside=area) == 1
    findings = check(layout, tmp_path)
    assert rules_of(findings) == ["dummy"]
    assert len(findings) == 1 and f"the {end} gate" in findings[0].message


def test_dummy_with_floating_gate_fails(tmp_path):
    layout, cell = fresh("n")
    box = _dummy_polys(layout, cell)[1]
    area = (box.left * DBU - 0.001, box.bottom * DBU - 0.001, box.right * DBU + 0.001, box.top * DBU + 0.001)
    assert remove(layout, cell, "licon", inside=area) == 1
    findings = check(layout, tmp_path)
    assert rules_of(findings) == ["dummy"] and "the last gate" in findings[0].message


def test_cell_without_devices_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("only_metal")
    cell.shapes(layout.layer(*LAYERS["met1"])).insert(kdb.Box(0, 0, 1000, 1000))
    assert rules_of(check(layout, tmp_path)) == ["devices"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such file"):
        check_file(tmp_path / "absent.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(LayoutError, match="unreadable"):
        check_file(path)


def test_empty_layout_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("empty")
    with pytest.raises(LayoutError, match="no cell with shapes"):
        check_file(save(layout, tmp_path / "empty.gds"))


def test_command_exit_codes(tmp_path):
    good = save(fresh("n")[0], tmp_path / "good.gds")
    bad = tmp_path / "bad.gds"
    bad.write_text("not a layout\n")
    command = [sys.executable, "-m", "verdrop.rules"]
    assert subprocess.run(command + [str(good)]).returncode == 0
    result = subprocess.run(command + [str(good), str(bad)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 1 and "rules: FAIL" in result.stdout


@pytest.mark.parametrize("name", cells.all_cells())
def test_every_cell_passes(name, tmp_path):
    layout, _ = fresh_named(name)
    assert check(layout, tmp_path) == []


def _resistor_bars(layout, cell):
    return sorted(shapes(layout, cell, "poly_res"), key=lambda s: s.bbox().left)


def _area(box, pad=0.001):
    return (box.left * DBU - pad, box.bottom * DBU - pad, box.right * DBU + pad, box.top * DBU + pad)


@pytest.mark.parametrize("end", ["first", "last"])
def test_ladder_without_end_dummy_fails(end, tmp_path):
    layout, cell = fresh_named("verdrop_divider")
    bars = _resistor_bars(layout, cell)
    bar = bars[0 if end == "first" else -1].bbox()
    poly = next(s.bbox() for s in shapes(layout, cell, "poly") if s.bbox().contains(bar.center()))
    assert remove(layout, cell, "poly", inside=_area(poly)) == 1
    assert remove(layout, cell, "poly_res", inside=_area(bar)) == 1
    findings = check(layout, tmp_path)
    assert rules_of(findings) == ["dummy.resistor"]
    assert len(findings) == 1 and f"the {end} resistor" in findings[0].message


def test_ladder_dummy_with_open_end_fails(tmp_path):
    layout, cell = fresh_named("verdrop_ra")
    bar = _resistor_bars(layout, cell)[0].bbox()
    head = (bar.left * DBU - 0.001, bar.top * DBU, bar.right * DBU + 0.001, bar.top * DBU + 3.0)
    assert remove(layout, cell, "licon", inside=head) > 0
    findings = check(layout, tmp_path)
    assert rules_of(findings) == ["dummy.resistor"] and "the first resistor" in findings[0].message


def test_resistor_outside_a_ring_fails(tmp_path):
    layout, cell = fresh_named("verdrop_rb")
    side = right_side(tap_ring_box(layout, cell, "outer"))
    for layer in ("tap", "licon", "li", "mcon", "met1"):
        remove(layout, cell, layer, inside=side)
    findings = check(layout, tmp_path)
    assert "ring.ptap" in rules_of(findings)
    assert "devices are not inside" in next(f for f in findings if f.rule == "ring.ptap").message


def test_capacitor_outside_a_ring_fails(tmp_path):
    layout, cell = fresh_named("verdrop_mim_load")
    side = right_side(tap_ring_box(layout, cell, "outer"))
    for layer in ("tap", "licon", "li", "mcon", "met1"):
        remove(layout, cell, layer, inside=side)
    assert "ring.ptap" in rules_of(check(layout, tmp_path))


@pytest.mark.parametrize("name", ["verdrop_npair", "verdrop_ppair"])
def test_pair_without_end_dummy_fails(name, tmp_path):
    layout, cell = fresh_named(name)
    box = _dummy_polys(layout, cell)[0]
    assert remove(layout, cell, "poly", inside=_area(box)) == 1
    findings = check(layout, tmp_path)
    assert rules_of(findings) == ["dummy"] and "the first gate" in findings[0].message


@pytest.mark.parametrize("end", ["first", "last"])
def test_pass_array_without_end_dummy_fails(end, tmp_path):
    layout, cell = fresh_named("verdrop_pass_40")
    box = _dummy_polys(layout, cell)[0 if end == "first" else 1]
    assert remove(layout, cell, "poly", inside=_area(box)) == 1
    findings = check(layout, tmp_path)
    assert rules_of(findings) == ["dummy"]
    assert len(findings) == 1 and f"the {end} gate" in findings[0].message


def test_pass_array_dummy_with_open_outer_region_fails(tmp_path):
    """The outer region's contacts removed: source and drain of the dummy are no longer one net."""
    layout, cell = fresh_named("verdrop_pass_40")
    dummy = _dummy_polys(layout, cell)[0]
    diff = min((s.bbox() for s in shapes(layout, cell, "diff")), key=lambda b: b.left)
    outer = (diff.left * DBU - 0.001, diff.bottom * DBU - 0.001, dummy.left * DBU, diff.top * DBU + 0.001)
    assert remove(layout, cell, "licon", inside=outer) > 0
    findings = check(layout, tmp_path)
    assert rules_of(findings) == ["dummy"] and "the first gate" in findings[0].message

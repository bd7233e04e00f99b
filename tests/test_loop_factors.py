"""Predicted against probed loop figures: reading, worst picks, bars and broken inputs."""

import json
import math
import shutil
from pathlib import Path

import pytest

from verdrop.regulator import factors
from verdrop.sizing import loops
from verdrop.sizing.loops import Prediction

FIXTURE = Path(__file__).parent / "fixtures" / "loop_factors" / "probes"
TT_50P = ("vloop", "tt", 0.0, 50e-12)


@pytest.fixture
def probes(tmp_path):
    folder = tmp_path / "probes"
    shutil.copytree(FIXTURE, folder)
    return folder


def fixed(figures, default=None):
    """A predictor that returns set figures by (bench, corner, load, cload), and default elsewhere."""
    def predict(bench, corner, load, cload, netlist=None):
        for (b, c, l, cl), prediction in figures.items():
            if (b, c) == (bench, corner) and abs(l - load) < 1e-12 and abs(cl - cload) < 1e-15:
                return prediction
        return default or Prediction(reason="not asked in this test")
    return predict


def row_of(rows, bench, corner):
    return next(row for row in rows if (row.bench, row.corner) == (bench, corner))


def run_main(folder, capsys, predict):
    status = factors.main([str(folder)], predict=predict)
    out = capsys.readouterr().out
    print(out)
    return status, out


# reading the fixture

def test_fixture_points_are_read(probes):
    points = factors.read_points(probes)
    states = {(p.bench, p.where): p.state for p in points}
    print(f"{len(points)} points: {states}")
    assert len(points) == 10
    assert states[("iloop", "ss_cold cload=300p iload=0.0002")] == "no crossing"
    tt = next(p for p in points if (p.bench, p.where) == ("vloop", "tt cload=50p iload=0"))
    assert tt.ugf_hz == pytest.approx(15776.8) and tt.pm_deg == pytest.approx(87.1347)
    assert tt.cload == pytest.approx(50e-12) and tt.load == 0.0


def test_hand_calculation_at_one_point(probes):
    # 23665.2 / 15776.8 = 1.5 and 80 - 87.1347 = -7.1347 degrees
    rows = factors.compare(factors.read_points(probes), fixed({TT_50P: Prediction(23665.2, 80.0)}))
    row = row_of(rows, "vloop", "tt")
    print(f"vloop tt: least {row.least}, greatest {row.greatest}, largest {row.largest}, {row.status}")
    assert row.least[0] == pytest.approx(1.5, rel=1e-9)
    assert row.largest[0] == pytest.approx(-7.1347, abs=1e-9)
    assert row.least[1] == "cload=50p iload=0"
    assert row.status.startswith("not judged")


@pytest.mark.parametrize("ratio, difference, fails", [
    (0.501, 0.0, False), (0.499, 0.0, True), (1.99, 0.0, False), (2.01, 0.0, True),
    (1.0, 14.9, False), (1.0, 15.1, True), (1.0, -14.9, False), (1.0, -15.1, True)])
def test_bars_just_inside_and_outside(probes, ratio, difference, fails):
    point = next(p for p in factors.read_points(probes) if (p.bench, p.where) == ("vloop", "tt cload=50p iload=0"))
    prediction = Prediction(point.ugf_hz * ratio, point.pm_deg + difference)
    rows = factors.compare([point], fixed({TT_50P: prediction}))
    print(f"ratio {ratio}, difference {difference}: {rows[0].status}")
    assert rows[0].failed is fails


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picked_in_both_orders(probes, order):
    points = [p for p in factors.read_points(probes) if p.bench == "vloop" and p.corner == "tt"]
    low, high = points[0], points[1]
    scale = {low.where: (0.7, 3.0), high.where: (1.6, -9.0)}

    def predict(bench, corner, load, cload, netlist=None):
        point = next(p for p in points if (p.load, p.cload) == (load, cload))
        ratio, difference = scale.get(point.where, (1.0, 0.0))
        return Prediction(point.ugf_hz * ratio, point.pm_deg + difference)

    row = factors.compare(points[::order], predict)[0]
    print(f"order {order}: least {row.least}, greatest {row.greatest}, largest {row.largest}")
    assert row.least == (pytest.approx(0.7), low.label)
    assert row.greatest == (pytest.approx(1.6), high.label)
    assert row.largest == (pytest.approx(-9.0), high.label)
    assert row.status == "pass"


# verdicts

def test_every_row_unjudged_passes_with_its_reason(probes, capsys):
    status, out = run_main(probes, capsys, fixed({}, Prediction(reason="the model describes the first circuit")))
    assert status == 0
    assert "NOT JUDGED" in out and out.count("the model describes the first circuit") == 4
    assert "cload=300p iload=0.0002 (no crossing)" in out


def test_unjudged_without_a_reason_fails(probes, capsys):
    status, out = run_main(probes, capsys, fixed({}, Prediction(reason=" ")))
    assert status == 1 and "no reason" in out


def test_judged_rows_pass_and_fail(probes, capsys):
    def close(bench, corner, load, cload, netlist=None):
        point = next(p for p in factors.read_points(probes)
                     if (p.bench, p.corner, p.load, p.cload) == (bench, corner, load, cload))
        if point.state != "crossing":
            return Prediction()
        return Prediction(point.ugf_hz * 1.2, point.pm_deg - 5.0)

    status, out = run_main(probes, capsys, close)
    assert status == 0 and "PASS" in out

    def far(bench, corner, load, cload, netlist=None):
        prediction = close(bench, corner, load, cload)
        if prediction.ugf_hz and bench == "iloop":
            prediction.ugf_hz *= 2.0
        return prediction

    status, out = run_main(probes, capsys, far)
    assert status == 1 and "FAIL: ratio" in out and "above 2" in out


def test_model_without_a_crossing_fails(probes):
    rows = factors.compare(factors.read_points(probes), fixed({}, Prediction()))
    row = row_of(rows, "vloop", "tt")
    print(row.status)
    assert row.failed and "no crossing" in row.status


def test_model_crossing_where_the_probe_has_none_fails(probes):
    rows = factors.compare(factors.read_points(probes), fixed({}, Prediction(1e5, 60.0)))
    row = row_of(rows, "iloop", "ss_cold")
    print(row.status)
    assert row.failed and "the probe does not" in row.status


# broken inputs

def test_missing_report_fails(probes, capsys):
    (probes / "report.json").unlink()
    status, out = run_main(probes, capsys, fixed({}))
    assert status == 1 and "no " in out and "report.json" in out


def test_garbled_report_fails(probes, capsys):
    (probes / "report.json").write_text('{"checks": {"spec": ')
    status, out = run_main(probes, capsys, fixed({}))
    assert status == 1 and "not JSON" in out


@pytest.mark.parametrize("change", ["no_row", "no_section"])
def test_report_without_the_loop_rows_fails(probes, capsys, change):
    report = json.loads((probes / "report.json").read_text())
    if change == "no_row":
        report["checks"]["spec"]["items"] = [i for i in report["checks"]["spec"]["items"] if i["name"] != "iloop_pm"]
    else:
        del report["checks"]["spec"]
    (probes / "report.json").write_text(json.dumps(report))
    status, out = run_main(probes, capsys, fixed({}))
    assert status == 1 and ("iloop_pm" in out if change == "no_row" else "no spec check" in out)


@pytest.mark.parametrize("line, says", [
    ("vloop_pm,tt cload=50p iload=0,87.1x,deg,layout", "not a number"),
    ("vloop_pm,tt cload=50p iload=0,87.1,deg", "fields"),
    ("vloop_pm,xx cload=50p iload=0,87.1,deg,layout", "corner"),
    ("vloop_pm,tt cload=50q iload=0,87.1,deg,layout", "unit prefix"),
])
def test_garbled_values_line_fails(probes, capsys, line, says):
    path = probes / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines[1] = line
    path.write_text("\n".join(lines) + "\n")
    status, out = run_main(probes, capsys, fixed({}))
    assert status == 1 and says in out


def test_missing_values_file_fails(probes, capsys):
    (probes / "spec" / "values.csv").unlink()
    status, out = run_main(probes, capsys, fixed({}))
    assert status == 1 and "values.csv" in out


def test_missing_run_log_fails(probes, capsys):
    (probes / "spec" / "vloop" / "tt_cload_50p_iload_0" / "run.log").unlink()
    status, out = run_main(probes, capsys, fixed({}))
    assert status == 1 and "run.log" in out


def test_margin_without_a_crossing_frequency_fails(probes, capsys):
    post = probes / "spec" / "iloop" / "tt_cload_300p_iload_0" / "post.log"
    post.write_text("".join(line + "\n" for line in post.read_text().splitlines() if not line.startswith("ugf_hz")))
    status, out = run_main(probes, capsys, fixed({}))
    assert status == 1 and "no readable ugf_hz" in out


def test_garbled_crossing_frequency_fails(probes, capsys):
    post = probes / "spec" / "iloop" / "tt_cload_300p_iload_0" / "post.log"
    post.write_text(post.read_text().replace("ugf_hz = 116657", "ugf_hz = 1.1e5.7"))
    status, out = run_main(probes, capsys, fixed({}))
    assert status == 1 and "not a number" in out


def test_log_and_values_disagreeing_fails(probes, capsys):
    post = probes / "spec" / "vloop" / "tt_cload_50p_iload_0" / "post.log"
    post.write_text(post.read_text().replace("pm_deg = 87.1347", "pm_deg = 77.1347"))
    status, out = run_main(probes, capsys, fixed({}))
    assert status == 1 and "values.csv" in out


def test_missing_bench_folder_fails(probes, capsys):
    shutil.rmtree(probes / "spec" / "iloop")
    status, out = run_main(probes, capsys, fixed({}))
    assert status == 1 and "both loop benches" in out


def test_false_op_is_listed_apart(probes):
    run = probes / "spec" / "iloop" / "ss_cold_cload_300p_iload_0.0002" / "run.log"
    run.write_text(run.read_text().replace("false_point = 0", "false_point = 1"))
    point = next(p for p in factors.read_points(probes) if p.where == "ss_cold cload=300p iload=0.0002"
                 and p.bench == "iloop")
    print(point)
    assert point.state == "false op"


@pytest.mark.parametrize("damage", ["no reader log", "ngspice error"])
def test_voided_run_is_listed_apart(probes, damage):
    run = probes / "spec" / "iloop" / "ss_cold_cload_300p_iload_0.0002"
    if damage == "no reader log":
        (run / "post.log").unlink()
    else:
        log = run / "run.log"
        log.write_text(log.read_text() + "Error: The operating point could not be simulated successfully.\n")
    point = next(p for p in factors.read_points(probes) if p.where == "ss_cold cload=300p iload=0.0002"
                 and p.bench == "iloop")
    print(damage, point)
    assert point.state == "voided"


def test_margins_from_logs_need_the_netlist(probes, capsys):
    path = probes / "spec" / "values.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("iloop_pm")))
    status = factors.main([str(probes), "--sim"], predict=fixed({}))
    out = capsys.readouterr().out
    print(out)
    assert status == 1 and "--netlist" in out
    status = factors.main([str(probes), "--sim", "--netlist", "layout"], predict=fixed({}))
    out = capsys.readouterr().out
    print(out)
    assert status == 0 and "read from the run logs" in out


# the built form of the sizing model

def test_built_counts_by_hand():
    form = loops.read_built()
    p = form.proposal
    print(form)
    assert (p.pass_fingers, p.f1, p.f2, p.sensor_fingers, p.ms1_fingers) == (40, 8, 3, 2, 4)
    assert p.ra == pytest.approx(5 * 99989, rel=1e-4) and p.rb == pytest.approx(3 * 99989, rel=1e-4)
    assert p.rz == pytest.approx(99989, rel=1e-4) and p.beta == 0.5
    assert p.mirror2 == "plong" and p.pulldown_ratio == 0.0

    # one PB unit: 0.6 V over 12 segments shared by 5 units, 0.1 uA; IA0 is 17 units
    assert p.ia0 == pytest.approx(17 * 0.6 / (12 * 99989.3) / 5, rel=1e-6)
    assert p.rest_sink == pytest.approx(0.05e-6, rel=1e-3) and p.ea_tail == pytest.approx(0.2e-6, rel=1e-3)
    assert (form.cg_units, form.cz_units) == (3, 2)


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace('unit = "plong"\ncount = 3', 'unit = "punit"\ncount = 3'), "group m2"),
    (lambda text: text + "\n[[group]\n", "cannot read"),
    (lambda text: text.replace('name = "rest"', 'name = "rest_sink"'), "no group rest"),
])
def test_broken_placement_file_fails(tmp_path, change, says):
    path = tmp_path / "ldo.toml"
    path.write_text(change(loops.BUILT.read_text()))
    with pytest.raises(loops.PredictionError, match=says) as error:
        loops.read_built(path)
    print(error.value)


def test_drain_factor_by_hand():
    op = loops.operating_points("tt")
    point = op["nunit"].at_vgs(0.44)
    k = point["gds"] / point["id"]
    vdd = 1.8

    # the nunit sweep holds VDS at 0.5 V
    hand = (1 + k * (1.45 - 0.5)) / (1 + k * (0.44 - 0.5))
    factor = loops.drain_factor(op, "nunit", 0.44, 1.45, 0.44, vdd)
    print(f"k {k:.3f} /V, mirror 1 factor {factor:.4f} against {hand:.4f}")
    assert factor == pytest.approx(hand, rel=1e-12) and factor > 1.1


def test_voltage_loop_crossing_by_hand():
    # inside the current loop's band VOUT follows G, so T = beta GmEA / (s C_G)
    values, _ = loops.built_values("tt", 0.0, 300e-12)
    hand = values["beta"] * values["GmEA"] / (2 * math.pi * values["CG"])
    prediction = loops.predict("vloop", "tt", 0.0, 300e-12)
    print(f"vloop at tt: {prediction}, hand {hand:.4g} Hz")
    assert prediction.judged
    assert prediction.ugf_hz == pytest.approx(hand, rel=0.1)
    assert 60.0 < prediction.pm_deg < 90.0


def test_predictions_on_the_fixture():
    rows = factors.compare(factors.read_points(FIXTURE), loops.predict)
    print(factors.table(rows))
    for row in rows:
        if row.bench == "vloop":
            assert row.status == "pass"
        else:
            assert not row.judged and "resonance near 0.9 MHz" in row.status
    schematic = loops.predict("iloop", "tt", 0.0, 300e-12, netlist="schematic")
    assert schematic.judged


def test_unknown_bench_or_corner_fails():
    with pytest.raises(loops.PredictionError):
        loops.predict("psrr", "tt", 0.0, 50e-12)
    with pytest.raises(loops.PredictionError):
        loops.predict("vloop", "tt_hot", 0.0, 50e-12)


def test_placement_without_a_count_fails(tmp_path):
    path = tmp_path / "ldo.toml"
    path.write_text(loops.BUILT.read_text().replace('unit = "plong"\ncount = 3', 'unit = "plong"'))
    with pytest.raises(loops.PredictionError, match="cannot read a count") as error:
        loops.read_built(path)
    print(error.value)

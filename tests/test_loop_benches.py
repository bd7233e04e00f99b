# Loop probes and their reader, on stand-in cores

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from verdrop.regulator import loopread, run_bench
from verdrop.regulator.loopread import ResponseError
from verdrop.spice import ROOT, SimulationError

CASES = Path(__file__).resolve().parent / "cases"
LOAD = CASES / "standin_cload.spice"
SHOWN = ("op_vout_v", "op_iq_ua", "largest_node_v", "op_attempts", "false_point", "dc_gain_db", "ugf_hz", "pm_deg",
         "crossings_180", "conditional", "gm_db", "gm_hz", "sweep_op_moved_mv", "sweep_op_moved_ua")

# Stand-in loop gains as written in tests/cases/loop_*.spice: the gain, the poles and the
# (zero, pole) pairs, in Hz
PM44 = (1000, (1e3, 697e3, 50e6), ())
PM46 = (1000, (1e3, 774e3, 50e6), ())
MODELS = {"rise_fall": (0.5, (1e6, 100e6), ((1e3, 100e3),)),
          "two_falls": (10, (1e3,), ((30e3, 300e3),) * 2),
          "below": (0.5, (10e3,), ()),
          "pm44": PM44,
          "pm46": PM46,
          "conditional": (1e4, (1e3, 1e3, 1e3, 10e6), ((10e3, 1e6),) * 2)}

# Each stand-in drives VOUT through 10 mOhm into two 1 kOhm sense loads and the 50 pF bench load.
# The probe measures the loop with that divider in it, so the hand loop gain includes it.
ROUT = 10e-3
RLOADS = 500.0
CLOAD = 50e-12


def probe(bench, case, tmp_path, load="5m"):
    figures = run_bench(bench, [CASES / f"loop_{case}.spice", LOAD], {"vdd": 1.6, "cload": "50p", "iload": load},
                        tmp_path)
    for line in loopread.report(tmp_path):
        name, value = line.split(" = ")
        figures[name] = float(value)
    shown = {name: figures[name] for name in SHOWN if name in figures}
    print(f"{bench} on loop_{case}, IL {load}: {shown}")
    return figures


# hand calculation

def loop_gain(freq, model):
    gain, poles, leads = model
    jf = 1j * np.asarray(freq, dtype=float)
    value = gain * np.ones_like(jf)
    for pole in poles:
        value = value / (1 + jf / pole)
    for zero, pole in leads:
        value = value * (1 + jf / zero) / (1 + jf / pole)
    load = 1 / (1 / RLOADS + 2 * np.pi * jf * CLOAD)
    return value * load / (ROUT + load)


def loop_phase(freq, model):
    """Unwrapped phase in degrees, from the arctangent of each factor."""
    _, poles, leads = model
    freq = np.asarray(freq, dtype=float)
    degrees = -sum(np.degrees(np.arctan(freq / pole)) for pole in poles)
    degrees = degrees + sum(np.degrees(np.arctan(freq / zero) - np.arctan(freq / pole)) for zero, pole in leads)
    load = 1 / (1 / RLOADS + 2j * np.pi * freq * CLOAD)
    return degrees + np.degrees(np.angle(load / (ROUT + load)))


def sign_changes(function, low=100.0, high=1e9):
    """Frequencies where function changes sign, each with True where it falls."""
    grid = np.logspace(math.log10(low), math.log10(high), 7001)
    values = function(grid)

    # refine each bracket by bisection on log frequency
    found = []
    for k in np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]:
        below, above = math.log10(grid[k]), math.log10(grid[k + 1])
        for _ in range(60):
            middle = (below + above) / 2
            if np.sign(function(np.array([10 ** middle]))[0]) == np.sign(values[k]):
                below = middle
            else:
                above = middle
        found.append((10 ** below, bool(values[k] > values[k + 1])))
    return found


def hand_figures(model):
    def db(freq):
        return 20 * np.log10(np.abs(loop_gain(freq, model)))

    # take the margin at the last falling 0 dB crossing
    result = {"dc_gain_db": float(db(np.array([100.0]))[0]), "unity": sign_changes(db)}
    falling = [freq for freq, falls in result["unity"] if falls]
    if falling:
        result["ugf_hz"] = falling[-1]
        result["pm_deg"] = 180 + float(loop_phase(np.array([falling[-1]]), model)[0])

    # find every pass through -180 degrees, modulo 360
    edges = []
    for turn in range(-3, 2):
        edges += [freq for freq, _ in sign_changes(lambda freq: loop_phase(freq, model) - (360 * turn - 180))]
    result["crossings"] = [(freq, float(db(np.array([freq]))[0])) for freq in sorted(edges)]
    return result


def assert_matches_hand(figures, hand):
    shown = {name: hand[name] for name in ("dc_gain_db", "ugf_hz", "pm_deg") if name in hand}
    print(f"hand: {shown}, -180 degrees at {[(round(freq), round(level, 3)) for freq, level in hand['crossings']]}")
    assert figures["dc_gain_db"] == pytest.approx(hand["dc_gain_db"], abs=0.002)
    assert ("ugf_hz" in figures) == ("ugf_hz" in hand)
    assert ("pm_deg" in figures) == ("pm_deg" in hand)
    if "ugf_hz" in hand:
        assert figures["ugf_hz"] == pytest.approx(hand["ugf_hz"], rel=2e-4)
        assert figures["pm_deg"] == pytest.approx(hand["pm_deg"], abs=0.05)
    assert figures["crossings_180"] == len(hand["crossings"])
    if hand["crossings"]:
        freq, level = min(hand["crossings"], key=lambda crossing: abs(crossing[1]))
        assert figures["gm_db"] == pytest.approx(abs(level), abs=0.01)
        assert figures["gm_hz"] == pytest.approx(freq, rel=2e-4)
    else:
        assert "gm_db" not in figures and "gm_hz" not in figures


# probe response

@pytest.mark.parametrize("bench, case", [("vloop", "pm44"), ("iloop", "pm46"), ("vloop", "conditional")])
def test_probe_returns_the_loop_gain_of_the_stand_in(bench, case, tmp_path):
    probe(bench, case, tmp_path)
    freq, gain = loopread.read_response((tmp_path / "response.txt").read_text())
    error = np.abs(np.array(gain) / loop_gain(freq, MODELS[case]) - 1)
    print(f"{len(freq)} points from {freq[0]:g} to {freq[-1]:g} Hz, largest relative error {error.max():.2e}")
    assert len(freq) == 701
    assert freq[0] == pytest.approx(100) and freq[-1] == pytest.approx(1e9)
    assert error.max() < 1e-3


# unity-gain crossings

def test_falling_crossing_counts_after_a_rising_one(tmp_path):
    figures = probe("vloop", "rise_fall", tmp_path)
    hand = hand_figures(MODELS["rise_fall"])
    assert [falls for _, falls in hand["unity"]] == [False, True]
    assert hand["unity"][0][0] == pytest.approx(1732, rel=1e-3)
    assert_matches_hand(figures, hand)
    assert figures["ugf_hz"] == pytest.approx(45.50e6, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(66.91, abs=0.05)


def test_last_of_two_falling_crossings_counts(tmp_path):
    figures = probe("iloop", "two_falls", tmp_path)
    hand = hand_figures(MODELS["two_falls"])
    assert [falls for _, falls in hand["unity"]] == [True, False, True]
    assert hand["unity"][0][0] == pytest.approx(11.38e3, rel=1e-3)
    assert_matches_hand(figures, hand)
    assert figures["ugf_hz"] == pytest.approx(901.2e3, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(123.07, abs=0.05)


def test_gain_below_0_db_prints_no_margin(tmp_path):
    figures = probe("iloop", "below", tmp_path)
    assert_matches_hand(figures, hand_figures(MODELS["below"]))
    assert figures["false_point"] == 0
    assert figures["dc_gain_db"] == pytest.approx(-6.021, abs=0.002)
    assert "ugf_hz" not in figures and "pm_deg" not in figures
    assert loopread.main([str(tmp_path)]) == 0


# margins

@pytest.mark.parametrize("bench, case, margin", [("vloop", "pm44", 44.0), ("iloop", "pm46", 46.0)])
def test_margin_either_side_of_45_degrees(bench, case, margin, tmp_path):
    figures = probe(bench, case, tmp_path)
    assert_matches_hand(figures, hand_figures(MODELS[case]))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.02)
    assert (figures["pm_deg"] >= 45) == (margin > 45)
    assert figures["conditional"] == 0
    assert figures["gm_db"] == pytest.approx(34.1, abs=0.05)


def test_phase_through_180_above_0_db_is_conditional(tmp_path):
    figures = probe("vloop", "conditional", tmp_path)
    hand = hand_figures(MODELS["conditional"])
    assert [level > 0 for _, level in hand["crossings"]] == [True, True, False]
    assert_matches_hand(figures, hand)
    assert figures["conditional"] == 2
    assert figures["crossings_180"] == 3
    assert figures["pm_deg"] == pytest.approx(68.30, abs=0.05)
    assert figures["pm_deg"] > 45
    assert figures["gm_db"] == pytest.approx(24.22, abs=0.01)
    assert figures["gm_hz"] == pytest.approx(897.1e3, rel=1e-3)


# op guard

BENCHES = ["vloop", "iloop"]


def guarded(bench, case, tmp_path):
    """A guard stand-in for the sense pin at the break of the bench."""
    return probe(bench, f"{case}_{'vsense' if bench == 'vloop' else 'isense'}", tmp_path)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("case, vout, false", [("op_high_outside", 1.261, 1), ("op_high_inside", 1.259, 0),
                                               ("op_low_inside", 1.141, 0), ("op_low_outside", 1.139, 1)])
def test_op_outside_the_window_gives_no_margin(bench, case, vout, false, tmp_path):
    figures = guarded(bench, case, tmp_path)
    assert figures["op_vout_v"] == pytest.approx(vout, abs=1e-6)
    assert figures["false_point"] == false
    assert figures["op_attempts"] == 1 + 5 * false
    assert (tmp_path / "false_point.txt").is_file() == bool(false)
    assert (tmp_path / "response.txt").is_file() != bool(false)
    assert ("pm_deg" in figures) == (not false)
    if not false:
        assert figures["pm_deg"] == pytest.approx(45.99, abs=0.02)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("case, iq, false", [("draws_little", 0.1, 0), ("feeds_little", -0.1, 1)])
def test_current_fed_back_into_vin_gives_no_margin(bench, case, iq, false, tmp_path):
    figures = guarded(bench, case, tmp_path)
    assert figures["op_iq_ua"] == pytest.approx(iq, abs=0.002)
    assert figures["false_point"] == false
    assert ("pm_deg" in figures) == (not false)


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("case, largest, false", [("node_inside", 9.9, 0), ("node_outside", 10.1, 1)])
def test_node_beyond_10_v_gives_no_margin(bench, case, largest, false, tmp_path):
    figures = guarded(bench, case, tmp_path)
    assert figures["largest_node_v"] == pytest.approx(largest, abs=1e-6)
    assert figures["false_point"] == false
    assert ("pm_deg" in figures) == (not false)


@pytest.mark.parametrize("bench", BENCHES)
def test_op_that_holds_only_with_the_third_shunt_keeps_it_for_the_sweeps(bench, tmp_path):
    figures = guarded(bench, "shunt_third", tmp_path)
    assert figures["op_attempts"] == 3
    assert figures["op_vout_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["false_point"] == 0

    # a sweep reset back to the 10 TOhm shunt would find the set point 100 mV higher
    assert figures["sweep_op_moved_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pm_deg"] == pytest.approx(45.99, abs=0.02)


@pytest.mark.parametrize("load", ["0", "5m"])
def test_iq_is_the_vin_current_less_the_load(load, tmp_path):
    figures = probe("iloop", "pm46", tmp_path, load)
    assert figures["op_iq_ua"] == pytest.approx(4.0, abs=0.001)
    assert figures["op_vout_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["false_point"] == 0


def test_false_op_prints_a_note_and_no_figures(tmp_path, capsys):
    guarded("iloop", "op_high_outside", tmp_path)
    capsys.readouterr()
    assert loopread.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "=" not in printed and "false op" in printed


# missing or garbled input

@pytest.mark.parametrize("bench, case", [("vloop", "absent"), ("iloop", "garbled")])
def test_missing_or_garbled_stand_in_fails(bench, case, tmp_path):
    with pytest.raises(SimulationError) as error:
        probe(bench, case, tmp_path)
    print(f"{bench} on loop_{case}: {error.value}")


def test_reader_runs_as_sign_off_calls_it(tmp_path):
    probe("vloop", "pm44", tmp_path)
    result = subprocess.run([sys.executable, "-m", "verdrop.regulator.loopread"], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    print(result.stdout)
    assert result.returncode == 0
    assert result.stdout.splitlines() == loopread.report(tmp_path)


def test_missing_response_fails_the_reader(tmp_path, capsys):
    with pytest.raises(ResponseError):
        loopread.report(tmp_path)
    assert loopread.main([str(tmp_path)]) == 1
    print(capsys.readouterr().err)


def test_reader_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = loopread.main([])
    print(f"no folder: exit status {status}")
    assert status == 2


GOOD = "1.0e+02 1.0e+01 -1.0e-01\n1.0e+03 1.0e+00 -1.0e+00\n"


@pytest.mark.parametrize("text", [
    "", GOOD.splitlines()[0] + "\n",
    GOOD + "1.0e+04 1.0e-01\n",
    GOOD + "1.0e+04 1.0e-01 settled\n",
    GOOD + "1.0e+04 1.0e-01 -1.0e-01 0\n",
    GOOD + "1.0e+04 nan -1.0e-01\n",
    GOOD + "1.0e+04 inf -1.0e-01\n",
    GOOD + "1.0e+04 0 0\n",
    GOOD + "1.0e+03 1.0e-01 -1.0e-01\n",
    "1.0e+03 1.0e+00 -1.0e+00\n1.0e+02 1.0e+01 -1.0e-01\n",
    "0 1.0e+01 -1.0e-01\n1.0e+03 1.0e+00 -1.0e+00\n",
])
def test_garbled_response_fails_the_reader(text, tmp_path, capsys):
    (tmp_path / "response.txt").write_text(text)
    with pytest.raises(ResponseError) as error:
        loopread.report(tmp_path)
    print(f"{text!r}: {error.value}")
    assert loopread.main([str(tmp_path)]) == 1


def test_blank_lines_in_the_response_are_skipped():
    freq, gain = loopread.read_response("\n" + GOOD + "\n")
    assert freq == [100.0, 1000.0]
    assert gain == [complex(10, -0.1), complex(1, -1)]


# figures of written responses

def response(points):
    """Frequencies and gains from (Hz, dB, degrees) points."""
    points = list(points)
    freq = [point[0] for point in points]
    gain = [10 ** (point[1] / 20) * cmath.exp(1j * math.radians(point[2])) for point in points]
    return freq, gain


def test_integrator_crosses_at_its_own_frequency_with_90_degrees():
    freq = list(np.logspace(2, 9, 701))
    gain = [2e6 / (1j * f) for f in freq]
    found = loopread.figures(freq, gain)
    print(found)
    assert found["dc_gain_db"] == pytest.approx(20 * math.log10(2e4), abs=1e-9)
    assert found["ugf_hz"] == pytest.approx(2e6, rel=1e-9)
    assert found["pm_deg"] == pytest.approx(90, abs=1e-9)
    assert found["crossings_180"] == 0 and found["conditional"] == 0
    assert "gm_db" not in found


@pytest.mark.parametrize("phases, margin", [((-100, -190, -190), -10), ((170, 170, 170), -10), ((-100, -170, -170), 10)])
def test_margin_is_folded_into_180_degrees_either_side(phases, margin):
    found = loopread.figures(*response(zip((1, 10, 100), (30, 10, -10), phases)))
    print(f"phases {phases}: {found}")
    assert found["ugf_hz"] == pytest.approx(10 ** 1.5, rel=1e-9)
    assert found["pm_deg"] == pytest.approx(margin, abs=1e-9)


@pytest.mark.parametrize("phases, margin", [((-100, -120, -100, -150), 55), ((-100, -150, -100, -120), 70)])
def test_last_falling_crossing_counts_whether_worse_or_better(phases, margin):
    found = loopread.figures(*response(zip((1, 10, 100, 1000), (20, -20, 20, -20), phases)))
    print(f"phases {phases}: {found}")
    assert found["ugf_hz"] == pytest.approx(10 ** 2.5, rel=1e-9)
    assert found["pm_deg"] == pytest.approx(margin, abs=1e-9)


def test_gain_touching_0_db_from_above_is_no_crossing():
    found = loopread.figures(*response([(1, 6, -90), (10, 0, -90), (100, 6, -90)]))
    print(found)
    assert "ugf_hz" not in found and "pm_deg" not in found


@pytest.mark.parametrize("levels, least, at", [((20, 10, -2, -4), 3, 10 ** 2.5), ((-2, -4, 12, 20), 3, 10 ** 0.5)])
def test_gain_margin_is_the_crossing_nearest_0_db(levels, least, at):
    found = loopread.figures(*response(zip((1, 10, 100, 1000), levels, (-170, -190, -170, -190))))
    print(f"levels {levels}: {found}")
    assert found["crossings_180"] == 3
    assert found["gm_db"] == pytest.approx(least, abs=1e-9)
    assert found["gm_hz"] == pytest.approx(at, rel=1e-9)


@pytest.mark.parametrize("levels, conditional", [((0.3, 0.1, -3), 1), ((-0.1, -0.3, -3), 0)])
def test_conditional_crossing_must_lie_above_0_db(levels, conditional):
    found = loopread.figures(*response(zip((1, 10, 100), levels, (-170, -190, -200))))
    print(f"levels {levels}: {found}")
    assert found["crossings_180"] == 1
    assert found["conditional"] == conditional
    assert found["gm_db"] == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("phases, conditional", [((-170, -195, -200), 1), ((-170, -178, -181), 0)])
def test_conditional_crossing_must_lie_below_the_unity_gain_frequency(phases, conditional):
    found = loopread.figures(*response(zip((1, 10, 100), (3, -3, 3), phases)))
    print(f"phases {phases}: {found}")
    assert found["ugf_hz"] == pytest.approx(10 ** 0.5, rel=1e-9)
    assert found["crossings_180"] == 1
    assert found["conditional"] == conditional


def test_phase_wrapping_past_180_is_unwrapped():
    freq = [1, 10, 100, 1000]
    found = loopread.figures(*response(zip(freq, (30, 20, 10, -10), (-150, -175, -185, -200))))
    print(found)
    assert found["crossings_180"] == 1
    assert found["gm_db"] == pytest.approx(15, abs=1e-9)
    assert found["pm_deg"] == pytest.approx(180 - 192.5, abs=1e-9)


def test_gain_touching_0_db_from_below_is_no_crossing():
    found = loopread.figures(*response([(1, -3, -90), (10, 0, -90), (100, -3, -90)]))
    print(found)
    assert "ugf_hz" not in found and "pm_deg" not in found


def test_phase_touching_180_degrees_counts_alike_from_either_side():
    above = loopread.figures(*response([(1, -3, -170), (10, -4, -180), (100, -5, -170)]))
    below = loopread.figures(*response([(1, -3, -190), (10, -4, -180), (100, -5, -190)]))
    print(f"from above: {above}\nfrom below: {below}")
    assert above["crossings_180"] == below["crossings_180"]


# a sweep whose op is not the judged one

@pytest.mark.parametrize("case, moved_mv, moved_ua, false", [("inside", 0.009, 0.009, 0),
                                                             ("outside_v", 0.011, 0.0, 1),
                                                             ("outside_i", 0.0, 0.011, 1)])
def test_sweep_whose_op_moved_gives_no_margin(case, moved_mv, moved_ua, false, tmp_path):
    figures = probe("iloop", f"sweep_moves_{case}", tmp_path)
    assert figures["op_attempts"] == 1
    assert figures["sweep_op_moved_mv"] == pytest.approx(moved_mv, abs=2e-4)
    assert figures["sweep_op_moved_ua"] == pytest.approx(moved_ua, abs=2e-4)
    assert figures["false_point"] == false
    assert (tmp_path / "false_point.txt").is_file() == bool(false)
    assert ("pm_deg" in figures) == (not false)

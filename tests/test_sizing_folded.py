"""Folded current amplifier: lcapy against ngspice, and review cases R1 and R4."""

import numpy as np
import pytest

from verdrop.sizing import devices, folded, model, proposal
from verdrop.sizing import response as rsp
from verdrop.spice import corners

DB_TOLERANCE = 0.05
DEG_TOLERANCE = 0.5


@pytest.fixture(scope="module")
def tt_points():
    op = devices.load("tt")
    corner = corners()["tt"]
    return {point: model.small_signal(op, proposal.PROPOSAL, corner, *point)[0]
            for point in ((0.0, 300e-12), (5e-3, 50e-12))}


def compare(freq, model_loop, spice_loop):
    db, deg = rsp.worst_difference(freq, model_loop, spice_loop)
    a, b = rsp.last_falling_crossing(freq, model_loop), rsp.last_falling_crossing(freq, spice_loop)
    pm = abs(a["pm_deg"] - b["pm_deg"]) if a and b else float("inf")
    ugf = rsp.ratio_error(a["ugf_hz"], b["ugf_hz"]) if a and b else float("inf")
    return {"db": db, "deg": deg, "pm": pm, "ugf": ugf}


def passes(errors):
    return errors["db"] <= DB_TOLERANCE and errors["deg"] <= DEG_TOLERANCE and errors["pm"] <= DEG_TOLERANCE \
        and errors["ugf"] <= 0.01


@pytest.mark.parametrize("cut", ["isense", "vsense", "node_a"])
def test_lcapy_matches_ngspice(tt_points, tmp_path, cut):
    for point, values in tt_points.items():
        freq, spice = folded.loop_spice(values, cut, tmp_path / cut)
        lcapy = folded.loop_lcapy(values, cut, freq)
        errors = compare(freq, lcapy, spice)
        print(f"{cut} at IL {point[0] * 1e3:g} mA, CL {point[1] * 1e12:g} pF: {folded.figures(freq, spice)}, "
              f"lcapy against ngspice {errors}")
        assert passes(errors)


def test_lcapy_just_past_tolerance_fails(tt_points, tmp_path):
    values = tt_points[(0.0, 300e-12)]
    freq, spice = folded.loop_spice(values, "isense", tmp_path)
    lcapy = folded.loop_lcapy(values, "isense", freq)
    errors = compare(freq, lcapy * 10 ** (1.2 * DB_TOLERANCE / 20), spice)
    print(f"lcapy raised by {1.2 * DB_TOLERANCE} dB: {errors}")
    assert not passes(errors)
    errors = compare(freq, lcapy * np.exp(1j * np.radians(1.2 * DEG_TOLERANCE)), spice)
    assert not passes(errors)


def test_missing_value_fails(tt_points):
    values = dict(tt_points[(0.0, 300e-12)])
    del values["gm5"]
    with pytest.raises(folded.ModelError, match="gm5"):
        folded.elements(values)
    with pytest.raises(folded.ModelError):
        folded.elements(tt_points[(0.0, 300e-12)], form="series")
    with pytest.raises(folded.ModelError):
        folded.elements(tt_points[(0.0, 300e-12)], cut="vin")


def test_r1_parallel_form_never_reaches_unity_and_nested_form_does(tt_points, tmp_path):
    for point, values in tt_points.items():
        # the first plan's EA, 10 uS as the review had it, summed at A
        freq, parallel = folded.loop_spice(dict(values, GmEA=10e-6), "vsense", tmp_path / "parallel",
                                           form="parallel")
        freq, nested = folded.loop_spice(values, "vsense", tmp_path / "nested")
        peak = float(rsp.magnitude_db(parallel).max())
        figures = folded.figures(freq, nested)
        print(f"R1 at IL {point[0] * 1e3:g} mA, CL {point[1] * 1e12:g} pF: parallel peak {peak:.1f} dB, "
              f"nested {figures}")
        assert peak < 0.0
        assert rsp.last_falling_crossing(freq, parallel) is None
        assert figures["dc_gain_db"] >= 40.0 and "pm_deg" in figures


def test_r4_node_a_break_sees_both_loops(tt_points, tmp_path):
    values = dict(tt_points[(0.0, 300e-12)], GmEA=10e-6)
    expected = 1 + values["beta"] * values["GmEA"] / values["gms"]
    freq, inner = folded.loop_spice(dict(values, GmEA=1e-18), "isense", tmp_path / "inner", form="parallel")
    crossing = rsp.last_falling_crossing(freq, inner)
    index = int(np.argmin(abs(freq - crossing["ugf_hz"])))
    freq, alone = folded.loop_spice(dict(values, GmEA=1e-18), "node_a", tmp_path / "alone", form="parallel")
    freq, both = folded.loop_spice(values, "node_a", tmp_path / "both", form="parallel")
    ratio = abs(both[index] / alone[index])
    print(f"R4: node A with and without the EA at {freq[index]:.3g} Hz: {ratio:.3f}, "
          f"1 + beta Gm_EA / g_s = {expected:.3f}")
    assert ratio == pytest.approx(expected, rel=0.1)


def test_r4_isense_break_returns_the_current_loop(tt_points, tmp_path):
    for point, values in tt_points.items():
        freq, closed = folded.loop_spice(values, "isense", tmp_path / "closed")
        freq, inner = folded.loop_spice(dict(values, GmEA=1e-18), "isense", tmp_path / "inner")
        a, b = rsp.last_falling_crossing(freq, closed), rsp.last_falling_crossing(freq, inner)
        folded_pm = proposal.wrapped(a["pm_deg"])
        print(f"R4 at IL {point[0] * 1e3:g} mA, CL {point[1] * 1e12:g} pF: ISENSE break {a['ugf_hz']:.4g} Hz, "
              f"pm as read {a['pm_deg']:.1f}, folded {folded_pm:.1f}; current loop alone {b['ugf_hz']:.4g} Hz, "
              f"{b['pm_deg']:.1f}")
        # the outer loop crosses only about six times lower at IL = 0 and 300 pF, which moves
        # the crossing by 8% and the margin by 5 degrees there
        assert a["ugf_hz"] == pytest.approx(b["ugf_hz"], rel=0.15)
        assert folded_pm == pytest.approx(b["pm_deg"], abs=6.0)


def test_s3_margin_as_read_is_a_turn_high_with_the_outer_loop_closed(tt_points, tmp_path):
    # the phase unwrapped from DC through the outer loop's encirclement carries one extra turn,
    # so a bench that reads it as it stands passes every loop
    values = tt_points[(0.0, 300e-12)]
    freq, closed = folded.loop_spice(values, "isense", tmp_path)
    read = rsp.last_falling_crossing(freq, closed)["pm_deg"]
    print(f"S3: pm as read {read:.1f} deg, folded {proposal.wrapped(read):.1f} deg")
    assert read - proposal.wrapped(read) == pytest.approx(360.0)

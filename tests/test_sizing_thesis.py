"""Thesis Type III equations against ngspice, with a failing case just past each tolerance."""

import pytest
import sympy

from verdrop.sizing import thesis
from verdrop.sizing import thesis_check as tc

VALUES = tc.CHECK_POINT
TOL = tc.TOLERANCE


@pytest.fixture
def work(tmp_path):
    return tmp_path


def scaled(expression, db):
    return expression * sympy.Float(10 ** (db / 20))


def test_b150_loop_matches_ngspice(work):
    result = tc.compare_loop(VALUES, work)
    result.report()
    assert result.passed


def test_b150_just_past_magnitude_tolerance_fails(work):
    result = tc.compare_loop(VALUES, work, scaled(thesis.return_ratio(), 1.2 * TOL["exact_db"]))
    result.report()
    assert not result.passed and result.errors["magnitude_db"] > TOL["exact_db"]


def test_b150_sign_error_fails(work):
    result = tc.compare_loop(VALUES, work, thesis.loop_gain())
    result.report()
    assert not result.passed and result.errors["phase_deg"] > 170


def test_b150_factor_two_fails(work):
    result = tc.compare_loop(VALUES, work, 2 * thesis.return_ratio())
    result.report()
    assert not result.passed


def test_b150_swapped_mirror2_pole_and_zero_fails(work):
    g = thesis.SYMBOLS
    s = thesis.s
    swapped = thesis.h_i() * g["gm3"] * g["RAt"] * (1 + (s * g["CB"] + g["gm4"]) * g["RBt"]) / (
        (1 + (s * g["CA"] + g["gm2"]) * g["RAt"]) * (1 + (s * g["CB"] + g["gm4"] + g["gm5"]) * g["RBt"]))
    result = tc.compare_loop(VALUES, work, swapped)
    result.report()
    assert not result.passed


def test_h_i_and_its_poles_match_ngspice(work):
    result = tc.compare_h_i(VALUES, work)
    result.report()
    assert result.passed


def test_h_i_just_past_tolerance_fails(work):
    result = tc.compare_h_i(VALUES, work, scaled(thesis.h_i(), 1.2 * TOL["exact_db"]))
    result.report()
    assert not result.passed


def test_mirror1_pole_matches_ngspice(work):
    result = tc.compare_mirror1(VALUES, work)
    result.report()
    assert result.passed


def test_mirror1_pole_just_past_tolerance_fails(work):
    exact = thesis.evaluate(thesis.pole_p3_exact(), VALUES)
    result = tc.compare_mirror1(VALUES, work, pole=exact * (1 + 1.2 * TOL["exact_roots"]))
    result.report()
    assert not result.passed


def test_mirror1_pole_approximation_fails_at_rest(work):
    # at rest M2 idles below its threshold, so 1/RA and not g_m2 sets the pole
    rest = dict(VALUES, gm2=3e-9, gm3=24e-9, RAt=4e6)
    result = tc.compare_mirror1(rest, work)
    result.report()
    assert result.errors["p3_exact"] <= TOL["exact_roots"]
    assert result.errors["p3_approx"] > 0.9


def test_mirror2_pole_and_zero_match_ngspice(work):
    result = tc.compare_mirror2(VALUES, work)
    result.report()
    assert result.passed


def test_mirror2_swapped_pole_and_zero_fails(work):
    pole = thesis.evaluate(thesis.pole_p4_exact(), VALUES)
    zero = thesis.evaluate(thesis.zero_z2_exact(), VALUES)
    result = tc.compare_mirror2(VALUES, work, pole=zero, zero=pole)
    result.report()
    assert not result.passed


def test_dc_gain_matches_ngspice(work):
    result = tc.compare_dc(VALUES, work)
    result.report()
    assert result.passed


def test_dc_gain_ratio_form_fails_at_small_f2(work):
    # the ratio form of 3.32 drops the '1 +' term, which at F2 = 2 leaves it a third low
    result = tc.compare_dc(dict(VALUES, gm5=VALUES["gm4"] * 2), work)
    result.report()
    assert result.errors["exact"] <= TOL["exact_roots"]
    assert result.errors["with_one"] <= TOL["approx_dc"]
    assert result.errors["ratio_form"] > TOL["approx_dc"]


def test_dc_gain_forms_fail_when_ra_loads_m2(work):
    result = tc.compare_dc(dict(VALUES, RAt=VALUES["RAt"] / 5), work)
    result.report()
    assert result.errors["exact"] <= TOL["exact_roots"]
    assert not result.passed


def test_unity_gain_and_margin_equations(work):
    result = tc.compare_margin(VALUES, work)
    result.report()
    assert result.passed


def test_margin_just_past_tolerance_fails(work):
    omega_u, margin = tc.approximate_margin(VALUES)
    spice = tc.compare_margin(VALUES, work)
    sign = 1 if margin > spice.figures["pm_spice"] else -1
    result = tc.compare_margin(VALUES, work, margin=spice.figures["pm_spice"] + sign * 1.05 * TOL["approx_pm"])
    result.report()
    assert not result.passed


def test_unity_gain_factor_two_fails(work):
    omega_u, _ = tc.approximate_margin(VALUES)
    result = tc.compare_margin(VALUES, work, omega_u=2 * omega_u)
    result.report()
    assert not result.passed


def test_design_equation_gives_sixty_degrees(work):
    for printed in (None, False):
        result = tc.compare_design(VALUES, work, printed)
        result.report()
        assert result.passed


def test_design_equation_as_printed_misses_sixty_degrees(work):
    # 3.39 as printed swaps C_A and C_B; the margin lands far from 60 degrees
    result = tc.compare_design(VALUES, work, printed=True)
    result.report()
    assert not result.passed


def test_design_equation_factor_two_fails(work):
    values, target = tc.designed_point(VALUES, None)
    doubled = dict(values, gm3=2 * values["gm3"])
    freq, spice = tc.loop_spice(doubled, work)
    crossing = tc.rsp.last_falling_crossing(freq, spice)
    print(f"3.38 with twice its gain: pm_deg = {crossing['pm_deg']:.2f}")
    assert abs(crossing["pm_deg"] - 60) > TOL["design_pm"]


def test_adaptive_bias_matches_ngspice(work):
    result = tc.compare_adaptive_bias(work)
    result.report()
    assert result.passed
    figures = result.figures
    assert figures["dc_db_1u"] - figures["dc_db_2u"] == pytest.approx(3.0103, abs=0.01)


def test_adaptive_bias_wrong_law_fails(work):
    def linear(gm_ref, rg_ref, bias_ref, bias):
        return gm_ref * bias / bias_ref, rg_ref * bias_ref / bias

    result = tc.compare_adaptive_bias(work, law=linear)
    result.report()
    assert not result.passed


def test_missing_value_fails():
    with pytest.raises(KeyError, match="gm5"):
        thesis.evaluate(thesis.dc_gain_exact(), {k: v for k, v in VALUES.items() if k != "gm5"})


def test_mirror2_pole_just_past_tolerance_fails(work):
    pole = thesis.evaluate(thesis.pole_p4_exact(), VALUES)
    result = tc.compare_mirror2(VALUES, work, pole=pole * (1 + 1.2 * TOL["exact_roots"]))
    result.report()
    assert not result.passed and result.errors["p4"] > TOL["exact_roots"]


def test_design_margin_just_past_tolerance_fails():
    result = tc.Comparison("60 degree margin at its limit")
    tc.check(result, "pm_deg", TOL["design_pm"], TOL["design_pm"])
    assert result.passed
    tc.check(result, "pm_deg", TOL["design_pm"] * 1.02, TOL["design_pm"])
    assert not result.passed


def test_adaptive_bias_just_past_tolerance_fails(work):
    # a g_m 1.5% high moves the DC gain by 0.13 dB, past the 0.1 dB allowed
    def high(gm_ref, rg_ref, bias_ref, bias):
        gm_value, rg_value = thesis.adaptive_bias(gm_ref, rg_ref, bias_ref, bias)
        return gm_value * 1.015, rg_value

    result = tc.compare_adaptive_bias(work, law=high)
    result.report()
    assert not result.passed and result.errors["dc_db"] > 2 * TOL["exact_db"]

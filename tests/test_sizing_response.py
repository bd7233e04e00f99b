"""Loop figures read from a response: the last falling crossing and its margin."""

import math

import numpy as np
import pytest

from verdrop.sizing import response as rsp

FREQ = rsp.frequencies(1.0, 1e10, 40)
S = 2j * np.pi * FREQ


def two_pole(gain, first_hz, second_hz):
    return gain / ((1 + S / (2 * np.pi * first_hz)) * (1 + S / (2 * np.pi * second_hz)))


def test_single_pole_against_hand_calculation():
    # T = 100 / (1 + s / wp): crossing at wp sqrt(100^2 - 1), margin 180 - atan(sqrt(9999))
    loop = 100 / (1 + S / (2 * np.pi * 1e3))
    crossing = rsp.last_falling_crossing(FREQ, loop)
    expected_hz = 1e3 * math.sqrt(100 ** 2 - 1)
    expected_pm = 180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1)))
    print(f"single pole: ugf {crossing['ugf_hz']:.1f} Hz (hand {expected_hz:.1f}), "
          f"pm {crossing['pm_deg']:.2f} (hand {expected_pm:.2f})")
    assert crossing["ugf_hz"] == pytest.approx(expected_hz, rel=0.01)
    assert crossing["pm_deg"] == pytest.approx(expected_pm, abs=0.2)


def test_rising_and_falling_crossings_pick_the_falling_one():
    inner = two_pole(10.0, 1e5, 1e7)
    outer = 100 / (1 + S / (2 * np.pi * 10.0))
    seen = inner / (1 + outer * inner)
    first = rsp.first_crossing(FREQ, seen)
    last = rsp.last_falling_crossing(FREQ, seen)
    own = rsp.last_falling_crossing(FREQ, inner)
    print(f"first crossing {first['ugf_hz']:.3g} Hz at {first['pm_deg'] - 180:.1f} deg, "
          f"last falling {last['ugf_hz']:.3g} Hz, pm {last['pm_deg']:.1f}; inner alone pm {own['pm_deg']:.1f}")
    assert first["ugf_hz"] < 1e4 and 70 < first["pm_deg"] - 180 < 95
    assert last["ugf_hz"] == pytest.approx(own["ugf_hz"], rel=0.05)
    assert last["pm_deg"] == pytest.approx(own["pm_deg"], abs=2)


def test_no_crossing_gives_none():
    assert rsp.last_falling_crossing(FREQ, 0.5 / (1 + S / 1e3)) is None
    assert rsp.first_crossing(FREQ, 0.5 / (1 + S / 1e3)) is None


@pytest.mark.parametrize("freq, values", [
    ([1.0, 2.0, 3.0], [1.0, 2.0]),
    ([1.0, 2.0, 3.0], [1.0, float("nan"), 2.0]),
    ([1.0, 3.0, 2.0], [1.0, 2.0, 3.0]),
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
])
def test_garbled_response_fails(freq, values):
    with pytest.raises(rsp.ResponseError):
        rsp.last_falling_crossing(freq, values)


def test_worst_difference_in_both_orders():
    one = two_pole(100.0, 1e3, 1e6)
    other = one * 10 ** (0.3 / 20) * np.exp(1j * np.radians(2.0))
    for a, b in ((one, other), (other, one)):
        db, deg = rsp.worst_difference(FREQ, a, b)
        assert db == pytest.approx(0.3, abs=1e-9)
        assert deg == pytest.approx(2.0, abs=1e-9)


def test_match_roots_ignores_order_and_needs_equal_counts():
    roots = [-1e3, -2e6 + 1e6j, -2e6 - 1e6j]
    assert rsp.match_roots(roots, roots[::-1]) == pytest.approx(0.0)
    assert rsp.match_roots([-1e3 * 1.02], [-1e3]) == pytest.approx(0.02)
    with pytest.raises(rsp.ResponseError):
        rsp.match_roots(roots, roots[:2])
    with pytest.raises(rsp.ResponseError):
        rsp.match_roots([], [])


def test_ratio_error_of_zero_reference_fails():
    with pytest.raises(rsp.ResponseError):
        rsp.ratio_error(1.0, 0.0)

# Loop figures from a frequency response

import math

import numpy as np


class ResponseError(Exception):
    """A response that cannot give the asked figure."""


def frequencies(start=1.0, stop=1e10, per_decade=20):
    """Log grid in Hz, the same points as ngspice 'ac dec per_decade start stop'."""
    decades = math.log10(stop / start)
    count = int(round(decades * per_decade)) + 1
    return start * 10.0 ** (np.arange(count) / per_decade)


def check_arrays(freq, response):
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) < 2:
        raise ResponseError("frequency and response must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(response)) or not np.all(np.isfinite(freq)):
        raise ResponseError("the response holds a value that is not finite")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ResponseError("frequencies must be positive and rising")
    return freq, response


def unwrapped_phase(freq, response):
    """Phase in degrees, unwrapped from the lowest frequency, which is taken within +-180."""
    freq, response = check_arrays(freq, response)
    return np.degrees(np.unwrap(np.angle(response)))


def magnitude_db(response):
    return 20.0 * np.log10(np.abs(np.asarray(response, dtype=complex)))


def last_falling_crossing(freq, response):
    """Unity-gain frequency and phase margin at the last falling 0 dB crossing.

    The response is the return ratio T, positive at DC for negative feedback, so the margin is
    180 degrees plus its unwrapped phase. Returns None where T never falls through 0 dB.
    """
    freq, response = check_arrays(freq, response)
    gain = magnitude_db(response)
    phase = unwrapped_phase(freq, response)
    falling = np.nonzero((gain[:-1] >= 0.0) & (gain[1:] < 0.0))[0]
    if len(falling) == 0:
        return None
    index = falling[-1]

    # interpolate on log frequency between the two points that bracket 0 dB
    share = gain[index] / (gain[index] - gain[index + 1])
    log_f = math.log10(freq[index]) + share * (math.log10(freq[index + 1]) - math.log10(freq[index]))
    phase_u = phase[index] + share * (phase[index + 1] - phase[index])
    return {"ugf_hz": 10.0 ** log_f, "pm_deg": 180.0 + phase_u}


def first_crossing(freq, response):
    """The first 0 dB crossing of either direction, as a plain 'meas ... when' would return it."""
    freq, response = check_arrays(freq, response)
    gain = magnitude_db(response)
    phase = unwrapped_phase(freq, response)
    sign = np.sign(gain)
    changes = np.nonzero(sign[:-1] != sign[1:])[0]
    if len(changes) == 0:
        return None
    index = changes[0]
    share = gain[index] / (gain[index] - gain[index + 1])
    log_f = math.log10(freq[index]) + share * (math.log10(freq[index + 1]) - math.log10(freq[index]))
    phase_u = phase[index] + share * (phase[index + 1] - phase[index])
    return {"ugf_hz": 10.0 ** log_f, "pm_deg": 180.0 + phase_u}


def dc_gain_db(response):
    return float(magnitude_db(response)[0])


def worst_difference(freq, model, reference, floor_db=-120.0):
    """Largest magnitude difference in dB and phase difference in degrees over the grid.

    Points where the reference lies below floor_db are left out, because both solvers return
    rounding noise there. Phase differences are taken modulo 360 degrees.
    """
    freq, model = check_arrays(freq, model)
    _, reference = check_arrays(freq, reference)
    keep = magnitude_db(reference) > floor_db
    if not np.any(keep):
        raise ResponseError(f"the reference lies below {floor_db} dB everywhere")
    db = np.abs(magnitude_db(model) - magnitude_db(reference))[keep]
    turn = np.angle(model / reference, deg=True)[keep]
    return float(db.max()), float(np.abs(turn).max())


def ratio_error(value, reference):
    """Relative error |value / reference - 1| of a real or complex figure."""
    if reference == 0:
        raise ResponseError("the reference figure is zero")
    return abs(complex(value) / complex(reference) - 1.0)


def match_roots(model, reference):
    """Pair two root lists by size and return the worst relative error of a pair."""
    def order(root):
        return (round(abs(root), 9 - int(math.floor(math.log10(abs(root) or 1.0)))), root.imag)

    model = sorted((complex(root) for root in model), key=order)
    reference = sorted((complex(root) for root in reference), key=order)
    if len(model) != len(reference):
        raise ResponseError(f"{len(model)} roots against {len(reference)}")
    if not model:
        raise ResponseError("no roots to compare")
    return max(ratio_error(a, b) for a, b in zip(model, reference))

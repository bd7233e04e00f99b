"""Bad inputs and edge cases of the sizing helpers."""

import numpy as np
import pytest

from verdrop.sizing import devices, model, proposal
from verdrop.sizing import response as rsp
from verdrop.sizing.ac import run_ac, run_pz
from verdrop.spice import SimulationError, corners

FREQ = rsp.frequencies(1.0, 1e8, 40)
S = 2j * np.pi * FREQ


def test_last_of_two_falling_crossings_is_taken():
    # +20 dB, down through 0 dB to -10 dB at 1 kHz, up to +10 dB at 100 kHz, down to -40 dB
    log_f = np.log10(FREQ)
    gain_db = np.interp(log_f, [0, 3, 5, 8], [20, -10, 10, -40])
    loop = 10 ** (gain_db / 20) * np.exp(-1j * np.radians(90 + 10 * log_f))
    falling = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    crossing = rsp.last_falling_crossing(FREQ, loop)
    print(f"falling crossings near {FREQ[falling]} Hz, taken {crossing['ugf_hz']:.4g} Hz, "
          f"pm {crossing['pm_deg']:.1f}")
    assert len(falling) == 2
    assert crossing["ugf_hz"] == pytest.approx(10 ** (5 + 3 * 10 / 50), rel=0.01)
    assert crossing["pm_deg"] == pytest.approx(90 - 10 * (5 + 0.6), abs=0.5)


def test_reference_below_the_floor_everywhere_fails():
    quiet = np.full(len(FREQ), 1e-9, dtype=complex)
    with pytest.raises(rsp.ResponseError, match="below"):
        rsp.worst_difference(FREQ, quiet, quiet)


def test_sweep_whose_current_does_not_rise_fails():
    flat = {"vgs": list(np.linspace(0, 1, 20))}
    flat.update({field: [1e-9] * 20 for field in devices.FIELDS})
    with pytest.raises(devices.OperatingPointError, match="does not rise"):
        devices.Sweep("flat", flat)


def test_current_past_the_sweep_fails_the_rest_point():
    op = devices.load("tt")
    with pytest.raises(model.RestPointError, match="needs more than"):
        model.solve_voltage(op["nunit"], 2, 1e6, 1.0)


def test_proposal_without_a_rest_point_fails():
    # a leakage replica far larger than M5 leaves M5 nothing to pull P up with
    op = devices.load("tt")
    starved = proposal.PROPOSAL.at(leak_replica=1e12)
    with pytest.raises(model.RestPointError, match="cannot supply the pull-down"):
        model.rest_point(op, starved, corners()["tt"])


def test_failing_ac_run_raises(tmp_path):
    with pytest.raises(SimulationError, match="ngspice failed"):
        run_ac("* broken", ["r1 a 0 nonsense", "i1 0 a ac 1"], {"v": "v(a)"}, tmp_path)


def test_failing_pz_run_raises(tmp_path):
    with pytest.raises(SimulationError):
        run_pz("* broken", ["r1 a 0 nonsense", "i1 0 a ac 1"], ("0", "a"), ("a", "0"), "cur", tmp_path)

"""Design-review cases R2, R8 and R9 and the turn-on current of G1, on the first proposal."""

import pytest

from verdrop.sizing import devices, largesignal, model, proposal
from verdrop.spice import corners

PROPOSAL = proposal.PROPOSAL
EDGE_MARGIN = 0.12
FAST_DELAY = 5e-9


@pytest.fixture(scope="module")
def ops():
    return devices.load_all()


@pytest.fixture(scope="module")
def result(ops, tmp_path_factory):
    return proposal.evaluate(ops, PROPOSAL, tmp_path_factory.mktemp("review"), loads=[0.0, 5e-3],
                             cloads=[50e-12, 300e-12])


@pytest.mark.parametrize("point", [(0.0, 300e-12), (5e-3, 50e-12)])
def test_r2_current_loop_margin(result, point):
    for name, entry in result.items():
        figures = entry["loops"][point]["iloop"]
        print(f"R2 {name}, IL {point[0] * 1e3:g} mA, CL {point[1] * 1e12:g} pF: ugf "
              f"{figures['ugf_hz'] / 1e3:.1f} kHz, pm {figures['pm_wrapped']:.1f} deg "
              f"(as read {figures['pm_deg']:.1f})")
    least = min(entry["loops"][point]["iloop"]["pm_wrapped"] for entry in result.values())
    assert least >= 45.0


def test_r2_outer_loop_crosses_below_the_inner(result):
    for name, entry in result.items():
        for point, figures in entry["loops"].items():
            inner, outer = figures["iloop_inner"]["ugf_hz"], figures["vloop"]["ugf_hz"]
            print(f"{name} {point}: inner {inner / 1e3:.1f} kHz, outer {outer / 1e3:.2f} kHz, "
                  f"vloop dc {figures['vloop']['dc_gain_db']:.1f} dB, pm {figures['vloop']['pm_wrapped']:.1f}")
            assert outer * 3 < inner
            assert figures["vloop"]["dc_gain_db"] >= 40.0
            assert figures["vloop"]["pm_wrapped"] >= 45.0


def test_r8_quiescent_sum(ops):
    totals = {}
    for name, corner in corners().items():
        lines = model.quiescent(ops[name], PROPOSAL, corner)
        totals[name] = lines["total"]
        parts = ", ".join(f"{key} {value * 1e6:.2f}" for key, value in lines.items())
        print(f"R8 {name}: {parts} uA")
    assert max(totals.values()) <= 20e-6
    divider = {name: model.quiescent(ops[name], PROPOSAL, corner)["divider"] for name, corner in corners().items()}
    assert divider["ff_hot"] / divider["tt"] == pytest.approx(1 / 0.85, rel=1e-6)
    assert divider["ss_cold"] / divider["tt"] == pytest.approx(0.87, rel=1e-6)


def test_r9_integration_against_a_transient(ops, tmp_path):
    corner = corners()["fs_hot"]
    levels = largesignal.gate_levels(ops["fs_hot"], PROPOSAL, corner)
    integrated = largesignal.undershoot(ops["fs_hot"], PROPOSAL, corner, 50e-12, 10e6, FAST_DELAY)
    simulated = largesignal.undershoot_spice(PROPOSAL, corner, levels, 50e-12, 10e6, FAST_DELAY, tmp_path)
    print(f"R9 fs_hot, 50 pF, 10 mV/ns after 5 ns: integration {integrated['undershoot_mv']:.1f} mV, "
          f"ngspice transient of the 40 fingers {simulated:.1f} mV")
    assert integrated["undershoot_mv"] == pytest.approx(simulated, rel=0.03)


def slope_for(op, corner, limit_mv, delay):
    # twelve halvings of a log interval from 1 to 1000 mV/ns leave it within 2%
    low, high = 1e6, 1e9
    for _ in range(12):
        middle = (low * high) ** 0.5
        if largesignal.undershoot(op, PROPOSAL, corner, 50e-12, middle, delay)["undershoot_mv"] > limit_mv:
            low = middle
        else:
            high = middle
    return high


def test_r9_undershoot_and_g1_turn_on(ops):
    for name, corner in corners().items():
        op = ops[name]
        table = []
        for slope, delay in ((10e6, 0.0), (10e6, FAST_DELAY), (15e6, FAST_DELAY)):
            dip = largesignal.undershoot(op, PROPOSAL, corner, 50e-12, slope, delay)
            table.append(f"{slope / 1e6:g} mV/ns after {delay * 1e9:g} ns: {dip['undershoot_mv']:.1f} mV")
        need = slope_for(op, corner, 120.0, FAST_DELAY)
        values, _ = model.small_signal(op, PROPOSAL, corner, 0.0, 50e-12)
        fast_cap = values["Cp"] + values["CgsN"] + values["CgdN"]
        turn_on = model.turn_on_current(op, PROPOSAL, corner)
        available = turn_on["m5_max"] / fast_cap
        print(f"R9 {name}, swing {dip['p_swing']:.3f} V: " + "; ".join(table))
        print(f"   needs {need / 1e6:.1f} mV/ns after 5 ns for 120 mV; F1 F2 (IA0 - I_TH,A) "
              f"{turn_on['formula'] * 1e6:.1f} uA, M5 gives {turn_on['m5_max'] * 1e6:.1f} uA into "
              f"{fast_cap * 1e15:.0f} fF, {available / 1e6:.0f} mV/ns")
        assert available * (1 - EDGE_MARGIN) > need

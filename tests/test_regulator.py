# Quick checks of the compiled regulator at its dc points and after a small load kick

import math
from pathlib import Path

import pytest

from verdrop.regulator import VREF, dc_point, kick, run_bench, settled, true_point
from verdrop.spice import ROOT, SimulationError, corners, model_library

CASES = Path(__file__).resolve().parent / "cases"

# beta of verdrop_divider: FB after 6 of 12 equal segments
BETA = 6 / 12
# late ripple that counts as settled, against the 60 uA kick
BAND_MV = 0.5


def test_dc_point_at_tt_matches_the_hand_figures(tmp_path):
    values = dc_point(corners()["tt"], 1.8, 0.0, tmp_path)
    print(f"tt, 1.8 V, IL 0: VOUT {values['vout_v']:.4f} V (VREF / beta = {VREF / BETA:.4f} V), "
          f"Iq {values['iq_ua']:.3f} uA from VIN, {values['iq_vss_ua']:.3f} uA into VSS, P {values['p_v']:.3f} V")
    assert abs(values["vout_v"] - VREF / BETA) < 0.003
    assert values["iq_ua"] <= 20
    assert abs(values["iq_ua"] / values["iq_vss_ua"] - 1) < 0.01


# one point a corner: no load where the power-up is quiet, and fs_hot at 1.6 V and 5 mA, where the
# first circuit had a second dc point
OP_AGAINST_POWER_UP = [("tt", 1.8, 0), ("ss_cold", 1.6, 0), ("ff_hot", 2.0, 0), ("sf_cold", 1.6, 0),
                       ("fs_hot", 1.6, 5e-3)]


@pytest.mark.parametrize("name, vin, load", OP_AGAINST_POWER_UP)
def test_dc_bench_from_the_op_agrees_with_the_power_up(name, vin, load, tmp_path):
    corner = corners()[name]
    cells = [ROOT / "designs" / "ldo" / "verdrop_ldo.spice", ROOT / "designs" / "ldo" / "verdrop_ldo_core.spice",
             ROOT / "designs" / "primitives" / "verdrop_cload.spice"]
    header = [f".lib {model_library()} {corner['process']}", f".temp {corner['temp']}"]
    params = {"vdd": vin, "iload": load}
    bench = run_bench("dc", cells, params, tmp_path / "op", header=header)
    power_up = run_bench("dc_powerup", cells, params, tmp_path / "power_up", benches=CASES, header=header)
    print(f"{name}, {vin} V, IL {load * 1e3:g} mA: from the op {bench['vout_v']:.5f} V and {bench['iq_ua']:.3f} uA, "
          f"after a power-up {power_up['vout_v']:.5f} V and {power_up['iq_ua']:.3f} uA")
    assert abs(bench["vout_v"] - power_up["vout_v"]) < 0.5e-3
    assert bench["iq_ua"] == pytest.approx(power_up["iq_ua"], rel=0.01)


def test_dc_point_at_full_load_leaves_room_for_m5(tmp_path):
    values = dc_point(corners()["tt"], 1.6, 5e-3, tmp_path)
    print(f"tt, 1.6 V, 5 mA: VOUT {values['vout_v']:.4f} V, P {values['p_v']:.3f} V")
    assert 1.14 <= values["vout_v"] <= 1.26
    assert values["p_v"] <= 1.6 - 0.1


def test_dc_point_at_fs_hot_full_load_regulates(tmp_path):
    values = dc_point(corners()["fs_hot"], 1.6, 5e-3, tmp_path)
    print(f"fs_hot, 1.6 V, 5 mA: VOUT {values['vout_v']:.4f} V, P {values['p_v']:.3f} V, FB {values['fb_v']:.4f} V")
    assert 1.14 <= values["vout_v"] <= 1.26


def test_light_load_kick_settles(tmp_path):
    ripple = kick(corners()["tt"], 1.8, 10e-6, "300p", tmp_path)
    print(f"tt, 1.8 V, 10 uA, 300 pF: {ripple:.3f} mV peak to peak 7 to 11 us after the kick")
    assert settled(ripple, BAND_MV)


def test_full_load_kick_settles(tmp_path):
    ripple = kick(corners()["tt"], 1.8, 5e-3, "50p", tmp_path)
    print(f"tt, 1.8 V, 5 mA, 50 pF: {ripple:.3f} mV peak to peak 7 to 11 us after the kick")
    assert settled(ripple, BAND_MV)


@pytest.mark.parametrize("ripple, inside", [(0.5, True), (0.501, False), (0.0, True)])
def test_band_edges(ripple, inside):
    assert settled(ripple, BAND_MV) is inside


@pytest.mark.parametrize("ripple, band", [(math.nan, BAND_MV), (-0.1, BAND_MV), ("0.2", BAND_MV), (0.2, 0.0)])
def test_garbled_ripple_cannot_be_judged(ripple, band):
    with pytest.raises(ValueError):
        settled(ripple, band)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        dc_point(corners()["tt"], 1.8, 0.0, tmp_path, core=tmp_path / "absent.spice")


POINT = {"fb_v": 0.6, "p_v": 0.9, "z_v": 0.9}


@pytest.mark.parametrize("changes, true", [
    ({}, True),
    ({"z_v": 0.9 - 0.00099}, True),
    ({"z_v": 0.9 - 0.00101}, False),
    ({"z_v": 0.9 + 0.00101}, False),
    ({"fb_v": 0.0}, True),
    ({"fb_v": -0.001}, False),
    ({"fb_v": 1.8}, True),
    ({"fb_v": 1.801}, False),
])
def test_false_point_edges(changes, true):
    assert true_point({**POINT, **changes}, 1.8) is true


@pytest.mark.parametrize("values", [{"fb_v": 0.6, "p_v": 0.9}, {**POINT, "z_v": math.nan}, {**POINT, "p_v": "n/a"}])
def test_garbled_point_cannot_be_judged(values):
    with pytest.raises(SimulationError):
        true_point(values, 1.8)

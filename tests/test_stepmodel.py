"""Turn-on model of the load-step study: hand figures and bad inputs."""

import math

import pytest

from verdrop.sizing import stepmodel

CORNER = {"name": "tt", "process": "tt", "temp": 27, "vdd": 1.8}


def rest(**changes):
    values = {"sensor": 0.6e-6, "m2": 100e-9, "m4": 10e-9, "m5": 80e-9, "f1": 8.0, "f2": 8.0,
              "c_sd": 20e-15, "c_a": 40e-15, "c_b": 160e-15, "c_p": 120e-15}
    values.update(changes)
    return values


def test_turn_on_against_hand_calculation():
    # n U_T = 1.3 * 25.87 mV = 33.6 mV; the dip reaches it after sqrt(2 * 50 pF * 33.6 mV / 50 kA/s)
    swing = 1.3 * 8.617333e-5 * 300.15
    freed = 0.6e-6 * (1 - math.exp(-1))
    dip = math.sqrt(2 * 50e-12 * swing / 5e4)
    sd = 20e-15 * swing / 0.6e-6
    a = 40e-15 * swing * math.log(1 + freed / 100e-9) / freed
    b = 160e-15 * swing * math.log(1 + 8 * freed / 10e-9) / (8 * freed)
    drive = 8 * (10e-9 + 8 * freed) - 80e-9
    result = stepmodel.turn_on(rest(), CORNER, 50e-12)
    print(f"delay {result['delay_s'] * 1e9:.2f} ns (hand {(dip + sd + a + b) * 1e9:.2f}), "
          f"drive {result['drive_a'] * 1e6:.2f} uA (hand {drive * 1e6:.2f})")
    assert dip == pytest.approx(8.2e-9, rel=0.01)
    assert result["delay_s"] == pytest.approx(dip + sd + a + b, rel=1e-9)
    assert result["slope_v_per_s"] == pytest.approx(drive / 120e-15, rel=1e-9)


def test_more_load_capacitance_delays_the_dip():
    small = stepmodel.turn_on(rest(), CORNER, 50e-12)
    large = stepmodel.turn_on(rest(), CORNER, 300e-12)
    assert large["dip_s"] == pytest.approx(small["dip_s"] * math.sqrt(6), rel=1e-9)


def test_a_stronger_rest_current_speeds_node_a():
    slow = stepmodel.turn_on(rest(sensor=0.3e-6), CORNER, 50e-12)
    fast = stepmodel.turn_on(rest(sensor=1.2e-6), CORNER, 50e-12)
    assert fast["a_s"] < slow["a_s"]
    assert fast["drive_a"] > slow["drive_a"]


def test_no_rest_current_is_an_error():
    with pytest.raises(stepmodel.ModelError):
        stepmodel.turn_on(rest(m4=0.0), CORNER, 50e-12)


def test_an_m5_that_gains_nothing_is_an_error():
    with pytest.raises(stepmodel.ModelError):
        stepmodel.turn_on(rest(m5=1e-3), CORNER, 50e-12)


def test_garbled_op_value_is_an_error():
    with pytest.raises(stepmodel.ModelError):
        stepmodel.read_values("node.p = 0.94\nnode.a = 1.2.3\n")


def test_op_values_are_read():
    values = stepmodel.read_values("title line\nnode.p = 9.4e-01\nxm1_out1.id = -1e-9\n")
    assert values == {"node.p": 0.94, "xm1_out1.id": -1e-9}


def test_netlist_without_devices_is_an_error(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt verdrop_ldo_core VIN VOUT VSS VREF VSENSE ISENSE\n.ends\n")
    with pytest.raises(stepmodel.ModelError):
        stepmodel.devices(path)


def test_devices_skip_dummies_and_keep_roles(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("Xm1_DUM0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.0\n"
                    "Xm1_OUT1 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.0\n"
                    "Xm1_DIODE9 A A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.0\n")
    found = stepmodel.devices(path)
    assert [(device["group"], device["role"], device["d"]) for device in found] == [("m1", "OUT", "b"),
                                                                                      ("m1", "DIODE", "a")]


def test_a_pull_down_without_threshold_is_an_error():
    fingers = [{"name": "xmsp_1", "group": "msp", "role": "", "d": "d", "g": "g", "s": "isense"},
               {"name": "xrest_1", "group": "rest", "role": "", "d": "p", "g": "na", "s": "vss"},
               {"name": "xpdt_1", "group": "pdt", "role": "", "d": "d", "g": "na", "s": "vss"}]
    values = {"xmsp_1.id": 0.3e-6, "xrest_1.id": 0.2e-6, "xpdt_1.id": 0.3e-6}
    with pytest.raises(stepmodel.ModelError):
        stepmodel.release({"fingers": fingers, "values": values}, CORNER, 50e-12)


@pytest.mark.parametrize("key", ["node.vout", "full.vout"])
def test_an_op_just_outside_the_regulated_band_is_refused(key):
    values = {"node.vout": 1.2, "full.vout": 1.2}
    values[key] = 1.2 + 0.0501
    with pytest.raises(stepmodel.ModelError):
        stepmodel.check_regulated(values, "case")
    values[key] = 1.2 - 0.0501
    with pytest.raises(stepmodel.ModelError):
        stepmodel.check_regulated(values, "case")


def test_an_op_just_inside_the_regulated_band_is_taken():
    stepmodel.check_regulated({"node.vout": 1.2499, "full.vout": 1.1501}, "case")

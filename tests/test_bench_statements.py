# Measurement statements of the dc, step and start-up benches, on stand-in regulators

from pathlib import Path

import pytest

from verdrop.regulator import printed_figures, run_bench
from verdrop.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
LOAD = CASES / "standin_cload.spice"


def step(case, tmp_path):
    figures = run_bench("step", [CASES / f"step_{case}.spice", LOAD], {"vdd": 1.6, "cload": "50p"}, tmp_path)
    shown = {name: figures.get(name) for name in ("undershoot_mv", "overshoot_mv", "drop_raw_mv", "rise_raw_mv",
                                                   "rise_after_step_mv", "drop_after_release_mv", "settle_op_us",
                                                   "train_settled", "false_point")}
    print(f"step_{case}: {shown}")
    return figures


def dc(case, tmp_path, load="1m"):
    figures = run_bench("dc", [CASES / f"dc_{case}.spice", LOAD], {"vdd": 1.6, "iload": load}, tmp_path)
    shown = {name: figures.get(name) for name in ("vout_start", "vout_v", "iq_ua", "vout_read_v", "iq_read_ua",
                                                   "drift_mv", "powerup", "false_point")}
    print(f"dc_{case}, IL {load}: {shown}")
    return figures


def startup(case, tmp_path, load="0"):
    figures = run_bench("startup", [CASES / f"startup_{case}.spice", LOAD], {"vdd": 1.6, "cload": "50p", "iload": load},
                        tmp_path)
    shown = {name: figures.get(name) for name in ("t_start_us", "t_start_raw_us", "vout_end_v", "drift_mv", "ripple_mv",
                                                   "iq_end_ua", "stayed", "false_point")}
    print(f"startup_{case}, IL {load}: {shown}")
    return figures


# step train

@pytest.mark.parametrize("case", ["deep_first", "deep_last"])
def test_worst_of_two_unequal_deviations_in_either_order(case, tmp_path):
    figures = step(case, tmp_path)
    assert figures["undershoot_mv"] == pytest.approx(80, abs=0.01)
    assert figures["overshoot_mv"] == pytest.approx(90, abs=0.01)
    assert figures["rise_after_step_mv"] == pytest.approx(40, abs=0.01)
    assert figures["drop_after_release_mv"] == pytest.approx(45, abs=0.01)
    assert figures["drop_raw_mv"] == figures["undershoot_mv"]
    assert figures["rise_raw_mv"] == figures["overshoot_mv"]


def test_each_edge_is_measured_from_the_dc_value_before_it(tmp_path):
    figures = step("deep_first", tmp_path)
    assert figures["drop_r3_mv"] == pytest.approx(80, abs=0.01)
    assert figures["drop_r5_mv"] == pytest.approx(50, abs=0.01)
    assert figures["rise_f2_mv"] == pytest.approx(90, abs=0.01)
    assert figures["rise_f4_mv"] == pytest.approx(60, abs=0.01)


def test_residue_inside_the_band_settles(tmp_path):
    figures = step("band_inside", tmp_path)
    assert figures["train_settled"] == 1
    assert figures["attempts"] == 1
    assert figures["undershoot_mv"] == pytest.approx(70, abs=0.01)
    assert figures["settle_r3_us"] < 1


def test_residue_just_past_the_band_leaves_the_figures_missing(tmp_path):
    figures = step("band_outside", tmp_path)
    assert figures["train_settled"] == 0
    assert "undershoot_mv" not in figures and "overshoot_mv" not in figures
    assert figures["drop_raw_mv"] == pytest.approx(70, abs=0.01)
    assert figures["settle_r3_us"] > 11


@pytest.mark.parametrize("case, settled", [("quiet_inside", 1), ("quiet_outside", 0)])
def test_window_must_hold_the_band_for_its_last_2_us(case, settled, tmp_path):
    figures = step(case, tmp_path)
    assert figures["train_settled"] == settled
    assert ("undershoot_mv" in figures) == bool(settled)


def test_ringing_to_the_end_leaves_the_figures_missing(tmp_path):
    figures = step("rings", tmp_path)
    assert figures["train_settled"] == 0
    assert "undershoot_mv" not in figures and "overshoot_mv" not in figures
    assert figures["rise_raw_mv"] == pytest.approx(10, abs=0.1)


@pytest.mark.parametrize("case, settled", [("op_early", 1), ("op_late", 0)])
def test_quiet_stretch_from_the_op_must_hold_for_10_us_before_the_first_edge(case, settled, tmp_path):
    figures = step(case, tmp_path)
    assert figures["settle_op_us"] == pytest.approx(1.9 if settled else 2.1, abs=0.02)
    assert figures["train_settled"] == settled
    assert ("undershoot_mv" in figures) == bool(settled)


def test_current_fed_back_into_vin_leaves_the_figures_missing(tmp_path):
    figures = step("feeds_vin", tmp_path)
    assert figures["train_settled"] == 1
    assert figures["false_point"] == 1
    assert figures["attempts"] == 3
    assert "undershoot_mv" not in figures and "overshoot_mv" not in figures


@pytest.mark.parametrize("case, false", [("draws_little", 0), ("feeds_little", 1)])
def test_step_false_point_turns_on_the_direction_of_the_vin_current(case, false, tmp_path):
    figures = step(case, tmp_path)
    assert figures["false_point"] == false
    assert figures["attempts"] == (3 if false else 1)
    assert ("undershoot_mv" in figures) == (not false)


@pytest.mark.parametrize("case, false", [("node_inside", 0), ("node_outside", 1)])
def test_step_false_point_turns_on_a_node_beyond_10_v(case, false, tmp_path):
    figures = step(case, tmp_path)
    assert figures["largest_node_v"] == pytest.approx(10.1 if false else 9.9, abs=1e-6)
    assert figures["false_point"] == false
    assert figures["attempts"] == (3 if false else 1)
    assert ("undershoot_mv" in figures) == (not false)


def test_garbled_waveform_fails_the_step_run(tmp_path):
    with pytest.raises(SimulationError):
        step("garbled", tmp_path)


def test_missing_cell_fails_the_step_run(tmp_path):
    with pytest.raises(SimulationError):
        step("absent", tmp_path)


# dc point

@pytest.mark.parametrize("case, farthest", [("high_first", 1.23), ("low_first", 1.23), ("low_deeper", 1.17)])
def test_vout_is_the_sample_farthest_from_nominal(case, farthest, tmp_path):
    figures = dc(case, tmp_path)
    assert figures["attempts"] == 1
    assert figures["vout_v"] == pytest.approx(farthest, abs=1e-6)


@pytest.mark.parametrize("load", ["0", "1m", "5m"])
def test_iq_is_the_supply_current_less_the_load(load, tmp_path):
    figures = dc("high_first", tmp_path, load)
    assert figures["iq_ua"] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("case, printed", [("drift_inside", True), ("drift_outside", False)])
def test_mean_must_hold_within_1_mv(case, printed, tmp_path):
    figures = dc(case, tmp_path)
    assert figures["drift_mv"] == pytest.approx(0.95 if printed else 1.05, abs=0.005)
    assert figures["powerup"] == (0 if printed else 1)
    assert ("vout_v" in figures) is printed
    assert ("iq_ua" in figures) is printed


def test_op_that_drifts_is_read_again_after_a_power_up(tmp_path):
    figures = dc("drift_op_only", tmp_path)
    assert figures["op_drift_mv"] == pytest.approx(1.05, abs=0.005)
    assert figures["op_false_point"] == 0
    assert figures["powerup"] == 1
    assert figures["attempts"] == 1
    assert figures["drift_mv"] == pytest.approx(0, abs=0.005)
    assert figures["vout_v"] == pytest.approx(1.20105, abs=1e-6)


def test_false_op_is_read_again_after_a_power_up(tmp_path):
    figures = dc("node_op_only", tmp_path)
    assert figures["op_false_point"] == 1
    assert figures["powerup"] == 1
    assert figures["attempts"] == 1
    assert figures["largest_node_v"] == pytest.approx(1.6, abs=1e-6)
    assert figures["false_point"] == 0
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-6)


def test_quiet_op_is_read_without_a_power_up(tmp_path):
    figures = dc("high_first", tmp_path)
    assert figures["powerup"] == 0
    assert "op_false_point" not in figures and "op_drift_mv" not in figures


def test_current_fed_back_into_vin_leaves_the_dc_figures_missing(tmp_path):
    figures = dc("feeds_vin", tmp_path)
    assert figures["false_point"] == 1
    assert figures["attempts"] == 3
    assert "vout_v" not in figures and "iq_ua" not in figures


@pytest.mark.parametrize("case, false", [("draws_little", 0), ("feeds_little", 1)])
def test_dc_false_point_turns_on_vin_giving_less_than_the_load(case, false, tmp_path):
    figures = dc(case, tmp_path)
    assert figures["iq_read_ua"] == pytest.approx(-0.1 if false else 0.1, abs=0.01)
    assert figures["false_point"] == false
    assert ("vout_v" in figures) == (not false)


@pytest.mark.parametrize("case, false", [("node_inside", 0), ("node_outside", 1)])
def test_dc_false_point_turns_on_a_node_beyond_10_v(case, false, tmp_path):
    figures = dc(case, tmp_path)
    assert figures["largest_node_v"] == pytest.approx(10.1 if false else 9.9, abs=1e-6)
    assert figures["false_point"] == false
    assert ("vout_v" in figures) == (not false)


def test_low_dc_point_that_a_power_up_reaches_too_fails_the_vout_row(tmp_path):
    figures = dc("two_points", tmp_path, "5m")
    assert figures["op_vout_v"] == pytest.approx(0.852, abs=1e-3)
    assert figures["op_outside_window"] == 1
    assert figures["powerup"] == 1
    assert "vout_v" in figures
    assert figures["vout_v"] < 1.14


@pytest.mark.parametrize("case, outside", [("op_low_outside", 1), ("op_low_inside", 0), ("op_high_inside", 0),
                                           ("op_high_outside", 1)])
def test_op_outside_the_window_goes_to_a_power_up(case, outside, tmp_path):
    figures = dc(case, tmp_path)
    op_vout = {"op_low_outside": 1.139, "op_low_inside": 1.141, "op_high_inside": 1.259, "op_high_outside": 1.261}[case]
    assert figures["powerup"] == outside
    if outside:
        assert figures["op_outside_window"] == 1
        assert figures["op_vout_v"] == pytest.approx(op_vout, abs=1e-6)
    else:
        assert "op_outside_window" not in figures
        assert figures["vout_start"] == pytest.approx(op_vout, abs=1e-6)
    assert figures["vout_v"] == pytest.approx(1.2, abs=1e-6)


def test_missing_node_scan_fails_the_dc_run(tmp_path):
    with pytest.raises(SimulationError):
        run_bench("dc", [CASES / "dc_high_first.spice", LOAD], {"vdd": 1.6, "iload": "1m"}, tmp_path,
                  root=tmp_path)


def test_garbled_waveform_fails_the_dc_run(tmp_path):
    with pytest.raises(SimulationError):
        dc("garbled", tmp_path)


def test_missing_cell_fails_the_dc_run(tmp_path):
    with pytest.raises(SimulationError):
        dc("absent", tmp_path)


# start-up

@pytest.mark.parametrize("case, crossing", [("rises", 24.5), ("overshoots", 40.5), ("dips", 50.5)])
def test_start_up_time_is_the_last_crossing_into_the_window(case, crossing, tmp_path):
    figures = startup(case, tmp_path)
    assert figures["stayed"] == 1
    assert figures["t_start_us"] == pytest.approx(crossing, abs=1e-3)
    assert figures["t_start_raw_us"] == figures["t_start_us"]


@pytest.mark.parametrize("load", ["0", "5m"])
def test_start_up_iq_is_the_supply_current_less_the_load(load, tmp_path):
    figures = startup("rises", tmp_path, load)
    assert figures["iq_end_ua"] == pytest.approx(4.0, abs=0.01)
    assert figures["t_start_us"] == pytest.approx(24.5, abs=1e-3)


@pytest.mark.parametrize("case, printed", [("end_inside", True), ("end_outside", False)])
def test_vout_must_end_inside_the_window(case, printed, tmp_path):
    figures = startup(case, tmp_path, "5m")
    assert figures["vout_end_v"] == pytest.approx(1.259 if printed else 1.261, abs=1e-6)
    assert figures["stayed"] == printed
    assert figures["t_start_raw_us"] == pytest.approx(14.5 if printed else 200, abs=1e-3)
    assert ("t_start_us" in figures) is printed


@pytest.mark.parametrize("case, printed", [("dip_inside", True), ("dip_outside", False)])
def test_vout_must_hold_the_window_over_the_last_40_us(case, printed, tmp_path):
    figures = startup(case, tmp_path)
    assert figures["ripple_mv"] == pytest.approx(59 if printed else 61, abs=0.01)
    assert figures["stayed"] == printed
    assert figures["t_start_raw_us"] == pytest.approx(16.5 if printed else 170.0, abs=0.01)
    assert ("t_start_us" in figures) is printed


@pytest.mark.parametrize("case, printed", [("drift_inside", True), ("drift_outside", False)])
def test_start_up_mean_must_hold_within_1_mv(case, printed, tmp_path):
    figures = startup(case, tmp_path)
    assert figures["drift_mv"] == pytest.approx(0.95 if printed else 1.05, abs=0.005)
    assert figures["stayed"] == printed
    assert figures["t_start_raw_us"] == pytest.approx(18.5, abs=1e-3)
    assert ("t_start_us" in figures) is printed


def test_vout_below_the_window_leaves_the_start_up_time_missing(tmp_path):
    figures = startup("stays_low", tmp_path)
    assert figures["peak_v"] == pytest.approx(1.0, abs=1e-6)
    assert figures["t_start_raw_us"] == pytest.approx(200, abs=1e-3)
    assert figures["stayed"] == 0
    assert figures["false_point"] == 0
    assert "t_start_us" not in figures


@pytest.mark.parametrize("case, false", [("node_inside", 0), ("node_outside", 1)])
def test_start_up_false_point_turns_on_a_node_beyond_10_v(case, false, tmp_path):
    figures = startup(case, tmp_path)
    assert figures["largest_node_v"] == pytest.approx(10.1 if false else 9.9, abs=1e-6)
    assert figures["false_point"] == false
    assert figures["attempts"] == (3 if false else 1)
    assert ("t_start_us" in figures) == (not false)


def test_current_fed_back_into_vin_leaves_the_start_up_time_missing(tmp_path):
    figures = startup("feeds_vin", tmp_path, "5m")
    assert figures["iq_end_ua"] == pytest.approx(-4.0, abs=0.01)
    assert figures["stayed"] == 1
    assert figures["false_point"] == 1
    assert figures["attempts"] == 3
    assert "t_start_us" not in figures


def test_garbled_waveform_fails_the_start_up_run(tmp_path):
    with pytest.raises(SimulationError):
        startup("garbled", tmp_path)


def test_missing_cell_fails_the_start_up_run(tmp_path):
    with pytest.raises(SimulationError):
        startup("absent", tmp_path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_bench("nodeck", [LOAD], {"vdd": 1.6}, tmp_path)


# printed figures

def test_a_repeated_measure_keeps_its_last_value():
    text = "low = 1.10 at= 1e-06\nlow = 1.19 at= 2e-06\nvout_v = 1.19\n"
    assert printed_figures(text) == {"low": 1.19, "vout_v": 1.19}


@pytest.mark.parametrize("text", ["low = 1.1\nlow = 1.19 at= 2e-06\n", "low = 1.1 at= 1e-06\nlow = 1.19\n"])
def test_a_figure_and_a_measure_of_one_name_fail(text):
    with pytest.raises(SimulationError):
        printed_figures(text)


def test_figures_are_read_from_echo_and_meas_lines():
    text = "Note: a line\nvout_v = 1.2\ndc_none             =  1.199e+00 from=  1.58e-04 to=  1.6e-04\nlabel = open\n"
    assert printed_figures(text) == {"vout_v": 1.2, "dc_none": 1.199}


@pytest.mark.parametrize("text", ["vout_v = 1.2\nvout_v = 1.3\n", "vout_v = nan\n", "iq_ua = inf\n"])
def test_a_figure_printed_twice_or_not_finite_fails(text):
    with pytest.raises(SimulationError):
        printed_figures(text)

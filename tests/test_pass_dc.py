# Tests of the pass array's dc bench

import pytest

from verdrop.passdc import FIGURES, parse, run_bench, single_finger
from verdrop.spice import SimulationError, corners

# Architecture, section Headroom and budgets: 40 fingers need P at up to 1.48 V at the locked corners
PLAN_WORST_40 = ("ss_cold", 1.48)
M5_HEADROOM = 0.1


@pytest.fixture(scope="module")
def table():
    print("running signoff sim signoff/ldo.toml pass_dc --schematic at every corner")
    figures = run_bench()
    for corner, values in figures.items():
        print(f"  {corner}: " + ", ".join(f"{name} = {values[name]:.4f} V" for name in FIGURES))
    return figures


def test_every_corner_prints_every_figure(table):
    assert set(table) == set(corners())


def test_forty_fingers_match_one_finger_sweep(table):
    corner, plan = PLAN_WORST_40
    bench = table[corner]["vg40_5ma"]
    sweep = single_finger(corner, 40, 5e-3)
    halved = single_finger(corner, 20, 5e-3)
    print(f"{corner}, 5 mA: bench {bench:.4f} V, one-finger sweep times 40 {sweep:.4f} V, "
          f"times 20 {halved:.4f} V, plan {plan} V")
    assert abs(bench - sweep) < 0.01
    assert abs(bench - plan) < 0.02
    assert halved - sweep > 0.1, "a factor of 2 in width moves the gate by more than the tolerance"


def test_worst_forty_finger_gate_leaves_room_for_m5(table):
    """P at 5 mA and 1.6 V must stay 0.1 V below VIN for the drain of M5."""
    worst = max(table.items(), key=lambda item: item[1]["vg40_5ma"])
    corner, values = worst
    room = corners()[corner]["vdd"] - values["vg40_5ma"]
    print(f"worst 40-finger gate {values['vg40_5ma']:.4f} V at {corner}, {room * 1e3:.0f} mV below VIN")
    assert corner == PLAN_WORST_40[0]
    assert room >= M5_HEADROOM


def test_half_array_needs_its_gate_above_vin_at_fs_hot(table):
    gate = table["fs_hot"]["vg20_5ma"]
    print(f"20 fingers at fs_hot need {gate:.4f} V for 5 mA, VIN is {corners()['fs_hot']['vdd']} V")
    assert gate > corners()["fs_hot"]["vdd"]


def test_gate_rises_with_current_and_falls_with_width(table):
    for corner, values in table.items():
        assert values["vg40_5ma"] > values["vg40_2ua"], corner
        assert values["vg20_5ma"] > values["vg40_5ma"], corner
        assert values["vg20_2ua"] > values["vg40_2ua"], corner


GOOD = "pass_dc tt: vg40_5ma=1.3731, vg40_2ua=0.92749, vg20_5ma=1.5527, vg20_2ua=0.95228\n"


def test_parse_reads_the_printed_lines():
    table = parse("noise\n" + GOOD + "Not a sign-off.\n", names=("tt",))
    assert table["tt"]["vg20_5ma"] == 1.5527


@pytest.mark.parametrize("text, message", [
    ("", "no figures for tt"),
    (GOOD.replace("vg20_2ua=0.95228", ""), "cannot read"),
    (GOOD.replace(", vg20_2ua=0.95228", ""), "not printed: vg20_2ua"),
    (GOOD.replace("1.5527", "n/a"), "not a number"),
    (GOOD + GOOD, "printed twice"),
])
def test_garbled_output_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        parse(text, names=("tt",))


def test_missing_corner_fails():
    with pytest.raises(SimulationError, match="no figures for ss_cold"):
        parse(GOOD, names=("tt", "ss_cold"))


def test_failing_command_fails(tmp_path):
    with pytest.raises(SimulationError, match="failed"):
        run_bench(str(tmp_path / "absent.toml"))

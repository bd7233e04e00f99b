"""Operating-point files: reading, interpolation and the failures of a bad file."""

import json
import shutil
from pathlib import Path

import pytest

from verdrop.sizing import devices
from verdrop.sizing.devices import OperatingPointError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tt_data():
    path = devices.DEFAULT_DIR / "tt.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; 'make sizing' writes it")
    return json.loads(path.read_text())


def write(folder, data, name="tt"):
    (folder / f"{name}.json").write_text(json.dumps(data))
    return folder


def test_every_corner_loads():
    ops = devices.load_all()
    for name, corner in ops.items():
        native = corner["native"].at_current(5e-3 / 40)
        print(f"{name}: 40 native fingers take 5 mA at P = {1.2 + native['vgs']:.3f} V, "
              f"gm {40 * native['gm'] * 1e3:.2f} mS")
    assert set(ops) == {"tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"}


def test_gate_at_5ma_matches_the_device_table():
    # 1.48 V at ss and -40 C for 40 fingers, from the plan's device facts
    native = devices.load("ss_cold")["native"].at_current(5e-3 / 40)
    print(f"ss_cold: P = {1.2 + native['vgs']:.4f} V for 5 mA")
    assert abs(1.2 + native["vgs"] - 1.48) <= 0.01


def test_missing_file_fails(tmp_path):
    with pytest.raises(OperatingPointError, match="no operating-point file"):
        devices.load("tt", tmp_path)


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "op_garbled.json", tmp_path / "tt.json")
    with pytest.raises(OperatingPointError, match="not readable JSON"):
        devices.load("tt", tmp_path)


def test_file_without_devices_fails(tmp_path):
    shutil.copy(CASES / "op_no_devices.json", tmp_path / "tt.json")
    with pytest.raises(OperatingPointError, match="device native is missing"):
        devices.load("tt", tmp_path)


def test_field_that_is_not_a_number_fails(tmp_path, tt_data):
    data = json.loads(json.dumps(tt_data))
    data["devices"]["nunit"]["sweep"]["gm"][5] = "0.1u"
    with pytest.raises(OperatingPointError, match="nunit field gm holds a value that is not a number"):
        devices.load("tt", write(tmp_path, data))


def test_short_field_fails(tmp_path, tt_data):
    data = json.loads(json.dumps(tt_data))
    data["devices"]["punit"]["sweep"]["cgg"] = data["devices"]["punit"]["sweep"]["cgg"][:-1]
    with pytest.raises(OperatingPointError, match="punit field cgg has"):
        devices.load("tt", write(tmp_path, data))


def test_wrong_corner_fails(tmp_path, tt_data):
    with pytest.raises(OperatingPointError, match="holds corner tt, not ff_hot"):
        devices.load("ff_hot", write(tmp_path, tt_data, "ff_hot"))


def test_current_outside_the_sweep_fails():
    native = devices.load("tt")["native"]
    with pytest.raises(OperatingPointError, match="outside the sweep"):
        native.at_current(1.0)
    with pytest.raises(OperatingPointError):
        native.at_current(0.0)


def test_reading_at_a_sweep_point_returns_it(tt_data):
    sweep = devices.Sweep("nunit", tt_data["devices"]["nunit"]["sweep"])
    index = 400
    point = sweep.at_current(sweep.values["id"][index])
    assert point["vgs"] == pytest.approx(sweep.vgs[index], abs=1e-6)
    assert point["gm"] == pytest.approx(sweep.values["gm"][index], rel=1e-6)


def test_sizing_command_stops_on_a_missing_file(tmp_path, capsys):
    from verdrop.sizing import proposal

    status = proposal.main(["--op", str(tmp_path / "none"), "--out", str(tmp_path / "out"), "--figures"])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 1
    assert "error: no operating-point file" in printed


def test_sizing_command_stops_on_a_garbled_file(tmp_path, capsys):
    from verdrop.sizing import proposal

    shutil.copy(CASES / "op_garbled.json", tmp_path / "tt.json")
    status = proposal.main(["--op", str(tmp_path), "--out", str(tmp_path / "out"), "--figures"])
    printed = capsys.readouterr().out
    assert status == 1
    assert "is not readable JSON" in printed

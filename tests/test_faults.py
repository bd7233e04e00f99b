# Planted faults of the regulator: each patch applies and compiles to the fault it names

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
DESCRIPTION = ROOT / "designs" / "ldo" / "ldo.toml"


def faulted_netlist(name, tmp_path):
    """The core netlist compiled from a copy of the placement description with the fault's patch applied."""
    copy = tmp_path / "copy"
    (copy / "designs" / "ldo").mkdir(parents=True)
    shutil.copy(DESCRIPTION, copy / "designs" / "ldo" / "ldo.toml")
    patch = FAULTS / f"{name}.patch"
    result = subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlist = tmp_path / "core.spice"
    result = subprocess.run([sys.executable, "-m", "verdrop.compiler", str(copy / "designs" / "ldo" / "ldo.toml"),
                             "--netlist", str(netlist)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return netlist.read_text()


def devices(netlist, prefix, pattern):
    return [line for line in netlist.splitlines() if line.startswith(prefix) and re.search(pattern, line)]


@pytest.mark.parametrize("patch", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_bug(patch):
    first = patch.read_text().splitlines()[0]
    print(f"{patch.name}: {first}")
    assert first.startswith("Deliberate test bug")


def test_m5_single_unit_keeps_two_m5_fingers(tmp_path):
    netlist = faulted_netlist("m5_single_unit", tmp_path)
    fingers = devices(netlist, "Xm2_OUT", r"^Xm2_OUT\d+ P B VIN VIN ")
    built = devices((ROOT / "designs" / "ldo" / "verdrop_ldo_core.spice").read_text(), "Xm2_OUT", r" P B VIN VIN ")
    print(f"M5 fingers: {len(fingers)} with the fault, {len(built)} built")
    assert len(built) == 6 and len(fingers) == 2


def test_no_gate_floor_leaves_no_clamp(tmp_path):
    netlist = faulted_netlist("no_gate_floor", tmp_path)
    built = devices((ROOT / "designs" / "ldo" / "verdrop_ldo_core.spice").read_text(), "Xclamp", "")
    print(f"clamp devices: {len(devices(netlist, 'Xclamp', ''))} with the fault, {len(built)} built")
    assert built and not devices(netlist, "Xclamp", "")


def test_short_ra_joins_node_a_to_vss(tmp_path):
    netlist = faulted_netlist("short_ra", tmp_path)
    built = (ROOT / "designs" / "ldo" / "verdrop_ldo_core.spice").read_text()
    print(f"RA segment on A: {len(devices(built, 'Xra', r' A '))} built, {len(devices(netlist, 'Xra', r' A '))} "
          f"with the fault")
    assert devices(built, "Xra", r" A ")
    assert not re.search(r"\sA(\s|$)", netlist.split(".subckt", 1)[1])
